import os
import re
import shutil
import signal
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .bench.spice import BenchError, logical_lines

VENV = Path(".kpex")
# a guard against a hung run, far above the longest (dr_abut, about 14 minutes on a loaded machine)
TIMEOUT = 3600  # s, one cell
TEXT_LAYER = (63, 0)  # the kit's TEXT layer, where the esd PCell writes its terminal names
PDK = "ihp_sg13g2"
VERDICT = re.compile(r"(INFO|ERROR) : .*Netlists (match|don't match)\.?")


class KpexError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    cell: str
    netlist: Path
    seconds: float
    devices: int
    capacitors: int


def executable():
    """The kpex of the project's venv, or the one that KPEX names."""
    return os.environ.get("KPEX") or str(VENV / "bin" / "kpex")


def command(kpex, cell, gds, schematic, out):
    # a cached LVSDB comes without the LVS log that gives the verdict, so the cache is off
    return [str(kpex), "extract", "--pdk", PDK, "--gds", str(gds), "--schematic", str(schematic),
            "--cell", cell, "--2.5D", "--mode", "CC", "--cache-lvs", "false", "--out-dir", str(out)]


def run_folder(out, cell):
    return Path(out) / cell / f"{cell}__{cell}"


def subcircuits(text):
    """Ports and body lines of every subcircuit in a SPICE text, by lower-case name."""
    found, body = {}, None
    try:
        lines = logical_lines(text)
    except BenchError as error:
        raise KpexError(str(error)) from None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            body = []
            found[words[1].lower()] = ([word for word in words[2:] if "=" not in word], body)
        elif keyword == ".ends":
            body = None
        elif body is not None:
            body.append(words)
    return found


def subcircuit(text, cell):
    return subcircuits(text).get(cell.lower())


def wiring(words):
    return words[0].lower().startswith("cext")


def model(words):
    return [word for word in words if "=" not in word][-1]


def lvs_verdict(folder, cell):
    """The line of kpex's LVS log that says whether the netlists match, or None."""
    log = Path(folder) / f"{cell}_lvs.log"
    if not log.is_file():
        return None
    for line in log.read_text(errors="replace").splitlines():
        match = VERDICT.search(line)
        if match:
            return match.group(0)
    return None


def stop(process):
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    process.wait()


def flat_copy(gds, cell, path):
    """The cell flattened, with the labels of every cell under it dropped but the PCells' own texts.

    kpex writes every wiring capacitor into the top subcircuit under the net's name inside its leaf, so a
    hierarchical cell gets nodes that only capacitors reach, where ngspice finds no operating point; a
    flat copy puts every net in the top cell. The leaves' labels go first, so that a leaf's pin label
    does not rename the net it lands on (the driver's pgate on iovdd) or join two slices' nets.
    """
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise KpexError(f"{cell}: {gds} holds no cell {cell}")
    keep = layout.find_layer(*TEXT_LAYER)
    below = set(top.called_cells())
    for index in below:
        child = layout.cell(index)
        for layer in layout.layer_indexes():
            if layer == keep:
                continue
            shapes = child.shapes(layer)
            for text in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(text)
    top.flatten(-1, True)
    options = db.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    options.write_context_info = False
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return path


def extract(cell, gds, schematic, out, kpex=None, timeout=TIMEOUT):
    """Run kpex in CC mode on one cell; return its netlist and the wall time in seconds."""
    kpex = kpex or executable()
    found = shutil.which(str(kpex))
    if found is None:
        raise KpexError(f"{cell}: kpex not found at {kpex} (make kpex-venv, or set KPEX)")
    for path, what in ((gds, "GDS"), (schematic, "schematic")):
        if not Path(path).is_file():
            raise KpexError(f"{cell}: no {what} {path}")

    # clear the last run
    work = Path(out) / cell
    shutil.rmtree(run_folder(out, cell), ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # kpex starts KLayout itself, so a run that times out is killed with its whole process group
    flat = flat_copy(gds, cell, work / f"{cell}.flat.gds")
    log = work / "kpex.out"
    start = time.perf_counter()
    with open(log, "w") as stream:
        process = subprocess.Popen(command(found, cell, flat.resolve(), Path(schematic).resolve(),
                                           work.resolve()),
                                   stdout=stream, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            stop(process)
            raise KpexError(f"{cell}: kpex timed out after {timeout} s; see {log}") from None
        except BaseException:
            stop(process)
            raise
    seconds = time.perf_counter() - start
    if code != 0:
        raise KpexError(f"{cell}: kpex failed (exit {code}) after {seconds:.1f} s; see {log}")
    return run_folder(out, cell) / f"{cell}_k25d_pex_netlist.spice", seconds


def check(netlist, cell, schematic):
    """Devices and wiring capacitors of a kpex netlist, whose subcircuit of the cell must hold a device or an
    instance and have every port of the schematic."""
    if not Path(netlist).is_file():
        raise KpexError(f"{cell}: kpex wrote no netlist {netlist}")
    found = subcircuits(Path(netlist).read_text(errors="replace"))
    if cell.lower() not in found:
        raise KpexError(f"{cell}: {netlist} holds no .SUBCKT {cell}")
    ports, body = found[cell.lower()]
    if not any(words[0][0].isalpha() and not wiring(words) for words in body):
        raise KpexError(f"{cell}: .SUBCKT {cell} in {netlist} holds no device")

    # counts over the whole hierarchy, leaf instances left out
    elements = [words for _, lines in found.values() for words in lines if words[0][0].isalpha()]
    capacitors = sum(map(wiring, elements))
    instances = sum(words[0][0].lower() == "x" and model(words).lower() in found for words in elements)
    devices = len(elements) - capacitors - instances

    # kpex orders the ports as its LVS found them and may add some, so they are matched by name, as signoff does
    wanted = subcircuit(Path(schematic).read_text(errors="replace"), cell)
    if wanted is None:
        raise KpexError(f"{cell}: {schematic} holds no .subckt {cell}")
    missing = [port for port in wanted[0] if port.lower() not in {own.lower() for own in ports}]
    if missing:
        raise KpexError(f"{cell}: .SUBCKT {cell} in {netlist} lacks the schematic's ports {' '.join(missing)} "
                        f"(it has {' '.join(ports)})")
    return devices, capacitors


def run(cell, gds_folder, cells_folder, out, kpex=None, timeout=TIMEOUT, say=print):
    """Extract one cell, report kpex's time and LVS verdict through say, and copy its netlist to out/CELL.spice."""
    gds = Path(gds_folder) / f"{cell}.gds"
    schematic = Path(cells_folder) / f"{cell}.spice"
    copy = Path(out) / f"{cell}.spice"
    copy.unlink(missing_ok=True)

    netlist, seconds = extract(cell, gds, schematic, out, kpex, timeout)
    say(f"{cell}: kpex CC {seconds:.1f} s wall")

    # kpex's own LVS
    verdict = lvs_verdict(netlist.parent, cell)
    if verdict is None:
        say(f"{cell}: kpex LVS: no verdict in {netlist.parent / f'{cell}_lvs.log'}")
    elif "don't match" in verdict:
        say(f"{cell}: kpex LVS: {verdict} (see {netlist.parent / f'{cell}_lvs.log'})")
    else:
        say(f"{cell}: kpex LVS: {verdict}")

    devices, capacitors = check(netlist, cell, schematic)
    shutil.copyfile(netlist, copy)
    say(f"{cell}: {copy} ({devices} devices, {capacitors} wiring capacitors)")
    return Run(cell, copy, seconds, devices, capacitors)
