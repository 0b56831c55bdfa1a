import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

CORNER_FILE = "cornerDIO.lib"
SECTION_PREFIX = "dio_"

# ports of the kit's ESD units, and the parameters that size one unit's junction (um2, um)
ESD_PORTS = ("vdd", "pad", "vss")
ESD_PAD = "pad"
ESD_SIZE = ("dev_a", "dev_p")

# ngspice physical constants and defaults
BOLTZMANN = 1.38064852e-23
CHARGE = 1.6021766208e-19
KELVIN = 273.15
REFERENCE_KELVIN = 27.0 + KELVIN
REFERENCE_GAP = 1.1150877
NOMINAL_C = 27.0
GRADING_LIMIT = 0.9
KNEE_FLOOR = 1e-18

# relative widths of the bisection brackets
TOLERANCE = 1e-9
BRANCH_TOLERANCE = 1e-14

DEFAULTS = {
    "level": 1.0,
    "is": 1e-14,
    "n": 1.0,
    "rs": 0.0,
    "trs": 0.0,
    "trs2": 0.0,
    "vj": 1.0,
    "m": 0.5,
    "tm1": 0.0,
    "tm2": 0.0,
    "fc": 0.5,
    "eg": 1.11,
    "xti": 3.0,
    "isr": 0.0,
    "nr": 2.0,
    "ikf": 0.0,
    "tlevc": 0.0,
    "tpb": 0.0,
    "area": 1.0,
}
ALIASES = {
    "js": "is",
    "tref": "tnom",
    "trs1": "trs",
    "cj0": "cjo",
    "cj": "cjo",
    "pb": "vj",
    "mj": "m",
    "cjsw": "cjp",
    "ik": "ikf",
    "ctc": "cta",
    "tvj": "tpb",
    "ib": "ibv",
}
USED = set(DEFAULTS) | {"tnom"}

# bv, ibv, nbv, tcv and ikr shape the reverse branch only, so they are read and left out
IGNORED = {
    "tt", "ttt1", "ttt2", "cjo", "cjp", "php", "mjsw", "fcs", "cta", "ctp", "tphp",
    "kf", "af", "bv", "ibv", "nbv", "tcv", "ikr", "tlev", "rth0", "cth0",
    "fv_max", "bv_max", "id_max", "te_max", "pd_max",
    "lm", "lp", "wm", "wp", "xom", "xoi", "xm", "xp",
    "ns", "ntun", "xtitun", "keg", "pj",
}
UNSUPPORTED = {"jsw", "jtun", "jtunsw"}

SUFFIXES = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
FUNCTIONS = {
    "sqrt": (1, math.sqrt),
    "exp": (1, math.exp),
    "ln": (1, math.log),
    "log": (1, math.log),
    "log10": (1, math.log10),
    "abs": (1, abs),
    "min": (2, min),
    "max": (2, max),
    "pow": (2, math.pow),
}


class ModelCardError(Exception):
    """A diode model card is missing, incomplete or cannot be read."""


@dataclass(frozen=True)
class Line:
    text: str
    path: Path
    number: int

    @property
    def where(self):
        return f"{self.path}:{self.number}"


# numbers and expressions

_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([A-Za-z]*)$")
_TOKEN = re.compile(r"\s*(?:((?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?[A-Za-z]*)|([A-Za-z_]\w*)|(\*\*|[-+*/^(),]))")
_ASSIGNMENT = re.compile(r"(?<![\w.])([A-Za-z_]\w*)\s*=(?!=)")


def spice_number(text):
    """The value of a SPICE number such as 1.5meg, 0.5u or 2.315E-019, or None."""
    match = _NUMBER.match(text.strip())
    if not match:
        return None
    return float(match.group(1)) * _scale(match.group(2).lower())


def _scale(letters):
    if letters.startswith("meg"):
        return 1e6
    if letters.startswith("mil"):
        return 25.4e-6
    if letters:
        return SUFFIXES.get(letters[0], 1.0)
    return 1.0


def _unquote(text):
    text = text.strip()
    if len(text) >= 2 and (text[0], text[-1]) in (("'", "'"), ('"', '"'), ("{", "}")):
        return text[1:-1].strip()
    return text


