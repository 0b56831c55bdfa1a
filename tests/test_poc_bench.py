import numpy as np
import pytest

from deft_ring.bench import poc as bench
from deft_ring.bench import waves
from deft_ring.bench.spice import BenchError

VDD, VDDIO = 1.2, 3.3
TRIP_RISE, TRIP_FALL = 0.75, 0.55
TRIPS = (TRIP_RISE, TRIP_FALL)


def columns(item, peak=0.2e-6, delay=20e-9, gate_off=True):
    """Waves of one run: the supplies as the bench drives them, off switching at the trip points."""
    end = {"iovdd_first": 3, "vdd_first": 3, "vdd_lost": 2}[item.order] * item.ramp
    t = np.linspace(0, end, 4001)
    # the trip points' crossings and the driven gate's edge after the falling one, on the grid
    crossed = 0.2 * item.ramp + (1 - TRIP_FALL / VDD) * item.ramp
    rising = 1.2 * item.ramp + TRIP_RISE / VDD * item.ramp
    t = np.union1d(t, [crossed, crossed + 1e-12, rising, rising + 1e-12])
    if item.pad_on:
        t = np.union1d(t, [crossed + delay - 1e-12, crossed + delay])
    if item.order == "iovdd_first":
        vdd = np.interp(t, [0, 1.2 * item.ramp, 2.2 * item.ramp], [0, 0, VDD])
        iovdd = np.interp(t, [0, item.ramp], [0, VDDIO])
    elif item.order == "vdd_first":
        vdd = np.interp(t, [0, item.ramp], [0, VDD])
        iovdd = np.interp(t, [0, 1.2 * item.ramp, 2.2 * item.ramp], [0, 0, VDDIO])
    else:
        vdd = np.interp(t, [0, 0.2 * item.ramp, 1.2 * item.ramp], [VDD, VDD, 0])
        iovdd = np.full_like(t, VDDIO)
    if item.order == "vdd_lost":
        off = np.where(vdd < TRIP_FALL - 1e-9, iovdd, 0.0)
    else:
        off = np.where(vdd < TRIP_RISE + 1e-9, iovdd, 0.0)
    pgate, ngate = iovdd.copy(), np.zeros_like(t)
    if item.pad_on:
        on = t < crossed + delay - 1e-13 if gate_off else np.full(t.shape, True)
        if item.c2p:
            pgate = np.where(on, 0.0, iovdd)
        else:
            ngate = np.where(on, iovdd, 0.0)
    ipad = np.full_like(t, peak / 2)
    ipad[len(t) // 2] = peak
    return {"t": list(t), "vdd": list(vdd), "iovdd": list(iovdd), "off": list(off), "pgate": list(pgate),
            "ngate": list(ngate), "ipad": list(ipad)}


def results(peaks=None, delays=None, **changes):
    peaks, delays = peaks or {}, delays or {}
    return {item.name: columns(item, peaks.get(item.name, 0.2e-6), delays.get(item.name, 20e-9), **changes)
            for item in bench.runs()}


def test_every_order_at_each_ramp_and_both_senses_of_the_driven_pad():
    names = [item.name for item in bench.runs()]
    for order in bench.ORDERS:
        for ramp in bench.RAMPS:
            assert f"{order}_{ramp}" in names
    assert {"on1_10us", "on0_10us", "on1_1ms", "on0_1ms"} <= set(names)


def test_figures_of_a_good_run():
    result = bench.figures(results(), VDDIO, TRIPS)
    assert result["pad_off_both_orders"] == 1
    assert result["pad_current_ua"] == pytest.approx(0.2)
    assert result["trip_rise_v"] == pytest.approx(TRIP_RISE, abs=2e-3)
    assert result["trip_fall_v"] == pytest.approx(TRIP_FALL, abs=2e-3)
    assert result["off_ns"] == pytest.approx(20, abs=0.5)


@pytest.mark.parametrize("peak, flag", [(0.999e-6, 1), (1.001e-6, 0)])
def test_current_just_past_the_limit_fails(peak, flag):
    result = bench.figures(results({"vdd_first_1ms": peak}), VDDIO, TRIPS)
    assert result["pad_off_both_orders"] == flag


@pytest.mark.parametrize("first, second", [("iovdd_first_10us", "vdd_lost_1ms"),
                                           ("vdd_lost_1ms", "iovdd_first_10us")])
def test_the_worst_current_in_both_orders(first, second):
    result = bench.figures(results({first: 0.7e-6, second: 0.4e-6}), VDDIO, TRIPS)
    assert result["pad_current_ua"] == pytest.approx(0.7)
    assert result["worst_run"] == [item.name for item in bench.runs()].index(first)


@pytest.mark.parametrize("slow, fast", [("on1_10us", "on0_1ms"), ("on0_1ms", "on1_10us")])
def test_the_slowest_off_time_in_both_orders(slow, fast):
    result = bench.figures(results(delays={slow: 90e-9, fast: 30e-9}), VDDIO, TRIPS)
    assert result["off_ns"] == pytest.approx(90, abs=0.5)


def test_a_gate_left_on_fails():
    with pytest.raises(BenchError, match="not off"):
        bench.figures(results(gate_off=False), VDDIO, TRIPS)


def test_a_vdd_that_never_falls_through_the_trip_point_fails():
    with pytest.raises(BenchError, match="no fall"):
        bench.figures(results(), VDDIO, (TRIP_RISE, -0.1))


def test_a_missing_run_fails():
    runs = results()
    del runs["iovdd_first_1ms"]
    with pytest.raises(BenchError, match="iovdd_first_1ms"):
        bench.figures(runs, VDDIO, TRIPS)


def test_a_missing_waveform_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        waves.read(tmp_path / "vdd_lost_1ms.txt", bench.WAVES)


def test_a_netlist_without_a_chain_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dr_poc a b\nR1 a b 1k\n.ends\n")
    with pytest.raises(BenchError, match="dr_enable_latch"):
        bench.read_chain(netlist)
