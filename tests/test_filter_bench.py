from pathlib import Path

import numpy as np
import pytest

from corners import CORNERS, header
from deft_ring import kit
from deft_ring.bench import filter as bench
from deft_ring.bench.spice import BenchError, read_subckt, run

FIXTURE = Path(__file__).parent / "fixtures" / "dr_enable_latch.extracted.spice"
LIMITS = Path(__file__).parent.parent / "signoff" / "leaf.limits.toml"
VDD = 1.2


def printed(**changes):
    """What the pulse deck prints for a filter that rejects 0.8 and 0.99 ns and passes 2 ns, and resets."""
    values = {}
    pulses, *_ = bench.schedule()
    for pulse in pulses:
        passes = pulse.width > 1.5
        if pulse.sense == "on":
            values[f"peak_{pulse.name}"] = VDD if passes else 0.01
        else:
            values[f"peak_{pulse.name}"] = 0.0 if passes else VDD - 0.01
        values[f"width_{pulse.name}"] = pulse.width * 1e-9
    values.update(delay_on=1.4e-9, delay_off=1.5e-9, before_reset=VDD, reset_time=0.1e-9, held_max=0.0,
                  forced_max=0.0, after_reset=VDD)
    values.update(changes)
    return values


def test_a_good_filter():
    result = bench.figures(printed(), VDD)
    assert result["passed_0p8ns"] == 0 and result["passed_0p99ns_on"] == 0 and result["passed_0p99ns_off"] == 0
    assert result["passed_2ns"] == 1 and result["reset_off"] == 1
    assert result["delay_on_ns"] == pytest.approx(1.4) and result["delay_off_ns"] == pytest.approx(1.5)


@pytest.mark.parametrize("peak, passed", [(VDD / 2 + 1e-3, 1), (VDD / 2 - 1e-3, 0)])
def test_off_to_on_pulse_passes_past_half_vdd(peak, passed):
    assert bench.figures(printed(peak_0p99_on=peak), VDD)["passed_0p99ns_on"] == passed


@pytest.mark.parametrize("peak, passed", [(VDD / 2 - 1e-3, 1), (VDD / 2 + 1e-3, 0)])
def test_on_to_off_pulse_passes_below_half_vdd(peak, passed):
    assert bench.figures(printed(peak_0p99_off=peak), VDD)["passed_0p99ns_off"] == passed


@pytest.mark.parametrize("changes", [{"peak_0p8_on": VDD}, {"peak_0p8_off": 0.0}])
def test_a_short_pulse_passed_in_either_sense_counts(changes):
    assert bench.figures(printed(**changes), VDD)["passed_0p8ns"] == 1


@pytest.mark.parametrize("changes", [{"peak_2_on": 0.0}, {"peak_2_off": VDD}])
def test_a_long_pulse_must_pass_in_both_senses(changes):
    assert bench.figures(printed(**changes), VDD)["passed_2ns"] == 0


@pytest.mark.parametrize("error, fails", [(0.0099, False), (0.0101, True), (-0.0101, True)])
def test_pulse_out_of_the_latch_within_ten_picoseconds(error, fails):
    values = printed(width_0p99_off=(0.99 + error) * 1e-9)
    if fails:
        with pytest.raises(BenchError, match="0p99_off"):
            bench.figures(values, VDD)
    else:
        bench.figures(values, VDD)


@pytest.mark.parametrize("level, reset_off", [(0.1 * VDD - 1e-3, 1), (0.1 * VDD + 1e-3, 0)])
@pytest.mark.parametrize("name", ["held_max", "forced_max"])
def test_reset_holds_en_under_a_tenth_of_vdd(name, level, reset_off):
    assert bench.figures(printed(**{name: level}), VDD)["reset_off"] == reset_off


@pytest.mark.parametrize("name", ["before_reset", "after_reset"])
def test_reset_test_needs_en_on_around_it(name):
    with pytest.raises(BenchError, match="not on"):
        bench.figures(printed(**{name: 0.85 * VDD}), VDD)


@pytest.mark.parametrize("name", ["peak_0p8_on", "width_2_off", "delay_off", "forced_max"])
def test_missing_figure_fails(name):
    values = printed()
    del values[name]
    with pytest.raises(BenchError, match=name):
        bench.figures(values, VDD)