class Expression:
    """A parameter expression parsed once, evaluated against a name lookup."""

    def __init__(self, text, line):
        self.text = _unquote(text)
        self.line = line
        self.tokens = self._tokenize(self.text)
        self.position = 0
        self.tree = self._sum()
        if self.position != len(self.tokens):
            self._fail(f"unexpected '{self.tokens[self.position][1]}'")
        del self.tokens

    def _fail(self, reason):
        raise ModelCardError(f"{self.line.where}: cannot read expression '{self.text}': {reason}")

    def _tokenize(self, text):
        tokens = []
        position = 0
        text = text.rstrip()
        while position < len(text):
            match = _TOKEN.match(text, position)
            if not match:
                self._fail(f"unexpected character '{text[position:].strip()[:1]}'")
            number, name, operator = match.groups()
            if number is not None:
                value = spice_number(number)
                if value is None:
                    self._fail(f"bad number '{number}'")
                tokens.append(("number", value))
            elif name is not None:
                tokens.append(("name", name.lower()))
            else:
                tokens.append(("operator", operator))
            position = match.end()
        if not tokens:
            self._fail("empty")
        return tokens

    def _peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return (None, None)

    def _take(self, operator):
        if self._peek() == ("operator", operator):
            self.position += 1
            return True
        return False

    def _sum(self):
        tree = self._product()
        while True:
            if self._take("+"):
                tree = ("+", tree, self._product())
            elif self._take("-"):
                tree = ("-", tree, self._product())
            else:
                return tree

    def _product(self):
        tree = self._unary()
        while True:
            if self._take("*"):
                tree = ("*", tree, self._unary())
            elif self._take("/"):
                tree = ("/", tree, self._unary())
            else:
                return tree

    def _unary(self):
        if self._take("-"):
            return ("negate", self._unary())
        if self._take("+"):
            return self._unary()
        return self._power()

    def _power(self):
        base = self._atom()
        if self._take("**") or self._take("^"):
            return ("**", base, self._unary())
        return base

    def _atom(self):
        kind, value = self._peek()
        if kind is None:
            self._fail("ends early")
        self.position += 1
        if kind == "number":
            return ("number", value)
        if kind == "name":
            if not self._take("("):
                return ("name", value)
            if value not in FUNCTIONS:
                self._fail(f"unknown function {value}")
            arguments = [self._sum()]
            while self._take(","):
                arguments.append(self._sum())
            if not self._take(")"):
                self._fail(f"missing ')' after the arguments of {value}")
            if len(arguments) != FUNCTIONS[value][0]:
                self._fail(f"{value} takes {FUNCTIONS[value][0]} argument(s)")
            return ("call", value, arguments)
        if value == "(":
            tree = self._sum()
            if not self._take(")"):
                self._fail("missing ')'")
            return tree
        self._fail(f"unexpected '{value}'")

    def names(self, tree=None):
        tree = self.tree if tree is None else tree
        if tree[0] == "name":
            return {tree[1]}
        if tree[0] == "number":
            return set()
        if tree[0] == "call":
            return set().union(*(self.names(argument) for argument in tree[2]))
        return set().union(*(self.names(branch) for branch in tree[1:]))

    def evaluate(self, lookup):
        try:
            value = self._evaluate(self.tree, lookup)
        except (ArithmeticError, ValueError) as error:
            raise ModelCardError(f"{self.line.where}: cannot evaluate '{self.text}': {error}") from None
        if not math.isfinite(value):
            raise ModelCardError(f"{self.line.where}: '{self.text}' is not finite")
        return value

    def _evaluate(self, tree, lookup):
        kind = tree[0]
        if kind == "number":
            return tree[1]
        if kind == "name":
            return lookup(tree[1], self.line)
        if kind == "negate":
            return -self._evaluate(tree[1], lookup)
        if kind == "call":
            arguments = [self._evaluate(argument, lookup) for argument in tree[2]]
            return float(FUNCTIONS[tree[1]][1](*arguments))
        left = self._evaluate(tree[1], lookup)
        right = self._evaluate(tree[2], lookup)
        if kind == "+":
            return left + right
        if kind == "-":
            return left - right
        if kind == "*":
            return left * right
        if kind == "/":
            return left / right
        return float(left ** right)


