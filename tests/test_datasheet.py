import json
from pathlib import Path

import pytest

from deft_ring import cli, datasheet, liberty

CASES = Path(__file__).parent / "cases" / "datasheet"
FIGURES = CASES / "dr_input_3v3.json"
SIGNOFF = CASES / "deft_ring.toml"
PENDING = CASES / "pending"
ROOT = Path(__file__).parent.parent


@pytest.fixture
def kit_root(pdk_root):
    return pdk_root / "ihp-sg13g2"


def case():
    return json.loads(FIGURES.read_text())


def write_case(folder, figures):
    path = folder / "dr_input_3v3.json"
    path.write_text(json.dumps(figures, indent=1))
    return path


def generate(kit_root, out, figures=FIGURES, pending=PENDING):
    return datasheet.write(figures, out, kit_root, SIGNOFF, pending)


def tables(text):
    """Every list-table of an rst text by its title, each row a list of cells, the header first."""
    found = {}
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if not line.startswith(".. list-table:: "):
            continue
        rows = []
        for row_line in lines[index + 3:]:
            if row_line.startswith("   * - "):
                rows.append([row_line[7:]])
            elif row_line.startswith("     - "):
                rows[-1].append(row_line[7:])
            else:
                break
        found[line[len(".. list-table:: "):]] = rows
    return found


def by_figure(table):
    return {row[0]: row[1:] for row in table[1:]}


def kit_figures(kit_root, name):
    """The kit's sg13g2_IOPadIn figures at a case corner, read here without the datasheet module."""
    process, vdd, vddio, temp = {"typ": ("tt", 1.2, 3.3, 25), "slow": ("ss", 1.08, 3.0, 125),
                                 "fast": ("ff", 1.32, 3.6, -40)}[name]
    path = liberty.kit_io_liberty(kit_root, process, vdd, vddio, temp)
    library = liberty.read(path)
    timing = liberty.timing_tables(library, "sg13g2_IOPadIn", "p2c", "pad")
    pad = library.one("cell", "sg13g2_IOPadIn").one("pin", "pad")
    return path, timing, pad


# the case figures

@pytest.mark.parametrize("corner, expected", [
    ("typ", {
        "Pad capacitance, small signal at iovdd/2": "781 fF",
        "Pad capacitance of the Liberty (charge over swing)": "797 fF rise, 798 fF fall",
        "Input threshold, pad rising": "1,818 mV",
        "Input threshold, pad falling": "1,303 mV",
        "Hysteresis": "515 mV",
        "Propagation delay pad to p2c, rise": "450 ps",
        "Propagation delay pad to p2c, fall": "550 ps",
        "Output transition of p2c, rise": "100 ps",
        "Output transition of p2c, fall": "90 ps",
        "Maximum toggle rate": "1,344 MHz (passes 1,344.8 MHz, fails 1,369.2 MHz)",
        "Leakage, pad high": "10,563 pW",
        "Leakage, pad low": "358 pW",
        "Internal energy per rise (iovdd plus vdd)": "-3,080.0 fJ",
        "Internal energy per fall (iovdd plus vdd)": "4,130.0 fJ",
    }),
    ("slow", {
        "Pad capacitance, small signal at iovdd/2": "801 fF",
        "Pad capacitance of the Liberty (charge over swing)": "822 fF rise, 823 fF fall",
        "Input threshold, pad rising": "1,723 mV",
        "Input threshold, pad falling": "1,223 mV",
        "Hysteresis": "500 mV",
        "Propagation delay pad to p2c, rise": "630 ps",
        "Propagation delay pad to p2c, fall": "750 ps",
        "Output transition of p2c, rise": "150 ps",
        "Output transition of p2c, fall": "160 ps",
        "Maximum toggle rate": "1,026 MHz (passes 1,026.8 MHz, fails 1,045.4 MHz)",
        "Leakage, pad high": "47,595 pW",
        "Leakage, pad low": "21,585 pW",
        "Internal energy per rise (iovdd plus vdd)": "-2,880.0 fJ",
        "Internal energy per fall (iovdd plus vdd)": "3,420.0 fJ",
    }),
    ("fast", {
        "Pad capacitance, small signal at iovdd/2": "450 fF",
        "Input threshold, pad rising": "1,913 mV",
        "Input threshold, pad falling": "1,388 mV",
        "Propagation delay pad to p2c, rise": "350 ps",
        "Propagation delay pad to p2c, fall": "430 ps",
        "Output transition of p2c, rise": "65 ps",
        "Output transition of p2c, fall": "70 ps",
        "Maximum toggle rate": "1,609 MHz (passes 1,609.9 MHz, fails 1,639.1 MHz)",
        "Leakage, pad low": "922 pW",
        "Internal energy per rise (iovdd plus vdd)": "-3,780.0 fJ",
        "Internal energy per fall (iovdd plus vdd)": "4,740.0 fJ",
    }),
])
def test_figures_table_holds_the_case_figures(kit_root, tmp_path, corner, expected):
    rst, _ = generate(kit_root, tmp_path)
    found = tables(rst.read_text())
    title = next(t for t in found if t.startswith(f"Figures at {corner} "))
    rows = by_figure(found[title])
    assert found[title][0] == ["Figure", "dr_input_3v3", "sg13g2_IOPadIn", "Source"]
    for figure, value in expected.items():
        assert rows[figure][0] == value, figure
    for figure in ("Input threshold, pad rising", "Hysteresis", "Maximum toggle rate",
                   "Pad capacitance, small signal at iovdd/2"):
        assert rows[figure][1:] == ["not in the kit's Liberty", f"run-{corner}"]
    assert rows["Propagation delay pad to p2c, rise"][2] == f"run-{corner}, kit-{corner}"


