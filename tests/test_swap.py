# ----------------------------------------------------------------------------
# test_swap.py : known-answer tests of the swap bench measures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from albiq.measure import MeasureError
from bench.behavioural import swap
from bench.behavioural.swap import SwapError

PERIOD = swap.REFERENCE_PERIOD


def clock(edges, stop, level=1.0, step=1e-12):
    """Square wave with 100 ps linear edges rising at edges, high 4.9 ns."""
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for rise in edges:
        up = np.clip((time - rise + 50e-12) / 100e-12, 0.0, 1.0)
        down = np.clip((time - rise - 4.95e-9) / 100e-12, 0.0, 1.0)
        value += up - down
    return time, level * value


# ---------------------------------------------------------------- placement
def test_reference_delay_known_answer():
    assert swap.reference_delay(448e-12, 1e-12, 100e-12) == pytest.approx(397e-12)
    assert swap.reference_delay(20.4e-9, 80e-12, 100e-12) == pytest.approx(270e-12)


def test_reference_delay_refuses_early_target_and_garbage():
    with pytest.raises(SwapError):
        swap.reference_delay(100e-12, 50e-12, 100e-12)
    with pytest.raises(SwapError):
        swap.reference_delay(np.nan, 50e-12)
    with pytest.raises(SwapError):
        swap.reference_delay(20e-9, -1e-12)


def test_off_grid_is_half_a_step_off():
    step = 0.9973e-12
    stop = swap.off_grid(401.3e-9, step)
    assert stop / step - np.floor(stop / step) == pytest.approx(0.5, abs=1e-6)
    assert abs(stop - 401.3e-9) < step


def test_first_edge_after():
    assert swap.first_edge_after([1.0, 2.0, 3.0], 1.5) == 2.0
    with pytest.raises(SwapError):
        swap.first_edge_after([1.0, 2.0], 2.5)


# ---------------------------------------------------------------- pairing
def test_paired_errors_known_answer():
    reference = 1e-9 + np.arange(15) * PERIOD
    offsets = np.linspace(100e-12, -5e-12, 15)
    feedback = reference + offsets
    kept, errors = swap.paired_errors(reference, feedback, 0.5e-9)
    assert errors == pytest.approx(offsets, abs=1e-18)
    assert kept == pytest.approx(feedback)


def test_paired_errors_ignores_edges_before_start():
    reference = 1e-9 + np.arange(15) * PERIOD
    feedback = np.concatenate([[0.2e-9, 0.6e-9], reference[3:] + 20e-12])
    _, errors = swap.paired_errors(reference, feedback, reference[3] - PERIOD / 4)
    assert errors.size == 12
    assert errors == pytest.approx(np.full(12, 20e-12), abs=1e-18)


def test_paired_errors_raises_on_missing_or_extra_edge():
    reference = 1e-9 + np.arange(15) * PERIOD
    feedback = reference + 30e-12
    with pytest.raises(SwapError):
        swap.paired_errors(reference, np.delete(feedback, 7), 0.0)
    with pytest.raises(SwapError):
        swap.paired_errors(reference, np.sort(np.append(feedback, reference[7] + 2e-9)), 0.0)


def test_paired_errors_raises_on_garbled_input():
    reference = 1e-9 + np.arange(15) * PERIOD
    feedback = reference + 30e-12
    with pytest.raises(SwapError):
        swap.paired_errors(reference[:8], feedback[:8], 0.0)
    with pytest.raises(SwapError):
        swap.paired_errors(reference, np.where(np.arange(15) == 4, np.nan, feedback), 0.0)


# ---------------------------------------------------------------- figures
def test_figures_known_answer():
    reference = 1e-9 + np.arange(14) * PERIOD
    offsets = np.array([100, 60, 30, 10, 0, -4, -2, 3, 1, -1, 2, 0, -3, 1]) * 1e-12
    stop = reference[-1] + 6e-9
    time, ref_wave = clock(reference, stop)
    _, fb_wave = clock(reference + offsets, stop)
    vctrl = np.linspace(0.8, 0.9, time.size)
    result = swap.figures(time, ref_wave, fb_wave, vctrl, 0.5e-9, 0.5)
    assert result["start_error_ps"] == pytest.approx(100.0, abs=0.01)
    assert result["wander_ps"] == pytest.approx(7.0, abs=0.01)
    span = (reference[-1] + offsets[-1]) - (reference[-11] + offsets[-11])
    assert result["freq_error_ppm"] == pytest.approx((10 / span / 100e6 - 1) * 1e6, abs=0.01)
    middle = 0.5 * (reference[-2] + reference[-1])
    assert result["vctrl_final_v"] == pytest.approx(np.interp(middle, time, vctrl), abs=1e-6)


