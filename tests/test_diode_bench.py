from pathlib import Path

import pytest

from deft_ring.bench import diode
from deft_ring.bench.spice import BenchError, read_subckt

FIXTURE = Path(__file__).parent / "fixtures" / "dr_diode_pn.extracted.spice"


def test_instance_is_written_in_metres():
    subckt = read_subckt(FIXTURE, "dr_diode_pn")
    first = subckt.instances("dantenna")[0]
    assert diode.diode_instance(first).endswith("dantenna l=2.650000e-05 w=1.260000e-06")


def test_other_parameters_are_kept(tmp_path):
    netlist = tmp_path / "multiplied.spice"
    netlist.write_text(FIXTURE.read_text().replace("dantenna l=26.5u w=1.26u", "dantenna l=26.5u w=1.26u m=2", 1))
    first = read_subckt(netlist, "dr_diode_pn").instances("dantenna")[0]
    assert diode.diode_instance(first).endswith("w=1.260000e-06 m=2")


def test_alone_keeps_one_device_and_the_wiring():
    subckt = read_subckt(FIXTURE, "dr_diode_pn")
    text = diode.alone(subckt, "dpantenna", "alone_dpantenna")
    assert text.count(" dpantenna ") == 6 and " dantenna " not in text
    assert text.count("\nCw") == 3


def test_unexpected_device_is_refused(tmp_path):
    netlist = tmp_path / "odd.spice"
    netlist.write_text(FIXTURE.read_text().replace("dantenna l=26.5u w=1.26u", "sg13_lv_nmos l=0.13u w=1u", 1))
    subckt = read_subckt(netlist, "dr_diode_pn")
    with pytest.raises(BenchError, match="does not expect"):
        diode.alone(subckt, "dpantenna", "alone")


def test_missing_device_is_refused():
    subckt = read_subckt(FIXTURE, "dr_diode_pn")
    subckt.elements = [e for e in subckt.elements if e.model != "dantenna"]
    with pytest.raises(BenchError, match="no dantenna"):
        diode.alone(subckt, "dantenna", "alone")


def test_missing_and_garbled_netlists_fail(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        read_subckt(tmp_path / "none.spice", "dr_diode_pn")
    cut = tmp_path / "cut.spice"
    cut.write_text(FIXTURE.read_text().replace(".ends dr_diode_pn", ""))
    with pytest.raises(BenchError, match="no complete"):
        read_subckt(cut, "dr_diode_pn")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(FIXTURE.read_text().replace("Cw0 ", "Qw0 ", 1))
    with pytest.raises(BenchError, match="does not know"):
        read_subckt(garbled, "dr_diode_pn")


def test_bench_on_the_fixture(pdk_root, tmp_path, monkeypatch, capsys):
    models = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {models}/cornerDIO.lib dio_tt\n.temp 25\n")
    for name, value in (("SIGNOFF_NETLIST", FIXTURE), ("SIGNOFF_HEADER", header), ("SIGNOFF_DIR", tmp_path),
                        ("SIGNOFF_PROCESS", "tt"), ("SIGNOFF_TEMP", "25")):
        monkeypatch.setenv(name, str(value))
    assert diode.main(["--cell", "dr_diode_pn"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for tag in ("dn", "dp"):
        assert 0.9 <= float(printed[f"{tag}_dc_ratio"]) <= 1.1
        assert 0.9 <= float(printed[f"{tag}_peak_ratio"]) <= 1.1
    # hand check at 100 mA: rs of the area, perimeter and corner branches in parallel, plus about 1 V of junction
    area, perimeter, corners = 6 * 26.5 * 1.26, 6 * (26.5 + 1.26) / 0.5, 6 * 4
    ohms = 1 / (area / 2.193e5 + perimeter / 1.688e6 + corners / 4.857e5)
    assert float(printed["dn_vf_dc"]) == pytest.approx(0.1 * ohms + 1.0, rel=0.02)


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert diode.main(["--cell", "dr_diode_pn"]) == 2
