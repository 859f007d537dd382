import math

import pytest

from samsize.measure import MeasureError, worst


@pytest.mark.parametrize("values, corner", [
    ({"tt": 410.0, "ss_hot": 554.0}, "ss_hot"),
    ({"ss_hot": 554.0, "tt": 410.0}, "ss_hot"),
])
def test_greatest_is_worst_for_a_delay(values, corner):
    assert worst("access_ps", values, "max") == (554.0, corner)


@pytest.mark.parametrize("values, corner", [
    ({"tt": 120.5, "fs_hot": 82.8}, "fs_hot"),
    ({"fs_hot": 82.8, "tt": 120.5}, "fs_hot"),
])
def test_least_is_worst_for_a_margin(values, corner):
    assert worst("bl_diff_mv", values, "min") == (82.8, corner)


def test_tie_goes_to_the_first_corner():
    assert worst("write_ps", {"sf_cold": 200.0, "tt": 200.0}, "max") == (200.0, "sf_cold")
    assert worst("write_ps", {"tt": 200.0, "sf_cold": 200.0}, "min") == (200.0, "tt")


def test_single_corner():
    assert worst("sense_delay_ps", {"ff_cold": 261.0}, "max") == (261.0, "ff_cold")


@pytest.mark.parametrize("value", [None, "412", float("nan"), math.inf, True])
def test_missing_or_garbled_value_names_its_corner(value):
    with pytest.raises(MeasureError, match="at ss_hot"):
        worst("access_ps", {"tt": 412.0, "ss_hot": value}, "max")


def test_no_corners_fails():
    with pytest.raises(MeasureError, match="no corners"):
        worst("access_ps", {}, "max")


def test_unknown_sense_fails():
    with pytest.raises(MeasureError, match="sense"):
        worst("access_ps", {"tt": 412.0}, "greatest")


@pytest.mark.parametrize("value", [0.0, -1.0, 3000.0])
def test_delay_outside_the_cycle_fails(value):
    with pytest.raises(MeasureError, match="access_ps at fs_hot"):
        worst("access_ps", {"tt": 412.0, "fs_hot": value}, "max", valid=(0, 3000))


def test_delay_just_inside_the_cycle_passes():
    assert worst("access_ps", {"tt": 0.001, "fs_hot": 2999.9}, "max", valid=(0, 3000)) == (2999.9, "fs_hot")


def test_wrong_sign_differential_fails():
    with pytest.raises(MeasureError, match="bl_diff_mv at sf_cold"):
        worst("bl_diff_mv", {"tt": 120.5, "sf_cold": -3.0}, "min", valid=(0, None))


def test_zero_sigma_fails():
    with pytest.raises(MeasureError, match="offset_sigma_mv at tt"):
        worst("offset_sigma_mv", {"tt": 0.0}, "max", valid=(0, None))