def test_figures_wander_same_for_either_order():
    reference = 1e-9 + np.arange(14) * PERIOD
    early_high = np.array([100, 50, 20, 10, 8, -4, 0, 0, 0, 0, 0, 0, 0, 0]) * 1e-12
    early_low = np.array([100, 50, 20, 10, -4, 8, 0, 0, 0, 0, 0, 0, 0, 0]) * 1e-12
    stop = reference[-1] + 6e-9
    time, ref_wave = clock(reference, stop)
    vctrl = np.full(time.size, 0.85)
    wanders = []
    for offsets in (early_high, early_low):
        _, fb_wave = clock(reference + offsets, stop)
        wanders.append(swap.figures(time, ref_wave, fb_wave, vctrl, 0.5e-9, 0.5)["wander_ps"])
    assert wanders == pytest.approx([12.0, 12.0], abs=0.01)


def test_figures_raise_on_garbled_waveform():
    reference = 1e-9 + np.arange(14) * PERIOD
    stop = reference[-1] + 6e-9
    time, ref_wave = clock(reference, stop)
    _, fb_wave = clock(reference + 20e-12, stop)
    vctrl = np.full(time.size, 0.85)
    broken = fb_wave.copy()
    broken[1000] = np.nan
    with pytest.raises(MeasureError):
        swap.figures(time, ref_wave, broken, vctrl, 0.5e-9, 0.5)
    with pytest.raises(MeasureError):
        swap.figures(time[::-1], ref_wave, fb_wave, vctrl, 0.5e-9, 0.5)
    with pytest.raises(SwapError):
        swap.figures(time, ref_wave, np.zeros_like(fb_wave), vctrl, 0.5e-9, 0.5)


# ---------------------------------------------------------------- start vctrl
def test_corrected_vctrl_known_answer():
    time = np.arange(0.0, 40e-9, 1e-12)
    period = 9.96e-9
    edges = 0.5e-9 + np.arange(4) * period
    _, fb_wave = clock(edges, 40e-9)
    probe = {"time": time, "v(fb)": fb_wave}
    expected = 0.85 + (100e6 - 1.0 / period) * 20 / 80e6
    assert swap.corrected_vctrl(probe, 0.85, 80e6, 0.5) == pytest.approx(expected, abs=1e-4)


def test_corrected_vctrl_refuses_bad_gain_and_few_edges():
    time = np.arange(0.0, 40e-9, 1e-12)
    _, fb_wave = clock([0.5e-9, 10.5e-9], 40e-9)
    probe = {"time": time, "v(fb)": fb_wave}
    with pytest.raises(SwapError):
        swap.corrected_vctrl(probe, 0.85, 80e6, 0.5)
    with pytest.raises(SwapError):
        swap.corrected_vctrl(probe, 0.85, -80e6, 0.5)


# ---------------------------------------------------------------- deck
def test_body_places_blocks_by_stage():
    a = swap.body("a", 1.8, 300e-12, 1.0, 401e-9)
    b = swap.body("b", 1.8, 300e-12, 10e-9, 401e-9)
    c = swap.body("c", 1.8, 300e-12, 10e-9, 401e-9, vlock=0.8, code=5)
    assert "bpfd" in a and " refbuf" not in a and "complement" in a
    assert " pfd" in b and "refbuf" in b and "bvco" in b and "bpfd" not in b
    assert "vcobuf" in c and "bvco" not in c and "Xdiv4    clk i q  bdiv4" in c
    assert "Vb0 b0 0 1.8" in c and "Vb1 b1 0 0" in c and "Vb2 b2 0 1.8" in c
    for text in (a, b, c):
        assert " cp" in text and "Xlf" in text and "Xbias" in text


def test_main_refuses_unknown_stage():
    with pytest.raises(SystemExit):
        swap.main([])
    with pytest.raises(SystemExit):
        swap.main(["d"])
