import stat

import klayout.db as db
import pytest

from deft_ring import cli, kpex

CELL = "dr_diode_secondary"
SCHEMATIC = f"""* {CELL}
.subckt {CELL} rxin iovdd iovss
XDN iovdd rxin iovss diodevss_2kv m=1
XDP iovdd rxin iovss diodevdd_2kv m=1
.ends {CELL}
"""
NETLIST = f"""* kpex
.SUBCKT {CELL} rxin iovdd iovss
X$1 iovdd rxin iovss diodevdd_2kv m=1
X$2 iovdd rxin iovss diodevss_2kv m=1
Cext_1 iovdd iovss 18.2675f
Cext_2 iovdd rxin 18.3098f
.ENDS {CELL}
"""
MATCH = "2026-01-01 00:00:00 +0000: Memory Usage (1K) : INFO : Congratulations! Netlists match."


def two_level_gds(path):
    """A top cell with a labelled box, over a leaf with a labelled box and a text on the kit's TEXT layer."""
    layout = db.Layout()
    layout.dbu = 0.001
    metal, label, text = layout.layer(8, 0), layout.layer(8, 25), layout.layer(*kpex.TEXT_LAYER)
    top, leaf = layout.create_cell(CELL), layout.create_cell("leaf")
    leaf.shapes(metal).insert(db.Box(0, 0, 1000, 1000))
    leaf.shapes(label).insert(db.Text("pgate", db.Trans(500, 500)))
    leaf.shapes(text).insert(db.Text("PAD", db.Trans(200, 200)))
    top.shapes(metal).insert(db.Box(2000, 0, 3000, 1000))
    top.shapes(label).insert(db.Text("iovdd", db.Trans(2500, 500)))
    top.insert(db.CellInstArray(leaf.cell_index(), db.Trans(db.Vector(0, 0))))
    top.insert(db.CellInstArray(leaf.cell_index(), db.Trans(db.Vector(0, 2000))))
    layout.write(str(path))
    return path


@pytest.fixture
def inputs(tmp_path):
    (tmp_path / "gds").mkdir()
    two_level_gds(tmp_path / "gds" / f"{CELL}.gds")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / f"{CELL}.spice").write_text(SCHEMATIC)
    return tmp_path


