"""The locked corners of the slice configuration, and the kit's model lines for each."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/deft_ring.limits.toml")
PROCESSES = ("tt", "ss", "ff")
EXTRACTION = {None: "typ", "wcs": "wcs", "bcs": "bcs"}


class CornerError(Exception):
    """The locked corners are missing or cannot be read."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    vddio: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"

    def header(self, kit_root):
        """The kit's corner libraries, temperature and supplies, as signoff heads its own decks."""
        models = Path(kit_root) / "libs.tech" / "ngspice" / "models"
        return "\n".join([
            f".lib {models}/cornerMOSlv.lib mos_{self.process}",
            f".lib {models}/cornerMOShv.lib mos_{self.process}",
            f".lib {models}/cornerRES.lib res_{self.res}",
            f".lib {models}/cornerCAP.lib cap_{self.cap}",
            f".lib {models}/cornerHBT.lib hbt_{self.hbt}",
            f".lib {models}/cornerDIO.lib dio_{self.process}",
            f".include {models}/sg13g2_bondpad.lib",
            f".temp {self.temp:g}",
            f".param vdd={self.vdd:g}",
            f".param vddio={self.vddio:g}",
        ]) + "\n"


def read(path=LIMITS):
    """Every [[corner]] of a limits file, in its order."""
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"corner file missing: {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None
    corners = []
    for entry in table.get("corner", []):
        try:
            process = entry["process"]
            if process not in PROCESSES:
                raise CornerError(f"{path}: corner {entry['name']} has process {process}, not one of {PROCESSES}")
            extraction = [EXTRACTION[entry.get(key)] for key in ("res", "cap")]
            corners.append(Corner(entry["name"], process, float(entry["vdd"]), float(entry["params"]["vddio"]),
                                  float(entry["temp"]), *extraction, hbt=entry.get("hbt", "typ")))
        except KeyError as missing:
            raise CornerError(f"{path}: a corner lacks {missing} or has an unknown extraction corner") from None
    if not corners:
        raise CornerError(f"{path}: no [[corner]]")
    return corners
