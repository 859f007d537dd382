import math
import re
from pathlib import Path

import numpy as np
import pytest

from samsize import sim
from samsize.model import swing
from samsize.model.swing import CellCurrent, SwingError, Trace, Wordline
from samsize.sizes import SizesError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SLICE = CASES / "slice_sizes.toml"

# 1000 uA into 100 fF reaches 1.2 V in 120 ps; the knee of 2 uV leaves the ramp linear to the top
STEEP = Wordline(1000.0, 1e-3, 100.0)


def flat(full_ua=50.0, loss=0.0):
    return CellCurrent((0.0, 1.2), (1.0, 1.0), full_ua, loss)


def proportional(full_ua=100.0):
    return CellCurrent((0.0, 1.2), (0.0, 1.0), full_ua)


# integrals known by hand

def test_linear_ramp_into_known_capacitance():
    # 100 uA * t / 120 ps into 30 fF: 3.375 fC at 90 ps, 6 fC at 120 ps
    trace = swing.trace(STEEP, proportional(), 10.0, 20.0, 1.0)
    assert trace.at(30.0) == pytest.approx(112.5, rel=2e-3)
    assert trace.at(60.0) == pytest.approx(200.0, rel=2e-3)


def test_mux_lag_behind_constant_current():
    current_a, bitline, dataline, mux_ohm = 50e-6, 10e-15, 20e-15, 3000.0
    tau = mux_ohm * bitline * dataline / (bitline + dataline)
    elapsed = 100e-12
    across = current_a * mux_ohm * dataline / (bitline + dataline) * (1 - math.exp(-elapsed / tau))
    dataline_drop = (current_a * elapsed - bitline * across) / (bitline + dataline)
    trace = swing.trace(STEEP, flat(), 10.0, 20.0, mux_ohm)
    assert trace.at(40.0) == pytest.approx(dataline_drop * 1e3, rel=2e-3)
    assert np.interp(40.0, trace.time_ps, trace.bitline_mv) == pytest.approx((dataline_drop + across) * 1e3, rel=2e-3)


def test_bitline_loss_slows_the_drop():
    # 50 uA * (1 - 0.5 x) into 30 fF: x = 2 (1 - exp(-0.5 * 50 uA * 100 ps / 30 fF))
    trace = swing.trace(STEEP, flat(loss=0.5), 10.0, 20.0, 1.0)
    assert trace.at(40.0) == pytest.approx(2e3 * (1 - math.exp(-0.5 * 50e-6 * 100e-12 / 30e-15)), rel=2e-3)


def test_wordline_ramp_and_tail():
    # knee 1.0 V, so linear to 0.2 V in 40 ps, then tau = 100 ps
    wordline = Wordline(500.0, 1000.0, 100.0)
    assert wordline.knee_v == pytest.approx(1.0)
    assert wordline.volts(20.0) == pytest.approx(0.1)
    assert wordline.volts(40.0) == pytest.approx(0.2)
    assert wordline.volts(40.0 + 100 * math.log(3)) == pytest.approx(0.7)
    assert wordline.time_ps(0.7) == pytest.approx(40.0 + 100 * math.log(3))
    headroom = 0.12
    assert wordline.rise_ps() == pytest.approx(40.0 + 100 * math.log((2 - headroom) / headroom) - 24.0)


def test_wordline_slope_is_continuous_at_the_knee():
    wordline = Wordline(500.0, 1000.0, 100.0)
    before = (wordline.volts(40.0) - wordline.volts(39.99)) / 0.01
    after = (wordline.volts(40.01) - wordline.volts(40.0)) / 0.01
    assert after == pytest.approx(before, rel=1e-3)


def test_weak_driver_starts_in_triode():
    wordline = Wordline(100.0, 10000.0, 100.0)
    assert wordline.knee_v > wordline.vdd and wordline.entry_ps == 0
    assert wordline.volts(0.0) == pytest.approx(0.0, abs=1e-12)
    assert wordline.volts(wordline.time_ps(0.6)) == pytest.approx(0.6)


def test_wordline_levels_at_the_limits():
    wordline = Wordline(500.0, 1000.0, 100.0)
    assert wordline.time_ps(0.0) == 0.0
    assert wordline.time_ps(1.2 - 1e-9) > wordline.time_ps(1.19)
    for level in (1.2, -1e-9, float("nan")):
        with pytest.raises(SwingError, match="outside 0 to 1.2 V"):
            wordline.time_ps(level)


