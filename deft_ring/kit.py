"""Facts about the process kit, read from ihp-sg13g2 under PDK_ROOT at build time."""

import json
import math
import os
import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

KIT_NAME = "ihp-sg13g2"
IO_LIBRARY = "sg13g2_io"
PITCH_MACRO = "sg13g2_IOPadInOut16mA"
IO_SITE = "sg13g2_ioSite"
RAILS = ("iovdd", "iovss", "vdd", "vss")
CORE_PINS = ("c2p", "p2c")


class KitError(Exception):
    """The kit is missing, unreadable or not the one deft-ring is written for."""


@dataclass
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0


@dataclass
class Macro:
    name: str
    width: float = None
    height: float = None
    site: str = None
    pins: dict = field(default_factory=dict)  # pin -> list of (layer, Rect)


@dataclass
class IoLef:
    sites: dict  # site -> (width, height)
    macros: dict  # macro -> Macro


@dataclass
class Kit:
    root: Path
    slice_height: float
    default_pitch: float
    site_width: float
    bands: dict  # rail -> layer -> list of (y0, y1)
    core_pin_layer: str
    core_pin_stub_layer: str
    pad_pin: Rect
    pad_pin_layers: list
    rules: dict
    layers: dict  # "Metal1.drawing" -> (layer, datatype)

    @property
    def pcell_path(self):
        return self.root / "libs.tech" / "klayout" / "python"

    @property
    def models(self):
        return self.root / "libs.tech" / "ngspice" / "models"

    def rule(self, name):
        """A rule of the SG13_dev table in micrometres, such as rule('M1_b')."""
        try:
            value = self.rules[name]
        except KeyError:
            raise KitError(f"rule {name} is not in the SG13_dev rule table") from None
        if not is_number(value):
            raise KitError(f"rule {name} is not a number in the SG13_dev rule table: {value!r}")
        return float(value)

    def layer(self, name):
        if "." not in name:
            name += ".drawing"
        try:
            return self.layers[name]
        except KeyError:
            raise KitError(f"layer {name} is not in the kit's layer properties") from None

    def check_pitch(self, pitch):
        """Return the pitch in um if it is a whole number of site widths, else raise."""
        advice = f"choose a positive multiple of the {IO_SITE} width ({self.site_width:g} um)"
        if not is_number(pitch) or pitch <= 0:
            raise KitError(f"pitch {pitch} um is not a positive length; {advice}")
        sites = pitch / self.site_width
        if abs(sites - round(sites)) > 1e-6:
            raise KitError(f"pitch {pitch} um is not a whole number of {IO_SITE} widths; {advice}")
        return round(sites) * self.site_width


def is_number(value):
    # json and argparse can both hand over bool, nan and inf, and none of them is a length
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def kit_root(kit=KIT_NAME, pdk_root=None):
    if kit != KIT_NAME:
        raise KitError(f"kit {kit} is not supported: deft-ring is written for {KIT_NAME} only")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise KitError(f"no {kit} under PDK_ROOT ({pdk_root})")
    return root


def load(kit=KIT_NAME, pdk_root=None):
    root = kit_root(kit, pdk_root)
    lef_path = root / "libs.ref" / IO_LIBRARY / "lef" / f"{IO_LIBRARY}.lef"
    io = read_io_lef(lef_path)

    if IO_SITE not in io.sites:
        raise KitError(f"{lef_path}: SITE {IO_SITE} is missing")
    site_width, _ = io.sites[IO_SITE]
    if site_width <= 0:
        raise KitError(f"{lef_path}: SITE {IO_SITE} has width {site_width:g} um")
    pads = [m for n, m in io.macros.items() if n.startswith("sg13g2_IOPad")]
    if not pads:
        raise KitError(f"{lef_path}: no sg13g2_IOPad* macro")
    heights = {m.height for m in pads}
    if len(heights) != 1 or None in heights:
        raise KitError(f"{lef_path}: the sg13g2_IOPad* macros do not share one height: {sorted(heights, key=str)}")
    if PITCH_MACRO not in io.macros:
        raise KitError(f"{lef_path}: MACRO {PITCH_MACRO} is missing")
    reference = io.macros[PITCH_MACRO]

    bands = {}
    for rail in RAILS:
        if rail not in reference.pins:
            raise KitError(f"{lef_path}: {PITCH_MACRO} has no PIN {rail}")
        by_layer = {}
        for layer, rect in reference.pins[rail]:
            by_layer.setdefault(layer, []).append((rect.y0, rect.y1))
        bands[rail] = {layer: sorted(spans) for layer, spans in by_layer.items()}

    core_layer, stub_layer = core_pin_layers(lef_path, reference)
    pad_rects = reference.pins.get("pad")
    if not pad_rects:
        raise KitError(f"{lef_path}: {PITCH_MACRO} has no PIN pad")
    pad_layers = [layer for layer, _ in pad_rects]
    pad_pin = pad_rects[0][1]
    if any(rect != pad_pin for _, rect in pad_rects):
        raise KitError(f"{lef_path}: PIN pad of {PITCH_MACRO} differs between layers: {pad_rects}")

    return Kit(
        root=root,
        slice_height=heights.pop(),
        default_pitch=reference.width,
        site_width=site_width,
        bands=bands,
        core_pin_layer=core_layer,
        core_pin_stub_layer=stub_layer,
        pad_pin=pad_pin,
        pad_pin_layers=pad_layers,
        rules=read_rules(root),
        layers=read_layers(root),
    )