def assignments(text, line):
    """Split 'a=1 b = (x+y)/2' into the text before the first name and [(name, value text)]."""
    matches = list(_ASSIGNMENT.finditer(text))
    if not matches:
        return text.strip(), []
    pairs = []
    for index, match in enumerate(matches):
        end = matches[index + 1].start() if index + 1 < len(matches) else len(text)
        value = text[match.end():end].strip()
        if not value:
            raise ModelCardError(f"{line.where}: parameter {match.group(1)} has no value")
        pairs.append((match.group(1).lower(), value))
    return text[:matches[0].start()].strip(), pairs


# files, sections and includes

def logical_lines(path):
    lines = []
    text = path.read_text(encoding="utf-8", errors="replace")
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = re.sub(r"(^|\s)(\$|;|//).*$", "", raw).strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ModelCardError(f"{path}:{number}: continuation line with nothing to continue")
            previous = lines[-1]
            lines[-1] = Line(f"{previous.text} {stripped[1:].strip()}", path, previous.number)
        else:
            lines.append(Line(stripped, path, number))
    return lines


def _keyword(line):
    return line.text.split()[0].lower()


def _section(lines, path, section):
    for index, line in enumerate(lines):
        words = line.text.split()
        if len(words) == 2 and words[0].lower() == ".lib" and words[1].lower() == section.lower():
            for end in range(index + 1, len(lines)):
                if _keyword(lines[end]) == ".endl":
                    return lines[index + 1:end]
            raise ModelCardError(f"{line.where}: section {section} has no .endl")
    raise ModelCardError(f"{path}: section {section} not found")


class Library:
    """The global models, subcircuits and parameters of a corner section and its includes."""

    def __init__(self):
        self.models = {}
        self.subcircuits = {}
        self.parameters = {}
        self.values = {}
        self.active = []

    def read(self, path, section=None, origin=None):
        path = Path(path)
        if not path.is_file():
            if origin is None:
                raise ModelCardError(f"{path}: file not found")
            raise ModelCardError(f"{origin.where}: included file {path} not found")
        key = (path.resolve(), section)
        if key in self.active:
            raise ModelCardError(f"{origin.where}: {path} includes itself")
        try:
            lines = logical_lines(path)
        except OSError as error:
            raise ModelCardError(f"{path}: cannot read: {error}") from None
        if section is not None:
            lines = _section(lines, path, section)
        self.active.append(key)
        self._scan(lines, path)
        self.active.pop()

    def _scan(self, lines, path):
        index = 0
        while index < len(lines):
            line = lines[index]
            words = line.text.split()
            keyword = words[0].lower()
            if keyword in (".include", ".inc"):
                if len(words) < 2:
                    raise ModelCardError(f"{line.where}: .include without a file")
                self.read(self._target(path, line.text.split(None, 1)[1]), origin=line)
            elif keyword == ".lib" and len(words) == 3:
                self.read(self._target(path, words[1]), words[2], origin=line)
            elif keyword == ".lib":
                # a section of an included file is skipped unless called by name
                while index < len(lines) and _keyword(lines[index]) != ".endl":
                    index += 1
                if index == len(lines):
                    raise ModelCardError(f"{line.where}: section without .endl")
            elif keyword in (".param", ".params"):
                for name, value in assignments(line.text.split(None, 1)[1] if len(words) > 1 else "", line)[1]:
                    self.parameters[name] = (value, line)
            elif keyword == ".model" and len(words) > 1:
                self.models.setdefault(words[1].lower(), []).append(line)
            elif keyword == ".subckt":
                block = [line]
                depth = 1
                while depth:
                    index += 1
                    if index == len(lines):
                        raise ModelCardError(f"{line.where}: subcircuit without .ends")
                    block.append(lines[index])
                    depth += {".subckt": 1, ".ends": -1}.get(_keyword(lines[index]), 0)
                if len(words) < 2:
                    raise ModelCardError(f"{line.where}: .subckt without a name")
                self.subcircuits.setdefault(words[1].lower(), []).append(block)
            index += 1

    @staticmethod
    def _target(path, text):
        return path.parent / _unquote(text)

    def value(self, name, line):
        """The value of a global .param, evaluated when first used."""
        if name in self.values:
            if self.values[name] is None:
                raise ModelCardError(f"{line.where}: parameter {name} depends on itself")
            return self.values[name]
        if name not in self.parameters:
            raise ModelCardError(f"{line.where}: parameter {name} is not defined")
        text, origin = self.parameters[name]
        self.values[name] = None
        self.values[name] = Expression(text, origin).evaluate(self.value)
        return self.values[name]

    def model(self, name, line):
        definitions = self.models.get(name, [])
        if not definitions:
            raise ModelCardError(f"{line.where}: model {name} not found")
        if len(definitions) > 1:
            raise ModelCardError(f"{definitions[1].where}: model {name} defined again "
                                 f"(first at {definitions[0].where})")
        return definitions[0]