def test_wordline_load_and_driver_per_width():
    assert swing.wordline_capacitance_ff(0.5) == pytest.approx(2 * 64 * 0.5 + 30)
    wordline = Wordline.from_driver(167.5, 2000.0, 90.0)
    assert wordline.drive_ua == pytest.approx(670.0) and wordline.on_ohm == pytest.approx(500.0)
    for columns in (0, 64.0, True):
        with pytest.raises(SwingError, match="columns"):
            swing.wordline_capacitance_ff(0.5, columns=columns)


# crossings

def test_target_never_reached_raises():
    with pytest.raises(SwingError, match="never 65"):
        swing.time_to_differential_ps(65.0, STEEP, flat(1.0), 10.0, 20.0, 1000.0, span_ps=100.0)


def test_target_at_the_last_point_and_just_past_it():
    trace = Trace(np.array([0.0, 1.0, 2.0, 3.0]), np.array([0.0, 10.0, 20.0, 30.0]), np.zeros(4))
    assert trace.time_to(30.0) == pytest.approx(3.0)
    with pytest.raises(SwingError, match="never 30.001"):
        trace.time_to(30.001)


@pytest.mark.parametrize("differential, expected", [([0.0, 70.0, 50.0, 80.0], 65 / 70),
                                                    ([0.0, 50.0, 80.0, 60.0], 1.5)])
def test_first_crossing_is_taken(differential, expected):
    trace = Trace(np.array([0.0, 1.0, 2.0, 3.0]), np.array(differential), np.zeros(4))
    assert trace.time_to(65.0) == pytest.approx(expected)


def test_trace_starting_above_the_target_raises():
    trace = Trace(np.array([0.0, 1.0]), np.array([70.0, 80.0]), np.zeros(2))
    with pytest.raises(SwingError, match="already 70.00 mV"):
        trace.time_to(65.0)


def test_time_outside_the_trace_raises():
    trace = swing.trace(STEEP, flat(), 10.0, 20.0, 1000.0, span_ps=100.0)
    assert trace.at(100.0) > 0
    for time in (100.01, -70.0, float("nan")):
        with pytest.raises(SwingError, match="outside the trace"):
            trace.at(time)


def test_bitline_past_half_the_supply_raises():
    trace = swing.trace(STEEP, flat(100.0), 5.0, 5.0, 1.0, span_ps=100.0)
    assert trace.bitline_mv[-1] > 600
    limit = float(np.interp(600.0, trace.bitline_mv, trace.time_ps))
    assert trace.at(limit - 0.5) > 0
    with pytest.raises(SwingError, match="past the model's 600 mV"):
        trace.at(limit + 0.5)


# garbled input

@pytest.mark.parametrize("bitline, dataline, mux_ohm", [(-10.0, 20.0, 1000.0), (10.0, -20.0, 1000.0),
                                                        (10.0, 0.0, 1000.0), (10.0, 20.0, 0.0),
                                                        (float("nan"), 20.0, 1000.0), (10.0, 20.0, float("inf")),
                                                        (True, 20.0, 1000.0), ("10", 20.0, 1000.0)])
def test_bad_network_raises(bitline, dataline, mux_ohm):
    with pytest.raises(SwingError, match="must be a positive finite number"):
        swing.trace(STEEP, flat(), bitline, dataline, mux_ohm)


@pytest.mark.parametrize("arguments, message", [
    (((0.0, 1.2), (0.0, 1.0), float("nan")), "full read current"),
    (((0.0, 1.2), (0.0, 1.0), -50.0), "full read current"),
    (((0.0, 1.2), (0.0, float("nan")), 50.0), "not finite"),
    (((0.0, float("nan")), (0.0, 1.0), 50.0), "not finite"),
    (((0.0, 1.2, 0.6), (0.0, 1.0, 0.5), 50.0), "rise strictly"),
    (((0.0, 1.2), (0.0, 1.0, 1.0), 50.0), "one fraction per wordline voltage"),
    (((1.2,), (1.0,), 50.0), "two points or more"),
    (((0.0, 1.2), (0.0, 1.51), 50.0), "outside -0.01 to 1.5"),
    (((0.0, 1.2), (-0.011, 1.0), 50.0), "outside -0.01 to 1.5"),
])
def test_bad_current_curve_raises(arguments, message):
    with pytest.raises(SwingError, match=message):
        CellCurrent(*arguments)


def test_current_curve_limits_hold():
    assert CellCurrent((0.0, 1.2), (-0.01, 1.5), 50.0).ua(1.2) == pytest.approx(75.0)
    assert CellCurrent((0.0, 1.2), (0.0, 1.0), 50.0, 0.99).ua(1.2, 0.5) == pytest.approx(50.0 * (1 - 0.495))
    for loss in (1.0, -0.01, float("nan"), True):
        with pytest.raises(SwingError, match="bitline_loss_per_v"):
            CellCurrent((0.0, 1.2), (0.0, 1.0), 50.0, loss)