def core_pin_layers(lef_path, macro):
    """The core-side pins run on one layer with a short stub of another at the top edge."""
    layers = set()
    stubs = set()
    for pin in CORE_PINS:
        if pin not in macro.pins:
            raise KitError(f"{lef_path}: {macro.name} has no PIN {pin}")
        spans = sorted(macro.pins[pin], key=lambda item: -item[1].height)
        layers.add(spans[0][0])
        stubs.update(layer for layer, _ in spans[1:])
    if len(layers) != 1:
        raise KitError(f"{lef_path}: core pins {CORE_PINS} are on more than one layer: {sorted(layers)}")
    stubs -= layers
    if len(stubs) != 1:
        raise KitError(f"{lef_path}: core pins {CORE_PINS} need a stub on exactly one other layer, "
                       f"found {sorted(stubs)}")
    return layers.pop(), stubs.pop()


_NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def read_io_lef(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"the kit's IO LEF is missing: {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"the kit's IO LEF cannot be read: {path}: {error}") from None

    sites = {}
    macros = {}
    site = macro = pin = layer = None
    lines = text.splitlines()
    for number, raw in enumerate(lines, 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.rstrip(";").split()
        head = words[0]

        def garbled(why):
            return KitError(f"{path}:{number}: {why}: {raw.strip()!r}")

        if head in ("SITE", "MACRO", "PIN", "LAYER") and len(words) < 2:
            raise garbled(f"{head} without a name")

        if head == "SITE" and macro is None:
            if site is not None:
                raise garbled(f"SITE inside SITE {site}, which has no END")
            site = words[1]
        elif head == "MACRO":
            if macro is not None or site is not None:
                raise garbled(f"MACRO inside {'MACRO ' + macro.name if macro else 'SITE ' + site}, which has no END")
            if words[1] in macros:
                raise garbled(f"second MACRO {words[1]}")
            macro = Macro(words[1])
            macros[macro.name] = macro
        elif head == "SIZE":
            match = re.fullmatch(rf"SIZE\s+({_NUMBER})\s+BY\s+({_NUMBER})\s*;?", line)
            if not match:
                raise garbled("unreadable SIZE")
            width, height = float(match.group(1)), float(match.group(2))
            if macro is not None:
                macro.width, macro.height = width, height
            elif site is not None:
                sites[site] = (width, height)
            else:
                raise garbled("SIZE outside a SITE or MACRO")
        elif head == "SITE" and macro is not None:
            macro.site = words[1]
        elif head == "PIN" and macro is not None:
            if pin is not None:
                raise garbled(f"PIN inside PIN {pin}, which has no END")
            pin = words[1]
            macro.pins.setdefault(pin, [])
        elif head == "LAYER" and pin is not None:
            layer = words[1]
        elif head == "RECT":
            # every RECT is checked, obstructions too, so a damaged file is never half read
            match = re.fullmatch(rf"RECT(?:\s+MASK\s+\d+)?\s+({_NUMBER})\s+({_NUMBER})\s+({_NUMBER})\s+({_NUMBER})\s*;", line)
            if not match:
                raise garbled("unreadable RECT")
            if pin is not None:
                if layer is None:
                    raise garbled(f"RECT of PIN {pin} before any LAYER")
                macro.pins[pin].append((layer, Rect(*(float(v) for v in match.groups()))))
        elif head == "END":
            name = words[1] if len(words) > 1 else None
            if name is None:
                continue
            if pin is not None and name == pin:
                pin = layer = None
            elif pin is not None:
                raise garbled(f"END {name} while PIN {pin} is open")
            elif macro is not None and name == macro.name:
                macro = None
            elif site is not None and name == site:
                site = None
            elif macro is not None or site is not None:
                raise garbled(f"END {name} does not close {'MACRO ' + macro.name if macro else 'SITE ' + site}")
        elif head == "OBS":
            pin = None

    if pin is not None or macro is not None or site is not None:
        inside = f"PIN {pin} of MACRO {macro.name}" if pin else f"MACRO {macro.name}" if macro else f"SITE {site}"
        raise KitError(f"{path}:{len(lines)}: the file ends inside {inside}, so it is cut off or garbled")
    return IoLef(sites=sites, macros=macros)


def read_rules(root):
    path = root / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    if not path.is_file():
        raise KitError(f"the SG13_dev rule table is missing: {path}")
    try:
        table = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise KitError(f"the SG13_dev rule table cannot be read: {path}: {error}") from None
    if not isinstance(table, dict) or "techParams" not in table:
        raise KitError(f"{path}: the SG13_dev rule table has no techParams")
    rules = table["techParams"]
    if not isinstance(rules, dict):
        raise KitError(f"{path}: techParams is a {type(rules).__name__}, not a table of rules")
    for name in ("grid", "Cnt_a", "Cnt_b", "M1_a", "M1_b", "V1_a", "Mn_a", "Mn_b"):
        if name not in rules:
            raise KitError(f"{path}: techParams has no rule {name}")
        if not is_number(rules[name]):
            raise KitError(f"{path}: rule {name} in techParams is not a number: {rules[name]!r}")
    return rules


def read_layers(root):
    path = root / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise KitError(f"the kit's layer properties are missing: {path}")
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise KitError(f"the kit's layer properties cannot be read: {path}: {error}") from None
    layers = {}
    for entry in tree.getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source") or ""
        match = re.fullmatch(r"\s*(\d+)/(\d+)(?:@\d+)?\s*", source)
        if name and match:
            layers[name.strip()] = (int(match.group(1)), int(match.group(2)))
    if "Metal1.drawing" not in layers:
        raise KitError(f"{path}: no Metal1.drawing layer")
    return layers