# the card

@dataclass(frozen=True)
class DiodeModel:
    name: str
    values: dict
    line: Line

    def get(self, key):
        return self.values.get(key, DEFAULTS.get(key))


@dataclass(frozen=True)
class DiodeElement:
    name: str
    model: DiodeModel
    area: Expression  # None takes the area of the model
    multiplier: Expression
    line: Line
    anode: str = ""
    cathode: str = ""
    perimeter: Expression = None


@dataclass(frozen=True)
class DiodeCard:
    device: str
    process: str
    ports: tuple
    parameters: tuple  # (name, Expression) in the order of the card
    elements: tuple
    line: Line
    library: Library


def parse_model(line, library):
    match = re.match(r"\.model\s+(\S+)\s+([A-Za-z]\w*)\s*(.*)$", line.text, re.IGNORECASE)
    if not match:
        raise ModelCardError(f"{line.where}: cannot read .model line")
    name, kind, body = match.group(1).lower(), match.group(2).lower(), match.group(3).strip()
    if kind != "d":
        raise ModelCardError(f"{line.where}: model {name} is of type {kind}, not a diode (d)")
    if body.startswith("("):
        if not body.endswith(")"):
            raise ModelCardError(f"{line.where}: model {name} has no closing ')'")
        body = body[1:-1]
    leading, pairs = assignments(body, line)
    if leading:
        raise ModelCardError(f"{line.where}: cannot read '{leading}' in model {name}")

    values = {}
    for key, text in pairs:
        key = ALIASES.get(key, key)
        if key not in USED | IGNORED | UNSUPPORTED:
            raise ModelCardError(f"{line.where}: unknown diode parameter {key} in model {name}")
        if text[0] in "'{\"":
            value = Expression(text, line).evaluate(library.value)
        else:
            value = spice_number(text)
            if value is None:
                raise ModelCardError(f"{line.where}: cannot read value '{text}' of {key} in model {name}")
        values[key] = value

    model = DiodeModel(name, values, line)
    for key in UNSUPPORTED:
        if model.values.get(key, 0.0) != 0.0:
            raise ModelCardError(f"{line.where}: model {name} uses {key}, which this bench does not model")
    if model.get("level") != 1:
        raise ModelCardError(f"{line.where}: model {name} is level {model.get('level'):g}, only level 1 is modelled")
    if model.get("tlevc") not in (0, 1):
        raise ModelCardError(f"{line.where}: model {name} has tlevc={model.get('tlevc'):g}, only 0 and 1 are modelled")
    for key in ("n", "nr", "vj"):
        if model.get(key) <= 0:
            raise ModelCardError(f"{line.where}: model {name} has {key}={model.get(key):g}, which must be positive")
    for key in ("is", "isr", "rs"):
        if model.get(key) < 0:
            raise ModelCardError(f"{line.where}: model {name} has {key}={model.get(key):g}, which must not be negative")
    if not 0 <= model.get("fc") < 1:
        raise ModelCardError(f"{line.where}: model {name} has fc={model.get('fc'):g} outside [0, 1)")
    return model


def parse_subcircuit(block, library, process):
    """A two-port card: every diode from the anode port to the cathode port."""
    card = read_subcircuit(block, library, process)
    if len(card.ports) != 2:
        raise ModelCardError(f"{card.line.where}: subcircuit {card.device} has ports {' '.join(card.ports)}, "
                             f"expected anode and cathode")
    for element in card.elements:
        if (element.anode, element.cathode) != card.ports:
            raise ModelCardError(f"{element.line.where}: diode {element.name} runs from {element.anode} to "
                                 f"{element.cathode}, not from port {card.ports[0]} to port {card.ports[1]}")
    return card