def test_measured_curve_with_nan_raises():
    with pytest.raises(SwingError, match="not finite"):
        CellCurrent.from_amps([0.0, 0.6, 1.2], [0.0, float("nan"), 80e-6])
    with pytest.raises(SwingError, match="must be positive"):
        CellCurrent.from_amps([0.0, 0.6, 1.2], [0.0, 40e-6, 0.0])


@pytest.mark.parametrize("steps", [9, 10.0, True, None])
def test_bad_step_count_raises(steps):
    with pytest.raises(SwingError, match="steps"):
        swing.trace(STEEP, flat(), 10.0, 20.0, 1000.0, steps=steps)


def test_least_step_count_runs():
    assert swing.trace(STEEP, flat(), 10.0, 20.0, 1000.0, steps=10).at(0.0) > 0


def test_bad_wordline_raises():
    for arguments in ((-500.0, 1000.0, 100.0), (500.0, float("nan"), 100.0), (500.0, 1000.0, 0.0)):
        with pytest.raises(SwingError, match="must be a positive finite number"):
            Wordline(*arguments)
    with pytest.raises(SwingError, match="needs a Wordline and a CellCurrent"):
        swing.trace(None, flat(), 10.0, 20.0, 1000.0)


# files written by the swing bench

def test_bench_curves_read():
    current = swing.current_from_file(CASES / "swing_current_tt.txt", 0.17)
    assert current.full_ua == pytest.approx(82.61, abs=0.01)
    assert current.ua(0.6) == pytest.approx(5.904, abs=0.001)
    wordline = swing.wordline_from_file(CASES / "swing_driver_tt.txt", 92.0, 1.2)
    assert wordline.drive_ua == pytest.approx(670.2, abs=0.1)
    assert 400 < wordline.on_ohm < 600


def test_garbled_bench_file_raises():
    with pytest.raises(SwingError, match=r"swing_current_garbled.txt:8: not a row of numbers"):
        swing.current_from_file(CASES / "swing_current_garbled.txt")


def test_driver_sweep_short_of_vdd_raises():
    with pytest.raises(SwingError, match="not from 0 to 1.2 V"):
        swing.wordline_from_file(CASES / "swing_driver_short.txt", 92.0, 1.2)


def test_missing_bench_file_raises(tmp_path):
    with pytest.raises(SwingError, match="no such data file"):
        swing.current_from_file(tmp_path / "absent.txt")


def test_row_count_limit(tmp_path):
    rows = [f"{0.1 * index:.2f} {1e-6 * (index + 1):.3e}" for index in range(10)]
    path = tmp_path / "curve.txt"
    path.write_text("v-sweep iread\n" + "\n".join(rows) + "\n")
    assert swing.current_from_file(path).full_ua == pytest.approx(10.0)
    path.write_text("v-sweep iread\n" + "\n".join(rows[:9]) + "\n")
    with pytest.raises(SwingError, match="9 data rows"):
        swing.current_from_file(path)


# bench

def test_bench_holds_the_model_constants(tmp_path):
    text = swing.render_bench(SLICE, tmp_path).text()
    assert len(re.findall(r"(?m)^xcell\d bl blb \S+ q\d qb\d vdd 0 bitcell$", text)) == 8
    assert len(re.findall(r"(?m)^xcell\d bl blb wl ", text)) == 1
    assert re.search(rf"(?m)^\.param driver_pmos_w={swing.DRIVER_PMOS_W_UM}$", text)
    assert re.search(rf"(?m)^\.param wordline_wire={swing.WORDLINE_WIRE_FF:g}$", text)
    assert len(re.findall(rf"(?m)^xrow_\w+ .* m={swing.COLUMNS - 1}$", text)) == 2


def test_bench_without_mux_sizes_raises(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text((ROOT / "design" / "sizes.toml").read_text().split("[column_mux]")[0])
    with pytest.raises(SizesError, match=f"^{re.escape(f'{path}: no section [column_mux]')}$"):
        swing.render_bench(path, tmp_path / "build")
    assert not (tmp_path / "build").exists()


def test_model_against_bench_at_tt_and_ss_hot(tmp_path):
    table = swing.compare(["tt", "ss_hot"], SLICE, tmp_path)
    for corner, row in table.items():
        for name, (model, bench) in row.items():
            assert model == pytest.approx(bench, rel=0.2), f"{name} at {corner}"


def test_bench_raises_when_65_mv_is_never_reached(tmp_path):
    deck = swing.render_bench(SLICE, tmp_path)
    with pytest.raises(sim.SimError, match="candidate 0 .*t_65"):
        sim.batch(deck, tmp_path / "tt", "tt", [{"dataline_budget": 5000}], swing.FIGURES)
