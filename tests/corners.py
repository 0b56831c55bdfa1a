from pathlib import Path

from deft_ring import kit
from deft_ring.characterise import corners

LOCKED = {c.name: c for c in corners.read(Path(__file__).parent.parent / "signoff" / "deft_ring.limits.toml")}

# the locked corners: process, resistor and capacitor corner, temperature, vdd, vddio
CORNERS = {name: (c.process, c.res, c.temp, c.vdd, c.vddio) for name, c in LOCKED.items()}


def header(folder, corner):
    """A corner header as signoff writes one: the kit's corner libraries, temperature and supplies."""
    path = folder / f"header_{corner}.spice"
    path.write_text(LOCKED[corner].header(kit.kit_root()))
    return path
