import math

import pytest

from samsize import sim
from samsize.model import checks


def figures(access_0=400e-12, access_1=450e-12, sae_0=100e-12, sae_1=110e-12):
    return {"access_0": access_0, "access_1": access_1, "wl_to_sae_0": sae_0, "wl_to_sae_1": sae_1}


@pytest.mark.parametrize("found, expected", [
    (figures(), 340.0),
    (figures(access_0=500e-12, access_1=400e-12), 400.0),
    (figures(sae_0=50e-12, sae_1=300e-12), 350.0),
])
def test_decision_inside_the_read_is_the_slower_read(found, expected):
    assert checks.inside_read_ps(found) == pytest.approx(expected)


@pytest.mark.parametrize("found", [
    {"access_0": 400e-12, "wl_to_sae_0": 100e-12, "wl_to_sae_1": 100e-12},
    figures(access_1=None), figures(sae_0=math.nan), figures(access_1="4e-10"),
    figures(access_0=100e-12, sae_0=120e-12), figures(access_1=-1e-12), figures(sae_1=2e-6),
])
def test_missing_or_garbled_read_figures_fail(found):
    with pytest.raises(sim.SimError, match="no decision time"):
        checks.inside_read_ps(found)


@pytest.mark.parametrize("alone, met", [(109.9, True), (110.1, False), (90.1, True), (89.9, False)])
def test_decision_within_10_percent(alone, met):
    assert checks.decision_met(100.0, alone) is met


@pytest.mark.parametrize("inside, alone", [(0.0, 100.0), (100.0, None), (math.nan, 100.0), (100.0, -5.0)])
def test_garbled_decision_times_fail(inside, alone):
    with pytest.raises(sim.SimError, match="not both positive"):
        checks.decision_met(inside, alone)
