"""Gaussian fit of a comparator's decision probability against its input offset."""

import math
from pathlib import Path

import numpy as np


def normal_cdf(x):
    return 0.5 * (1 + np.vectorize(math.erf)(np.asarray(x, dtype=float) / math.sqrt(2)))


def normal_pdf(x):
    x = np.asarray(x, dtype=float)
    return np.exp(-x * x / 2) / math.sqrt(2 * math.pi)


def read_counts(path):
    """Rows of offset (V), decisions high, decisions in all, from a file the S-curve deck writes."""
    rows = Path(path).read_text().split("\n")
    if not rows or rows[0].split() != ["offset", "high", "total"]:
        raise ValueError(f"{path}: no offset, high and total header")
    offsets, highs, totals = [], [], []
    for row in rows[1:]:
        if not row.strip():
            continue
        fields = row.split()
        if len(fields) != 3:
            raise ValueError(f"{path}: row with {len(fields)} fields: {row!r}")
        offset, high, total = float(fields[0]), float(fields[1]), float(fields[2])
        if not (math.isfinite(offset) and total > 0 and 0 <= high <= total
                and high == int(high) and total == int(total)):
            raise ValueError(f"{path}: counts out of range: {row!r}")
        offsets.append(offset)
        highs.append(int(high))
        totals.append(int(total))
    if len(offsets) < 3:
        raise ValueError(f"{path}: {len(offsets)} offsets, at least three are needed")
    return np.array(offsets), np.array(highs), np.array(totals)


def fit_scurve(offsets, highs, totals, iterations=100):
    """Maximum-likelihood centre, sigma and sigma's standard error of P(high) = Phi((offset - centre) / sigma).

    The fit is a probit regression by iteratively reweighted least squares. It fails when
    the counts do not bracket the transition, because sigma is then not defined.
    """
    offsets = np.asarray(offsets, dtype=float)
    highs = np.asarray(highs, dtype=float)
    totals = np.asarray(totals, dtype=float)
    share = highs / totals
    if not (np.any(share < 0.5) and np.any(share > 0.5)):
        raise ValueError("the decisions do not cross one half, so the transition is not bracketed")
    if np.all((share == 0) | (share == 1)):
        raise ValueError("every offset gave one decision only, so sigma is not resolved")

    # Work in units of the offset span, so that the weights stay well scaled.
    scale = np.ptp(offsets)
    x = (offsets - offsets.mean()) / scale
    design = np.column_stack([np.ones_like(x), x])
    coefficients = np.array([0.0, 1.0])
    for _ in range(iterations):
        eta = design @ coefficients
        probability = np.clip(normal_cdf(eta), 1e-12, 1 - 1e-12)
        density = np.maximum(normal_pdf(eta), 1e-300)
        weight = totals * density ** 2 / (probability * (1 - probability))
        working = eta + (share - probability) / density
        step = np.linalg.solve(design.T @ (weight[:, None] * design), design.T @ (weight * working))
        converged = np.max(np.abs(step - coefficients)) < 1e-10
        coefficients = step
        if converged:
            break
    else:
        raise ValueError("the probit fit did not converge")
    intercept, slope = coefficients
    if not slope > 0:
        raise ValueError("the decisions do not rise with the offset")
    sigma = scale / slope
    centre = offsets.mean() - intercept * scale / slope

    eta = design @ coefficients
    probability = np.clip(normal_cdf(eta), 1e-12, 1 - 1e-12)
    weight = totals * normal_pdf(eta) ** 2 / (probability * (1 - probability))
    covariance = np.linalg.inv(design.T @ (weight[:, None] * design))
    sigma_error = scale * math.sqrt(covariance[1, 1]) / slope ** 2
    return float(centre), float(sigma), float(sigma_error)