def read_subcircuit(block, library, process):
    header = block[0]
    words = header.text.split()
    device = words[1].lower()
    header_text = header.text.split(None, 2)[2] if len(words) > 2 else ""
    header_text = re.sub(r"\bparams:", " ", header_text, flags=re.IGNORECASE)
    ports_text, header_pairs = assignments(header_text, header)
    ports = tuple(ports_text.lower().split())
    if not ports:
        raise ModelCardError(f"{header.where}: subcircuit {device} has no ports")

    parameters = [(name, Expression(text, header)) for name, text in header_pairs]
    local_models = {}
    diode_lines = []
    for line in block[1:-1]:
        keyword = _keyword(line)
        if keyword in (".param", ".params"):
            fields = line.text.split(None, 1)
            leading, pairs = assignments(fields[1] if len(fields) > 1 else "", line)
            if leading or not pairs:
                raise ModelCardError(f"{line.where}: cannot read parameter line in subcircuit {device}")
            parameters.extend((name, Expression(text, line)) for name, text in pairs)
        elif keyword == ".model":
            local_models[line.text.split()[1].lower()] = line
        elif keyword.startswith("d"):
            diode_lines.append(line)
        else:
            raise ModelCardError(f"{line.where}: cannot read line in subcircuit {device}: {line.text}")
    if not diode_lines:
        raise ModelCardError(f"{header.where}: subcircuit {device} holds no diode")

    elements = []
    for line in diode_lines:
        fields = line.text.split(None, 4)
        if len(fields) < 4:
            raise ModelCardError(f"{line.where}: cannot read diode line: {line.text}")
        name, anode, cathode, model_name = fields[0], fields[1].lower(), fields[2].lower(), fields[3].lower()
        for node in (anode, cathode):
            if node not in ports:
                raise ModelCardError(f"{line.where}: diode {name} reaches {node}, which is no port of {device}")
        leading, pairs = assignments(fields[4] if len(fields) > 4 else "", line)
        instance = dict(pairs)
        if leading:
            if "area" in instance or len(leading.split()) > 1:
                raise ModelCardError(f"{line.where}: cannot read '{leading}' on diode {name}")
            instance["area"] = leading
        for key in instance:
            if key not in ("area", "pj", "m"):
                raise ModelCardError(f"{line.where}: instance parameter {key} of diode {name} is not modelled")

        model_line = local_models.get(model_name) or library.model(model_name, line)
        model = parse_model(model_line, library)
        area = Expression(instance["area"], line) if "area" in instance else None
        perimeter = Expression(instance["pj"], line) if "pj" in instance else None
        multiplier = Expression(instance.get("m", "1"), line)
        elements.append(DiodeElement(name, model, area, multiplier, line, anode, cathode, perimeter))

    return DiodeCard(device, process, ports, tuple(parameters), tuple(elements), header, library)


def _block(models_dir, process, device):
    folder = Path(models_dir)
    if not folder.is_dir():
        raise ModelCardError(f"{folder}: models folder not found")
    corner = folder / CORNER_FILE
    section = SECTION_PREFIX + process
    library = Library()
    library.read(corner, section)

    blocks = library.subcircuits.get(device.lower())
    if not blocks:
        raise ModelCardError(f"{corner}: subcircuit {device} not found in section {section} or its includes")
    if len(blocks) > 1:
        raise ModelCardError(f"{blocks[1][0].where}: subcircuit {device} defined again "
                             f"(first at {blocks[0][0].where})")
    return blocks[0], library


def load_diode(models_dir, process, device):
    block, library = _block(models_dir, process, device)
    card = parse_subcircuit(block, library, process)

    # evaluate once at the card's own defaults so that a bad expression fails here
    element_areas(card, {})
    return card


