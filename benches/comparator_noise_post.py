#!/usr/bin/env python3
"""Input-referred comparator noise from the densities and terms that comparator_noise.sp writes."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sundial.noise import integrate_density  # noqa: E402

TERMS = ("t_int", "t_regen", "gain_int", "noise_reset_mv")


def read_density(path):
    rows = path.read_text().split("\n")
    if not rows or rows[0].split() != ["frequency", "inoise_spectrum"]:
        raise ValueError(f"{path}: no frequency and inoise_spectrum header")
    frequency, density = [], []
    for row in rows[1:]:
        if not row.strip():
            continue
        fields = row.split()
        if len(fields) != 2:
            raise ValueError(f"{path}: row with {len(fields)} fields: {row!r}")
        frequency.append(float(fields[0]))
        density.append(float(fields[1]))
    return frequency, density


def read_terms(path):
    terms = {}
    for row in path.read_text().split("\n"):
        if not row.strip():
            continue
        fields = row.split()
        if len(fields) != 2:
            raise ValueError(f"{path}: row with {len(fields)} fields: {row!r}")
        terms[fields[0]] = float(fields[1])
    missing = [name for name in TERMS if name not in terms]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    bad = [name for name in TERMS if not math.isfinite(terms[name]) or terms[name] <= 0]
    if bad:
        raise ValueError(f"{path}: {', '.join(bad)} must be positive and finite")
    return terms


def noise_figures(folder):
    terms = read_terms(folder / "noise_terms.txt")
    pair = integrate_density(*read_density(folder / "pair_density.txt"), 1 / (2 * terms["t_int"]))
    latch = integrate_density(*read_density(folder / "latch_density.txt"), 1 / (2 * terms["t_regen"]))
    pair_mv = pair * 1e3
    latch_mv = latch / terms["gain_int"] * 1e3
    total_mv = math.sqrt(pair_mv ** 2 + latch_mv ** 2 + terms["noise_reset_mv"] ** 2)
    return {"noise_pair_mv": pair_mv, "noise_latch_mv": latch_mv, "noise_mv": total_mv}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = noise_figures(folder)
    except (OSError, ValueError) as error:
        sys.exit(f"comparator_noise_post: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
