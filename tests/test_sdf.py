import re
import shutil
import subprocess
from pathlib import Path

import pytest

from deft_ring import liberty

ROOT = Path(__file__).parent.parent
MODEL = ROOT / "verilog" / "dr_input_3v3.v"
TYPICAL = ROOT / "lib" / "deft_ring_typ.lib"
SLEW = 0.2
LOAD = 0.03
HEAVY = 0.25

TOP = """module top (pin, core);
    input pin;
    output core;

    dr_input_3v3 slice (.pad(pin), .p2c(core));
endmodule
"""

BENCH = """`timescale 1ns / 1ps

module bench;
    reg pin = 0;
    wire core;
    realtime start;

    top dut (.pin(pin), .core(core));

    initial begin
{annotate}        #10 start = $realtime;
        pin = 1;
        @(core) $display("rise %.3f", $realtime - start);
        #10 start = $realtime;
        pin = 0;
        @(core) $display("fall %.3f", $realtime - start);
        $finish;
    end
endmodule
"""

STA = """read_liberty {library}
read_verilog top.v
link_design top
set_input_transition {slew} [get_ports pin]
set_load {load} [get_ports core]
write_sdf -divider . -digits 4 -no_timestamp -no_version {sdf}
"""


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH; the SDF tests need OpenSTA (sta) and Icarus Verilog (iverilog, vvp)")
    return path


def run(command, folder):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60)
    output = done.stdout + done.stderr
    if done.returncode:
        pytest.fail(f"{Path(command[0]).name} exited with {done.returncode}:\n{output}")
    return output


def typical():
    if not TYPICAL.is_file():
        pytest.fail(f"{TYPICAL.relative_to(ROOT)} is missing; the SDF tests read the committed typical Liberty")
    return TYPICAL


def tables():
    library = liberty.read(typical())
    return liberty.timing_tables(library, "dr_input_3v3", "p2c", "pad")


def defaults():
    found = dict(re.findall(r"\b(rise|fall)_delay\s*=\s*([\d.]+)", MODEL.read_text()))
    assert set(found) == {"rise", "fall"}, f"{MODEL.name} has no rise_delay and fall_delay specparams"
    return {edge: float(value) for edge, value in found.items()}


def write_sdf(folder, load):
    (folder / "top.v").write_text(TOP)
    script = folder / f"sdf_{load}.tcl"
    sdf = folder / f"top_{load}.sdf"
    script.write_text(STA.format(library=typical(), slew=SLEW, load=load, sdf=sdf.name))
    output = run([tool("sta"), "-no_init", "-no_splash", "-exit", script.name], folder)
    assert "Warning" not in output and "Error" not in output, output
    assert sdf.is_file(), f"OpenSTA wrote no {sdf.name}:\n{output}"
    return sdf


def simulate(folder, sdf=None):
    """Delays in ns through the slice, and the simulator's SDF messages."""
    (folder / "top.v").write_text(TOP)
    annotate = f'        $sdf_annotate("{Path(sdf).resolve()}", dut);\n' if sdf else ""
    (folder / "bench.v").write_text(BENCH.format(annotate=annotate))

    # compile for the maximum delays, because OpenSTA writes min::max triples and Icarus skips an IOPATH
    # whose typical value is empty
    run([tool("iverilog"), "-gspecify", "-ginterconnect", "-Tmax", "-o", "bench.vvp", "bench.v", "top.v", str(MODEL)],
        folder)
    log = run([tool("vvp"), "-n", "bench.vvp"], folder)
    delays = {edge: float(value) for edge, value in re.findall(r"^(rise|fall) ([\d.]+)$", log, re.M)}
    assert set(delays) == {"rise", "fall"}, f"the bench measured no rise and fall:\n{log}"
    return delays, [line for line in log.splitlines() if line.startswith("SDF ")]


def test_defaults_are_the_typical_tables_and_stand_without_sdf(tmp_path):
    arc = tables()
    model = defaults()
    assert model["rise"] == pytest.approx(arc["cell_rise"].at(SLEW, LOAD), abs=0.0005)
    assert model["fall"] == pytest.approx(arc["cell_fall"].at(SLEW, LOAD), abs=0.0005)

    delays, messages = simulate(tmp_path)
    assert messages == []
    assert delays == pytest.approx(model, abs=0.0001)


@pytest.mark.parametrize("load", [LOAD, HEAVY])
def test_annotated_delays_are_the_tables_at_the_sdf_load(tmp_path, load):
    arc = tables()
    expected = {"rise": arc["cell_rise"].at(SLEW, load), "fall": arc["cell_fall"].at(SLEW, load)}
    if load == HEAVY:
        # the heavy load moves both edges well off the defaults, so annotation that did nothing is seen
        assert all(abs(expected[edge] - value) > 0.1 for edge, value in defaults().items())

    delays, messages = simulate(tmp_path, write_sdf(tmp_path, load))
    assert messages == []
    assert delays == pytest.approx(expected, abs=0.001)


def test_garbled_sdf_is_reported_and_leaves_the_defaults(tmp_path):
    sdf = write_sdf(tmp_path, HEAVY)
    text = sdf.read_text()
    cut = tmp_path / "cut.sdf"
    cut.write_text(text[:text.index("IOPATH pad p2c") + len("IOPATH pad p2c")])

    # vvp exits with 0 on a bad SDF, so the flow must read its messages
    delays, messages = simulate(tmp_path, cut)
    assert any(line.startswith("SDF ERROR") and "syntax error" in line for line in messages), messages
    assert delays == pytest.approx(defaults(), abs=0.0001)


@pytest.mark.parametrize("name", ["sta", "iverilog", "vvp"])
def test_a_missing_tool_fails(monkeypatch, tmp_path, name):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match=f"{name} is not on PATH"):
        tool(name)