def load_esd(models_dir, process, device):
    """An ESD unit of the kit (ports VDD PAD VSS) as the one junction between PAD and a rail.

    The unit's other diodes, the substrate diode from VSS to VDD, are left out: the bench holds their
    terminals at one potential, so they carry none of the forced current.
    """
    block, library = _block(models_dir, process, device)
    card = read_subcircuit(block, library, process)
    if sorted(card.ports) != sorted(ESD_PORTS):
        raise ModelCardError(f"{card.line.where}: subcircuit {card.device} has ports {' '.join(card.ports)}, "
                             f"expected {' '.join(ESD_PORTS)}")
    junctions = [e for e in card.elements if ESD_PAD in (e.anode, e.cathode)]
    if len(junctions) != 1:
        raise ModelCardError(f"{card.line.where}: subcircuit {card.device} has {len(junctions)} diodes on "
                             f"{ESD_PAD}, expected one")
    junction = junctions[0]
    if junction.anode == junction.cathode:
        raise ModelCardError(f"{junction.line.where}: diode {junction.name} has both ends on {ESD_PAD}")
    for name in ESD_SIZE:
        if name not in {parameter for parameter, _ in card.parameters}:
            raise ModelCardError(f"{card.line.where}: subcircuit {card.device} has no parameter {name}")
    card = replace(card, elements=(junction,))

    # evaluate once at the card's own defaults so that a bad expression fails here
    element_areas(card, {})
    return card


def defaults(card):
    """The card's subcircuit parameters at their own values, by lower-case name."""
    return _scope(card, {})


def _scope(card, overrides):
    names = {name for name, _ in card.parameters}
    for name in overrides:
        if name not in names:
            raise ModelCardError(f"{card.line.where}: subcircuit {card.device} has no parameter {name}")

    scope = dict(overrides)

    def lookup(name, line):
        if name in scope:
            return scope[name]
        return card.library.value(name, line)

    for name, expression in card.parameters:
        if name not in overrides:
            scope[name] = expression.evaluate(lookup)
    return scope


def element_areas(card, overrides):
    scope = _scope(card, overrides)

    def lookup(name, line):
        if name in scope:
            return scope[name]
        return card.library.value(name, line)

    areas = []
    for element in card.elements:
        area = element.model.get("area") if element.area is None else element.area.evaluate(lookup)
        area *= element.multiplier.evaluate(lookup)
        if not area > 0:
            raise ModelCardError(f"{element.line.where}: diode {element.name} has area {area:g}")
        # the perimeter scales only jsw and the sidewall capacitance, which parse_model refuses or leaves out
        if element.perimeter is not None and not element.perimeter.evaluate(lookup) >= 0:
            raise ModelCardError(f"{element.line.where}: diode {element.name} has a negative perimeter")
        areas.append(area)
    return areas


# ngspice level-1 diode in forward bias

def thermal_voltage(kelvin):
    return BOLTZMANN * kelvin / CHARGE


def _exp(argument):
    return math.inf if argument > 700 else math.exp(argument)


def _potential_shift(kelvin):
    gap = 1.16 - 7.02e-4 * kelvin * kelvin / (kelvin + 1108)
    argument = -gap / (2 * BOLTZMANN * kelvin) + REFERENCE_GAP / (2 * BOLTZMANN * REFERENCE_KELVIN)
    return -2 * thermal_voltage(kelvin) * (1.5 * math.log(kelvin / REFERENCE_KELVIN) + CHARGE * argument)


