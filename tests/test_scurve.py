"""Tests of the S-curve fit on counts of known centre and sigma."""

import math

import numpy as np
import pytest

from sundial.scurve import fit_scurve, normal_cdf, read_counts


def test_exact_counts_give_the_centre_and_sigma():
    offsets = np.linspace(-1e-3, 1.4e-3, 9)
    totals = np.full(offsets.size, 10**6)
    highs = np.round(normal_cdf((offsets - 0.2e-3) / 0.4e-3) * totals)
    centre, sigma, error = fit_scurve(offsets, highs, totals)
    assert error < 1e-6
    assert centre == pytest.approx(0.2e-3, abs=2e-6)
    assert sigma == pytest.approx(0.4e-3, rel=2e-3)


def test_drawn_counts_fall_within_their_spread():
    # 400 draws at each of 9 offsets pin sigma to about 6%, so 20% is a safe bound.
    generator = np.random.default_rng(5)
    offsets = np.linspace(-0.8e-3, 0.8e-3, 9)
    totals = np.full(offsets.size, 400)
    highs = generator.binomial(totals, normal_cdf(offsets / 0.3e-3))
    centre, sigma, error = fit_scurve(offsets, highs, totals)
    assert abs(centre) < 0.06e-3
    assert sigma == pytest.approx(0.3e-3, rel=0.2)
    assert 0.02 < error / sigma < 0.15


def test_counts_that_miss_the_transition_fail():
    with pytest.raises(ValueError, match="bracketed"):
        fit_scurve([1e-3, 2e-3, 3e-3], [390, 398, 400], [400, 400, 400])
    with pytest.raises(ValueError, match="not resolved"):
        fit_scurve([-1e-3, 0, 1e-3], [0, 0, 400], [400, 400, 400])


def test_counts_file_round_trip(tmp_path):
    path = tmp_path / "counts.txt"
    path.write_text("offset high total\n-1e-3 3 200\n0 101 200\n1e-3 196 200\n")
    offsets, highs, totals = read_counts(path)
    assert list(highs) == [3, 101, 196]
    assert offsets[2] == pytest.approx(1e-3)
    assert math.isfinite(fit_scurve(offsets, highs, totals)[1])


@pytest.mark.parametrize("text", [
    "",
    "offset high\n0 1\n",
    "offset high total\n-1e-3 3 200\n0 101\n1e-3 196 200\n",
    "offset high total\n-1e-3 3 200\n0 250 200\n1e-3 196 200\n",
    "offset high total\n-1e-3 3 200\n0 nan 200\n1e-3 196 200\n",
    "offset high total\n0 101 200\n",
])
def test_garbled_counts_fail(tmp_path, text):
    path = tmp_path / "counts.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_counts(path)


def test_missing_counts_fail(tmp_path):
    with pytest.raises(OSError):
        read_counts(tmp_path / "absent.txt")