def test_kit_column_comes_from_the_kit_liberty(kit_root, tmp_path):
    rst, _ = generate(kit_root, tmp_path)
    path, timing, pad = kit_figures(kit_root, "slow")
    rows = by_figure(next(t for title, t in tables(rst.read_text()).items() if title.startswith("Figures at slow")))
    delay = timing["cell_fall"].at(0.2, 0.03) * 1e3
    assert rows["Propagation delay pad to p2c, fall"][1] == f"{delay:,.0f} ps"
    rise, fall = (float(pad.attributes[name]) * 1e3 for name in ("rise_capacitance", "fall_capacitance"))
    assert rows["Pad capacitance of the Liberty (charge over swing)"][1] == f"{rise:.0f} fF rise, {fall:.0f} fF fall"
    files = by_figure(tables(rst.read_text())["Kit Liberty files"])
    assert files["kit-slow"][0] == f"``ihp-sg13g2/libs.ref/sg13g2_io/lib/{path.name}``"


def test_runs_conditions_and_second_methods(kit_root, tmp_path):
    rst, _ = generate(kit_root, tmp_path)
    text = rst.read_text()
    found = tables(text)
    runs = by_figure(found["Characterisation runs"])
    assert runs["run-typ"] == ["``deft-ring characterise --jobs 2``", "typ", "1234abc with uncommitted changes",
                               "12.5 s"]
    assert set(runs) == {"run-typ", "run-slow", "run-fast"}
    assert by_figure(found["Corners"])["fast"] == ["ff", "1.32 V", "3.6 V", "-40 C"]
    assert "driven between 0 V and iovdd" in text and "dantenna" not in text and "0.15 V" not in text
    assert "held at iovdd (high) or at 0 V (low)" in " ".join(text.split())
    methods = by_figure(found["Second methods at typ"])
    assert methods["Input threshold, pad rising"] == ["1,817.5 mV (DC sweep)", "1,828.0 mV (slow triangle)",
                                                     "0.994", "0.95 to 1.05", "run-typ"]
    assert methods["Pad capacitance at iovdd/2"][2:4] == ["1.002", "0.9 to 1.1"]
    assert methods["Maximum toggle rate"][1] == "1,518.2 MHz (1 / (2 x the least passing pulse width, 329 ps))"
    assert methods["Maximum toggle rate"][3] == "0.75 to 1.33"
    assert ".. figure:: dr_input_3v3_transfer.svg" in text


def test_budget_against_the_small_signal_figure(kit_root, tmp_path):
    rst, _ = generate(kit_root, tmp_path)
    text = " ".join(rst.read_text().split())
    rows = by_figure(tables(rst.read_text())["Small-signal pad capacitance against the budget"])
    assert rows["typ"] == ["0.781 pF", "0.5 pF", "0.281 pF", "run-typ"]
    assert rows["slow"] == ["0.801 pF", "0.5 pF", "0.301 pF", "run-slow"]
    assert rows["fast"] == ["0.450 pF", "0.5 pF", "within", "run-fast"]
    assert "is 0.450 pF to 0.801 pF, over the budget at typ and slow and within it elsewhere" in text
    assert f"The row stands open in {PENDING} (``deft_ring:spec:pad_capacitance``)" in text