@dataclass(frozen=True)
class Branch:
    saturation: float
    emission_voltage: float
    recombination: float
    recombination_voltage: float
    junction_potential: float
    grading: float
    knee: float
    resistance: float

    @classmethod
    def build(cls, model, area, kelvin):
        nominal = (model.get("tnom") if "tnom" in model.values else NOMINAL_C) + KELVIN
        vt = thermal_voltage(kelvin)
        ratio = kelvin / nominal
        delta = kelvin - nominal

        def saturation(value, emission):
            exponent = (ratio - 1) * model.get("eg") / (emission * vt) + model.get("xti") / emission * math.log(ratio)
            return value * area * math.exp(exponent)

        grading = model.get("m") * (1 + model.get("tm1") * delta + model.get("tm2") * delta * delta)
        grading = min(grading, GRADING_LIMIT)

        if model.get("tlevc") == 0:
            base = (model.get("vj") - _potential_shift(nominal)) / (nominal / REFERENCE_KELVIN)
            potential = _potential_shift(kelvin) + kelvin / REFERENCE_KELVIN * base
        else:
            potential = model.get("vj") - model.get("tpb") * (kelvin - REFERENCE_KELVIN)
        if model.get("fc") * potential > 1:
            potential = 1 / model.get("fc")

        # ngspice puts rs/area between the anode and an inner node
        resistance = 0.0
        if model.get("rs") > 0:
            resistance = model.get("rs") / area * (1 + model.get("trs") * delta + model.get("trs2") * delta * delta)
            if not resistance > 0:
                raise ModelCardError(f"{model.line.where}: series resistance of {model.name} is "
                                     f"{resistance:g} ohm at {kelvin - KELVIN:g} C")

        return cls(
            saturation=saturation(model.get("is"), model.get("n")),
            emission_voltage=model.get("n") * vt,
            recombination=saturation(model.get("isr"), model.get("nr")),
            recombination_voltage=model.get("nr") * vt,
            junction_potential=potential,
            grading=grading,
            knee=model.get("ikf") * area if model.get("ikf") > 0 else 0.0,
            resistance=resistance,
        )

    def junction_current(self, voltage):
        growth = _exp(voltage / self.emission_voltage)
        if math.isinf(growth):
            return math.inf
        current = self.saturation * (growth - 1)
        if self.recombination > 0:
            growth = _exp(voltage / self.recombination_voltage)
            if math.isinf(growth):
                return math.inf
            generation = ((1 - voltage / self.junction_potential) ** 2 + 0.005) ** (self.grading / 2)
            current += self.recombination * (growth - 1) * generation
        if self.knee > 0 and current > KNEE_FLOOR:
            current /= 1 + math.sqrt(current / self.knee)
        return current

    def current(self, voltage):
        if self.resistance == 0 or voltage <= 0:
            return self.junction_current(voltage)
        inner = bisect(lambda junction: self.junction_current(junction) - (voltage - junction) / self.resistance,
                       0.0, voltage, BRANCH_TOLERANCE)
        return (voltage - inner) / self.resistance


def bisect(function, low, high, tolerance):
    """The root of an increasing function bracketed by function(low) < 0 <= function(high)."""
    while high - low > tolerance * max(abs(low), abs(high)):
        middle = 0.5 * (low + high)
        if middle in (low, high):
            break
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def _positive(label, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ValueError(f"{label} must be a positive finite number, not {value!r}")


def _kelvin(temp_c):
    if not (isinstance(temp_c, (int, float)) and math.isfinite(temp_c) and temp_c > -KELVIN):
        raise ValueError(f"temp_c must be a temperature above absolute zero, not {temp_c!r}")
    return temp_c + KELVIN


def forward_voltage(card, l_um, w_um, current_a, temp_c, m=1):
    for label, value in (("l_um", l_um), ("w_um", w_um), ("current_a", current_a), ("m", m)):
        _positive(label, value)
    kelvin = _kelvin(temp_c)
    areas = element_areas(card, {"l": l_um * 1e-6, "w": w_um * 1e-6})
    branches = [(Branch.build(element.model, area, kelvin), 1) for element, area in zip(card.elements, areas)]
    return _solve(card, branches, current_a / m)


def esd_forward_voltage(card, units, current_a, temp_c):
    """Forward voltage of ESD units in parallel, each (DEV_A in um2, DEV_P in um, m), carrying current_a."""
    _positive("current_a", current_a)
    kelvin = _kelvin(temp_c)
    if not units:
        raise ValueError(f"no {card.device} unit to solve")
    branches = []
    for area_um2, perimeter_um, m in units:
        for label, value in (("DEV_A", area_um2), ("DEV_P", perimeter_um), ("m", m)):
            _positive(label, value)
        areas = element_areas(card, {"dev_a": area_um2, "dev_p": perimeter_um})
        branches += [(Branch.build(element.model, area, kelvin), m) for element, area in zip(card.elements, areas)]
    return _solve(card, branches, current_a)


def _solve(card, branches, target):
    def excess(voltage):
        return sum(count * branch.current(voltage) for branch, count in branches) - target

    # bracket the terminal voltage, then bisect
    high = 1.0
    while excess(high) < 0:
        high *= 2
        if high > 1e9:
            raise ValueError(f"{card.device} does not reach {target:g} A below {high:g} V")
    return bisect(excess, 0.0, high, TOLERANCE)


def ratio(simulated, computed):
    if not (isinstance(computed, (int, float)) and math.isfinite(computed) and computed > 0):
        raise ValueError(f"computed value must be positive and finite, not {computed!r}")
    if not (isinstance(simulated, (int, float)) and math.isfinite(simulated)):
        raise ValueError(f"simulated value must be finite, not {simulated!r}")
    return simulated / computed
