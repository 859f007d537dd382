import math

import pytest

from samsize.model import start
from samsize.model.devices import DEVICES, TIMING
from samsize.model.start import StartError


def device_named(section, name):
    return next(item for item in DEVICES if (item.section, item.name) == (section, name))

BITCELL = {"pull_down_w": 0.6, "pull_down_l": 0.13, "pass_gate_w": 0.3, "pass_gate_l": 0.13,
           "pull_up_w": 0.15, "pull_up_l": 0.13}
FIGURES = {"pair_nmos_mv_um": (5.5, 0.0, 0.4), "pair_pmos_mv_um": (3.1, 0.0, 0.4), "drive_nmos_ua_um": 400.0, "drive_pmos_ua_um": 150.0,
           "ron_nmos_ohm_um": 2000.0, "ron_pmos_ohm_um": 4000.0, "bitline_ff": 10.0, "dataline_ff": 20.0}


def test_pair_area_by_hand():
    # with no width or length term every length gives (5.5 mV um / sigma)^2, and the shortest is taken
    device = device_named("sense_amp", "input")
    width, length = start.pair_size_um((5.5, 0.0, 0.0), 6.0, device)
    assert length == pytest.approx(0.13) and width * length == pytest.approx((5.5 / 6.0) ** 2, rel=1e-6)


def test_pair_length_term_by_hand():
    # a length term of 0.4 mV um leaves sqrt(6^2 - (0.4 / L)^2) to the area term; the least area is then at the
    # longest length, 0.5 um, where it is 5.5^2 / (36 - 0.64)
    device = device_named("sense_amp", "input")
    width, length = start.pair_size_um((5.5, 0.0, 0.4), 6.0, device)
    assert length == pytest.approx(0.5) and width * length == pytest.approx(5.5 ** 2 / (36 - 0.64), rel=1e-6)
    assert start.pair_sigma_mv((5.5, 0.0, 0.4), width, length) == pytest.approx(6.0, rel=1e-6)


def test_pair_out_of_reach_is_held_at_its_bound():
    device = device_named("sense_amp", "latch_pmos")
    width, length = start.pair_size_um((3.1, 0.0, 1.0), 1.5, device)
    placed = start.place(device, width, length)
    assert placed[0].limited == "greatest" and placed[0].value_um == device.width_um[1]


def test_garbled_pair_coefficient_fails():
    device = device_named("sense_amp", "input")
    with pytest.raises(StartError, match="pair coefficient length"):
        start.pair_size_um((5.5, 0.0, math.nan), 6.0, device)
    with pytest.raises(StartError, match="area coefficient"):
        start.pair_size_um((0.0, 0.0, 0.4), 6.0, device)


def test_precharge_by_hand():
    # 20 fF x 1.2 V = 24 fC in 250 ps at 75 uA per um
    assert start.precharge_width_um(20, 150) == pytest.approx(24 / (0.075 * 250), rel=1e-9)


def test_mux_by_hand():
    # 40 ps on 20 fF is 2000 ohm
    assert start.mux_width_um(3000, 20) == pytest.approx(1.5)


def test_write_driver_by_hand():
    # 30 fF x 0.6 V in 200 ps is 90 uA, doubled for the stack, at 200 uA per um
    assert start.write_width_um(10, 20, 400) == pytest.approx(2 * 90 / 200)


@pytest.mark.parametrize("device", DEVICES, ids=lambda device: f"{device.section}.{device.name}")
def test_bounds_hold_just_past_each_end(device):
    step = start.grid_um(device)
    least, greatest = device.width_um
    low, high = device.length_um
    inside = start.place(device, greatest, high)
    assert inside[0].value_um == pytest.approx(greatest) and inside[0].limited is None
    past = start.place(device, greatest + step / 2, high + 0.005)
    assert past[0].value_um == pytest.approx(greatest) and past[0].limited == "greatest"
    assert past[1].value_um == pytest.approx(high) and past[1].limited == "greatest"
    under = start.place(device, least - step / 2, low - 0.005)
    assert under[0].value_um == pytest.approx(least) and under[0].limited == "least"
    assert under[1].value_um == pytest.approx(low) and under[1].limited == "least"


def test_widths_snap_up_to_the_grid():
    device = DEVICES[0]
    assert start.place(device, 0.601, 0.13)[0].value_um == pytest.approx(0.61)
    assert start.place(device, 0.6, 0.13)[0].value_um == pytest.approx(0.6)
    pair = next(item for item in DEVICES if item.pieces == 2)
    assert start.place(pair, 6.43, 0.13)[0].value_um == pytest.approx(6.44)


@pytest.mark.parametrize("value", [0, -1.0, math.nan, math.inf, "6u", None])
def test_garbled_rule_output_fails(value):
    with pytest.raises(StartError, match="not a positive size"):
        start.place(DEVICES[0], value, 0.13)


def test_timing_just_past_its_bounds():
    least, greatest = TIMING["t_sae_ps"]
    assert start.t_sae_ps(greatest) == greatest
    with pytest.raises(StartError, match="past its greatest bound"):
        start.t_sae_ps(greatest + 0.5)
    assert start.t_sae_ps(least - 1) == least
    assert start.t_sae_ps(101) == 110
    assert start.cycle_ps(1751) == 2100


def test_every_device_gets_a_start_on_the_grid():
    sized, limited = start.start_point(FIGURES, BITCELL)
    for device in DEVICES:
        width_key, length_key = device.keys
        width = sized[device.section][width_key]
        assert device.width_um[0] <= width <= device.width_um[1]
        assert abs(width / start.grid_um(device) - round(width / start.grid_um(device))) < 1e-6
    assert sized["bitcell"] == BITCELL
    assert all(" held at its " in line for line in limited)


@pytest.mark.parametrize("name", sorted(FIGURES))
def test_missing_or_garbled_figure_fails(name):
    missing = {key: value for key, value in FIGURES.items() if key != name}
    with pytest.raises(StartError, match=f"{name} is missing"):
        start.rules(missing, BITCELL)
    garbled = (1.0, math.nan) if name.startswith("pair") else math.nan
    with pytest.raises(StartError, match=f"{name} = "):
        start.rules(dict(FIGURES, **{name: garbled}), BITCELL)
