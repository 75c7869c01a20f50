#!/usr/bin/env python3
"""S-curve check of the comparator noise estimate's pair term at tt_27C_1v80 and 0 V common mode."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from sundial.scurve import fit_scurve, read_counts  # noqa: E402
import comparator_noise_post  # noqa: E402

CELLS = ("comparator", "sr_latch", "clock_gate")
MODEL_FILES = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset norefvalue\n"
STEPS = (-2.0, -1.2, -0.6, 0.0, 0.6, 1.2, 2.0)
CYCLES = 300


def header():
    combined = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    lines = ["* tt_27C_1v80 with the kit's models, no mismatch"]
    lines += [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
              ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in MODEL_FILES:
        path = combined / name
        if not path.is_file():
            raise FileNotFoundError(f"model file {path} is missing")
        lines.append(f".include {path}")
    lines += [".temp 27", ".param vdd=1.8", ".param vref=1.5"]
    for cell in CELLS:
        path = ROOT / "build/xschem" / f"{cell}.spice"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing; run make netlists")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def run_deck(folder, deck, overrides, seed=1):
    """Run a bench deck under the header, with .param overrides placed after its own lines."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    body = deck.read_text().split("\n")
    title, body = body[0], [line for line in body[1:] if line.strip().lower() != ".end"]
    params = [f".param {name}={float(value):.9g}" for name, value in overrides.items()]
    text = "\n".join([title, header(), f".option seed={seed}", *body, *params, ".end", ""])
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    failed = [line for line in result.stdout.split("\n") if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or failed:
        raise RuntimeError(f"ngspice failed in {folder}, see run.log")


def count_decisions(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2:
        raise ValueError(f"{path}: expected time and v(q) columns")
    time, level = data[:, 0], data[:, 1]
    sample = np.round(time / 10e-9)
    on_grid = (np.abs(time - sample * 10e-9) < 1e-12) & (sample >= 1)
    if np.count_nonzero(on_grid) != CYCLES:
        raise ValueError(f"{path}: {np.count_nonzero(on_grid)} decisions read, {CYCLES} expected")
    return int(np.count_nonzero(level[on_grid] > 0.9)), CYCLES


def main():
    work = ROOT / "build/scurve"

    # pair density and integration time from the noise bench itself
    run_deck(work / "noise", ROOT / "benches/comparator_noise.sp", {"vcm": 0.0})
    figures = comparator_noise_post.noise_figures(work / "noise")
    terms = comparator_noise_post.read_terms(work / "noise/noise_terms.txt")
    pair = figures["noise_pair_mv"] * 1e-3
    t_int = terms["t_int"]

    # white noise of the same rms over 1/(2 t_int), held for t_int / 20
    density = pair / np.sqrt(1 / (2 * t_int))
    step = round(t_int / 20, 12)
    noise_rms = density / np.sqrt(2 * step)

    def one_point(index):
        offset = STEPS[index] * pair
        folder = work / f"offset_{index}"
        run_deck(folder, ROOT / "benches/comparator_scurve.sp",
                 {"vcm": 0.0, "offset": offset, "noise_rms": noise_rms, "noise_step": step}, seed=index + 1)
        return (offset, *count_decisions(folder / "decisions.txt"))

    with ThreadPoolExecutor(2) as pool:
        rows = list(pool.map(one_point, range(len(STEPS))))
    counts = work / "counts.txt"
    counts.write_text("offset high total\n" + "".join(f"{o:.6e} {h} {t}\n" for o, h, t in rows))
    centre, sigma, error = fit_scurve(*read_counts(counts))

    print(f"t_int_ns = {t_int * 1e9:.4g}")
    print(f"noise_density_nv = {density * 1e9:.4g}")
    print(f"noise_pair_mv = {pair * 1e3:.4g}")
    print(f"scurve_centre_mv = {centre * 1e3:.4g}")
    print(f"scurve_sigma_mv = {sigma * 1e3:.4g}")
    print(f"scurve_sigma_error_mv = {error * 1e3:.4g}")
    print(f"scurve_ratio = {sigma / pair:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError) as problem:
        sys.exit(f"comparator_scurve: {problem}")