def fake_kpex(folder, code=0, netlist=None, log=MATCH):
    """A kpex that writes the given netlist and LVS log where the real one does, then exits with code."""
    script = folder / "kpex"
    lines = ["#!/bin/sh", 'for last; do :; done', f'run="$last/{CELL}__{CELL}"', 'mkdir -p "$run"',
             f"cat > \"$run/{CELL}_lvs.log\" <<'EOF'\n{log}\nEOF"]
    if netlist is not None:
        lines.append(f"cat > \"$run/{CELL}_k25d_pex_netlist.spice\" <<'EOF'\n{netlist}EOF")
    lines.append(f"exit {code}")
    script.write_text("\n".join(lines) + "\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return script


def extract(inputs, monkeypatch, script):
    monkeypatch.setenv("KPEX", str(script))
    return cli.main(["kpex", "--cell", CELL, "--gds", str(inputs / "gds"), "--cells", str(inputs / "cells"),
                     "--out", str(inputs / "out")])


def test_command_line(tmp_path):
    assert kpex.command("kpex", CELL, tmp_path / "a.gds", tmp_path / "a.spice", tmp_path / "out") == [
        "kpex", "extract", "--pdk", "ihp_sg13g2", "--gds", str(tmp_path / "a.gds"),
        "--schematic", str(tmp_path / "a.spice"), "--cell", CELL, "--2.5D", "--mode", "CC",
        "--cache-lvs", "false", "--out-dir", str(tmp_path / "out")]


def test_missing_kpex_fails(inputs, monkeypatch, capsys):
    assert extract(inputs, monkeypatch, inputs / "no-kpex") == 1
    assert f"{CELL}: kpex not found" in capsys.readouterr().err


def test_kpex_exit_fails(inputs, monkeypatch, capsys):
    assert extract(inputs, monkeypatch, fake_kpex(inputs, code=1, netlist=NETLIST)) == 1
    assert f"{CELL}: kpex failed (exit 1)" in capsys.readouterr().err
    assert not (inputs / "out" / f"{CELL}.spice").exists()


def test_no_netlist_fails(inputs, monkeypatch, capsys):
    assert extract(inputs, monkeypatch, fake_kpex(inputs)) == 1
    assert f"{CELL}: kpex wrote no netlist" in capsys.readouterr().err


def test_netlist_without_the_cell_fails(inputs, monkeypatch, capsys):
    assert extract(inputs, monkeypatch, fake_kpex(inputs, netlist=NETLIST.replace(CELL, "other"))) == 1
    assert f"holds no .SUBCKT {CELL}" in capsys.readouterr().err


def test_netlist_without_devices_fails(inputs, monkeypatch, capsys):
    bare = "".join(line + "\n" for line in NETLIST.splitlines() if not line.startswith("X"))
    assert extract(inputs, monkeypatch, fake_kpex(inputs, netlist=bare)) == 1
    assert "holds no device" in capsys.readouterr().err


def test_missing_port_fails(inputs, monkeypatch, capsys):
    netlist = NETLIST.replace("rxin iovdd iovss\n", "iovdd iovss\n", 1)
    assert extract(inputs, monkeypatch, fake_kpex(inputs, netlist=netlist)) == 1
    assert "lacks the schematic's ports rxin" in capsys.readouterr().err


def test_reordered_and_added_ports_pass(inputs, monkeypatch):
    netlist = NETLIST.replace("rxin iovdd iovss\n", "iovss rxin iovdd \\$6\n", 1)
    assert extract(inputs, monkeypatch, fake_kpex(inputs, netlist=netlist)) == 0


def test_good_netlist_is_copied(inputs, monkeypatch, capsys):
    assert extract(inputs, monkeypatch, fake_kpex(inputs, netlist=NETLIST)) == 0
    assert (inputs / "out" / f"{CELL}.spice").read_text() == NETLIST
    out = capsys.readouterr().out
    assert f"{CELL}: kpex CC" in out
    assert "(2 devices, 2 wiring capacitors)" in out
    assert "Netlists match." in out


def test_lvs_mismatch_is_shown(inputs, monkeypatch, capsys):
    log = MATCH.replace("INFO : Congratulations! Netlists match.", "ERROR : Netlists don't match")
    assert extract(inputs, monkeypatch, fake_kpex(inputs, netlist=NETLIST, log=log)) == 0
    assert f"{CELL}: kpex LVS: ERROR : Netlists don't match" in capsys.readouterr().out


def test_timeout_fails(inputs):
    script = inputs / "slow"
    script.write_text("#!/bin/sh\nsleep 30\n")
    script.chmod(0o755)
    with pytest.raises(kpex.KpexError, match="timed out after 0.5 s"):
        kpex.run(CELL, inputs / "gds", inputs / "cells", inputs / "out", kpex=str(script), timeout=0.5)


def test_flat_copy_keeps_the_top_labels_only(tmp_path):
    flat = kpex.flat_copy(two_level_gds(tmp_path / "two.gds"), CELL, tmp_path / "flat.gds")

    layout = db.Layout()
    layout.read(str(flat))
    top = layout.top_cell()
    assert top.name == CELL and layout.cells() == 1
    texts = {(layout.get_info(layer).layer, layout.get_info(layer).datatype, shape.text.string)
             for layer in layout.layer_indexes() for shape in top.shapes(layer).each(db.Shapes.STexts)}
    assert texts == {(8, 25, "iovdd"), (*kpex.TEXT_LAYER, "PAD")}
    assert db.Region(top.shapes(layout.find_layer(8, 0))).count() == 3


def test_flat_copy_of_a_missing_cell_fails(tmp_path):
    with pytest.raises(kpex.KpexError, match="no cell other"):
        kpex.flat_copy(two_level_gds(tmp_path / "two.gds"), "other", tmp_path / "flat.gds")
