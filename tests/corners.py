from deft_ring import kit

# the locked corners: process, resistor and capacitor corner, temperature, vdd, vddio
CORNERS = {
    "typ": ("tt", "typ", 25, 1.2, 3.3),
    "slow": ("ss", "wcs", 125, 1.08, 3.0),
    "fast": ("ff", "bcs", -40, 1.32, 3.6),
}


def header(folder, corner):
    """A corner header as signoff writes one: the kit's corner libraries, temperature and supplies."""
    process, extraction, temp, vdd, vddio = CORNERS[corner]
    models = kit.kit_root() / "libs.tech" / "ngspice" / "models"
    path = folder / f"header_{corner}.spice"
    path.write_text(f""".lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerMOShv.lib mos_{process}
.lib {models}/cornerRES.lib res_{extraction}
.lib {models}/cornerCAP.lib cap_{extraction}
.lib {models}/cornerDIO.lib dio_{process}
.temp {temp}
.param vdd={vdd}
.param vddio={vddio}
""")
    return path