@pytest.mark.parametrize("slow, fast, expected", [((2.0, 1.5), (1.0, 1.0), 2.0), ((1.5, 2.0), (1.0, 1.0), 2.0),
                                                   ((1.5, 1.5), (1.0, 0.5), 3.0), ((1.5, 1.5), (0.5, 1.0), 3.0)])
def test_ratio_takes_the_larger_sense(slow, fast, expected):
    assert bench.ratio(slow, fast) == pytest.approx(expected)


@pytest.mark.parametrize("slow, fast", [((1.0, 0.0), (1.0, 1.0)), ((1.0, 1.0), (-1e-12, 1.0))])
def test_ratio_refuses_a_delay_that_is_not_positive(slow, fast):
    with pytest.raises(BenchError, match="not positive"):
        bench.ratio(slow, fast)


def test_not_en_leads_each_edge_out_of_the_latch():
    pulses, switch_on, switch_off, _ = bench.schedule()
    points = bench.not_en_wave(VDD, {"0p8_on": 0.05})
    times = [t for t, _ in points]
    assert times == sorted(times)
    falls = [t for (t, v), (_, before) in zip(points[1:], points) if v == 0.0 and before == VDD]
    assert falls[0] == pytest.approx(pulses[0].start - bench.LEAD + bench.EDGE)
    rises = [t for (t, v), (_, before) in zip(points[1:], points) if v == VDD and before == 0.0]
    assert rises[0] - falls[0] == pytest.approx(0.8 + 0.05)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        bench.measure("dr_enable_latch", tmp_path / "none.spice", header(tmp_path, "typ"), tmp_path, VDD, "typ",
                      kit.kit_root())


def test_extracted_latch_at_typ(tmp_path):
    """The rows on the extracted leaf, and the delay ratio against the resistor's corner spread by hand.

    The delay element is an RC: from fast to slow its delay follows rppd's sheet resistance (234 to
    286 Ohm/sq) and temperature coefficient (tc1 = 170e-6 a kelvin, -40 to 125 C), 1.257 by hand, with
    the MOS capacitors and the inverters adding a little.
    """
    result = bench.measure("dr_enable_latch", FIXTURE, header(tmp_path, "typ"), tmp_path, CORNERS["typ"][3], "typ",
                           kit.kit_root())
    assert result["passed_0p8ns"] == 0 and result["passed_2ns"] == 1 and result["reset_off"] == 1
    by_hand = 286 * (1 + 170e-6 * (125 - 27)) / (234 * (1 + 170e-6 * (-40 - 27)))
    assert by_hand == pytest.approx(1.257, abs=1e-3)
    assert result["delay_ratio"] == pytest.approx(by_hand, rel=0.15)


def test_delay_against_the_waveform(tmp_path):
    """The meas delays of the delay deck against crossings read from its written waveform by numpy."""
    subckt = read_subckt(FIXTURE, "dr_enable_latch")
    deck = bench.delay_deck(header(tmp_path, "typ"), FIXTURE.resolve(), subckt, VDD)
    deck = deck.replace("meas tran element_on", "wrdata wave.txt v(x1.en_q) v(x1.en_d)\nmeas tran element_on", 1)
    found = run(deck, tmp_path, "delay", kit.kit_root())
    data = np.loadtxt(tmp_path / "wave.txt")
    time, en_q, en_d = data[:, 0], data[:, 1], data[:, 3]

    def crossing(wave, rising):
        above = wave > VDD / 2
        index = np.nonzero(above[1:] != above[:-1])[0]
        index = [i for i in index if above[i + 1] == rising][0]
        return np.interp(VDD / 2, *((wave[index:index + 2], time[index:index + 2]) if rising else
                                    (wave[index:index + 2][::-1], time[index:index + 2][::-1])))

    on = crossing(en_d, True) - crossing(en_q, True)
    off = crossing(en_d, False) - crossing(en_q, False)
    assert found["element_on"] == pytest.approx(on, abs=2e-12)
    assert found["element_off"] == pytest.approx(off, abs=2e-12)
    assert on > 0.5e-9 and off > 0.5e-9
