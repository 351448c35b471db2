# ----------------------------------------------------------------------------
# test_filter.py : loop filter figures of the model bench
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from albiq import blocks
from bench import model


def points(loads):
    return [{"vctrl_v": 0.5 + 0.1 * k, "c2_f": load} for k, load in enumerate(loads)]


def test_least_ratio_takes_the_largest_load_in_either_order():
    loads = [1.4e-12, 2.5e-12, 1.9e-12]
    assert model.least_c1_over_c2(75e-12, points(loads)) == pytest.approx(30.0)
    assert model.least_c1_over_c2(75e-12, points(loads[::-1])) == pytest.approx(30.0)
    assert model.least_c1_over_c2(40e-12, points([2e-12])) == pytest.approx(20.0)


def test_least_ratio_refuses_missing_or_garbled_loads():
    for bad in ([], [2e-12, np.nan], [2e-12, 0.0], [-1e-12]):
        with pytest.raises(blocks.BlockError):
            model.least_c1_over_c2(75e-12, points(bad))
    with pytest.raises(blocks.BlockError):
        model.least_c1_over_c2(float("nan"), points([2e-12]))