def test_shares_of_the_pad_capacitance(kit_root, tmp_path):
    rst, _ = generate(kit_root, tmp_path)
    rows = by_figure(tables(rst.read_text())["Parts of the pad capacitance at typ"])
    assert rows["pad wiring"] == ["300 fF", "38%", "run-typ"]
    assert rows["resistor and what lies behind it"] == ["105 fF", "13%", "run-typ"]
    assert len(rows) == 4


def test_shares_without_a_part_fail(kit_root, tmp_path):
    figures = case()
    figures["corners"]["typ"]["pad_capacitance_shares_ff"] = {"whole": 780.0}
    with pytest.raises(datasheet.DatasheetError, match="holds no part"):
        generate(kit_root, tmp_path / "out", write_case(tmp_path, figures))


def test_budget_without_a_pending_row(kit_root, tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("deft_ring:spec:pad_resistance  not built yet\n")
    rst, _ = generate(kit_root, tmp_path / "out", pending=pending)
    assert f"{pending} holds no row ``deft_ring:spec:pad_capacitance``" in " ".join(rst.read_text().split())


def test_both_files_begin_with_the_generated_notice(kit_root, tmp_path):
    rst, svg = generate(kit_root, tmp_path)
    assert rst.read_text().startswith(".. Generated by ``deft-ring datasheet`` (deft_ring/datasheet.py) from the "
                                      "characterisation figures")
    assert "must not be edited by hand" in " ".join(rst.read_text().split("\n\n")[0].split())
    first = svg.read_text().splitlines()[0]
    assert first.startswith("<!-- Generated by deft-ring datasheet (deft_ring/datasheet.py)")
    assert "must not be edited by hand" in first


def test_svg_is_deterministic_and_small(kit_root, tmp_path):
    _, first = generate(kit_root, tmp_path / "one")
    _, second = generate(kit_root, tmp_path / "two")
    assert first.read_bytes() == second.read_bytes()
    text = first.read_text()
    assert len(first.read_bytes()) < 20_000
    assert text.count("<polyline") == 6
    assert text.count('stroke-dasharray="6 3"/>') == 4   # three down sweeps and the legend's sample
    for label in ("pad (V)", "p2c (V)", "typ (tt, 1.2 V, 3.3 V, 25 C)", "sweep up", "sweep down"):
        assert f">{label}</text>" in text


# least and greatest values, in both orders

@pytest.mark.parametrize("values", [[3.6, 0.15, 3.0], [0.15, 3.0, 3.6], [3.0, 3.6, 0.15]])
def test_span_in_any_order(values):
    assert datasheet.span(values) == (0.15, 3.6)


@pytest.mark.parametrize("low, high, expected", [
    (0.15, 3.6, (0.0, 4.0, 0.5)),
    (0.0, 1.32, (0.0, 1.4, 0.2)),
    (0.15, 3.0, (0.0, 3.0, 0.5)),
])
def test_axis_covers_the_span(low, high, expected):
    assert datasheet.axis(low, high) == pytest.approx(expected)


def test_axis_of_no_length_fails():
    with pytest.raises(datasheet.DatasheetError, match="no length"):
        datasheet.axis(3.6, 0.15)


@pytest.mark.parametrize("passes, fails", [(1344.8, 1369.2), (1369.2, 1344.8)])
def test_toggle_bracket_passing_end_is_the_lower_one(passes, fails):
    if passes < fails:
        assert datasheet.toggle_bracket(passes, fails, "case") == (passes, fails)
        assert datasheet.rate((passes, fails)).startswith("1,344 MHz")
    else:
        with pytest.raises(datasheet.DatasheetError, match="not below its failing"):
            datasheet.toggle_bracket(passes, fails, "case")


def test_swapped_toggle_bracket_in_the_figures_fails(kit_root, tmp_path):
    figures = case()
    toggle = figures["corners"]["slow"]["toggle"]
    toggle["passes_mhz"], toggle["fails_mhz"] = toggle["fails_mhz"], toggle["passes_mhz"]
    with pytest.raises(datasheet.DatasheetError, match="corners.slow.toggle: the toggle run passes at 1045.4"):
        generate(kit_root, tmp_path / "out", write_case(tmp_path, figures))


def test_corner_order_changes_neither_the_axes_nor_the_budget_span(kit_root, tmp_path):
    figures = case()
    figures["corners"] = dict(reversed(list(figures["corners"].items())))
    rst, svg = generate(kit_root, tmp_path / "reversed", write_case(tmp_path, figures))
    original_rst, original_svg = generate(kit_root, tmp_path / "original")

    def tick_labels(path):
        return sorted(line for line in path.read_text().splitlines() if 'text-anchor="middle">' in line
                      or 'text-anchor="end">' in line)

    assert tick_labels(svg) == tick_labels(original_svg)
    assert '>4</text>' in svg.read_text() and '>1.4</text>' in svg.read_text()
    for text in (rst.read_text(), original_rst.read_text()):
        assert "is 0.450 pF to 0.801 pF," in " ".join(text.split())


# failures

def test_garbled_json_fails(kit_root, tmp_path):
    path = tmp_path / "dr_input_3v3.json"
    path.write_text(FIGURES.read_text()[:900])
    with pytest.raises(datasheet.DatasheetError, match="not readable JSON"):
        generate(kit_root, tmp_path / "out", path)


def test_missing_figures_file_fails(kit_root, tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="figures missing"):
        generate(kit_root, tmp_path / "out", tmp_path / "none.json")


@pytest.mark.parametrize("path", [
    "command",
    "corners.typ.thresholds_v.rising",
    "corners.slow.leakage_pw.low",
    "corners.fast.toggle.fails_mhz",
    "corners.slow.toggle.judged_periods",
    "corners.slow.tables_ns.cell_fall",
    "corners.fast.energy_pj.vdd.fall",
    "corners.slow.pad_capacitance_pf.small_signal",
    "corners.fast.transfer.down",
    "corners.typ.second_methods.toggle.ratio",
    "corners.typ.pad_capacitance_shares_ff.whole",
])
def test_a_missing_key_fails_and_names_it(kit_root, tmp_path, path):
    figures = case()
    *parents, last = path.split(".")
    node = figures
    for key in parents:
        node = node[key]
    del node[last]
    out = tmp_path / "out"
    with pytest.raises(datasheet.DatasheetError, match=f"has no '{last}' \\(needed for {path}"):
        generate(kit_root, out, write_case(tmp_path, figures))
    assert not out.exists()


@pytest.mark.parametrize("path, value, message", [
    ("corners.slow.leakage_pw.high", None, "corners.slow.leakage_pw.high is None, not a number"),
    ("corners.fast.thresholds_v.hysteresis", "", "not a number"),
    ("corners.fast.tables_ns.cell_rise", [[0.3, 0.34]], "needs 2 rows"),
    ("corners.slow.energy_pj.iovdd.rise", [[1.0], [2.0]], "needs 2 columns"),
    ("corners.fast.transfer.up", [[0.15, 0.0], [3.6, 1.32]], "reaches down to 0.15 V, not to the pad's low level of 0 V"),
])
def test_a_blank_or_malformed_figure_fails(kit_root, tmp_path, path, value, message):
    figures = case()
    *parents, last = path.split(".")
    node = figures
    for key in parents:
        node = node[key]
    node[last] = value
    with pytest.raises(datasheet.DatasheetError, match=message):
        generate(kit_root, tmp_path / "out", write_case(tmp_path, figures))


def test_missing_kit_liberty_fails(tmp_path):
    empty = tmp_path / "pdk" / "ihp-sg13g2"
    empty.mkdir(parents=True)
    with pytest.raises(liberty.LibertyError, match="the kit has no IO Liberty file"):
        generate(empty, tmp_path / "out")


def test_corner_the_kit_has_no_liberty_for_fails(kit_root, tmp_path):
    figures = case()
    figures["corners"]["typ"]["temp"] = 30.0
    with pytest.raises(liberty.LibertyError, match="sg13g2_io_typ_1p2V_3p3V_30C.lib"):
        generate(kit_root, tmp_path / "out", write_case(tmp_path, figures))


def test_command_line(kit_root, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "out"
    assert cli.main(["datasheet", "--figures", str(FIGURES), "--out", str(out)]) == 0
    assert (out / "dr_input_3v3.rst").is_file() and (out / "dr_input_3v3_transfer.svg").is_file()

    garbled = tmp_path / "garbled.json"
    garbled.write_text("{")
    assert cli.main(["datasheet", "--figures", str(garbled), "--out", str(out)]) == 1
    assert "deft-ring datasheet:" in capsys.readouterr().err
