"""Tests of the comparator noise post script on hand-built density files."""

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "comparator_noise_post.py"

spec = importlib.util.spec_from_file_location("comparator_noise_post", SCRIPT)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


def write_density(path, level, start=1e3, stop=1e11, points_per_decade=20):
    decades = round(math.log10(stop / start))
    rows = [" frequency       inoise_spectrum"]
    for index in range(decades * points_per_decade + 1):
        frequency = start * 10 ** (index / points_per_decade)
        rows.append(f" {frequency:.8e}  {level:.8e} ")
    path.write_text("\n".join(rows) + "\n")


def write_case(folder, pair=10e-9, latch=40e-9, t_int=1e-9, t_regen=0.25e-9, gain=2.0, reset_mv=0.3):
    write_density(folder / "pair_density.txt", pair)
    write_density(folder / "latch_density.txt", latch)
    (folder / "noise_terms.txt").write_text(
        f"t_int {t_int:g}\nt_regen {t_regen:g}\ngain_int {gain:g}\nnoise_reset_mv {reset_mv:g}\n")


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_flat_densities_give_the_hand_result(tmp_path):
    # 10 nV/sqrt(Hz) over 1/(2 ns) = 500 MHz is 0.2236 mV; 40 nV/sqrt(Hz) over 2 GHz is 1.789 mV,
    # or 0.894 mV after a gain of 2.
    write_case(tmp_path)
    figures = post.noise_figures(tmp_path)
    pair = 10e-9 * math.sqrt(5e8) * 1e3
    latch = 40e-9 * math.sqrt(2e9) / 2 * 1e3
    assert figures["noise_pair_mv"] == pytest.approx(pair, rel=1e-3)
    assert figures["noise_latch_mv"] == pytest.approx(latch, rel=1e-3)
    assert figures["noise_mv"] == pytest.approx(math.sqrt(pair ** 2 + latch ** 2 + 0.3 ** 2), rel=1e-3)


def test_integration_times_are_not_swapped(tmp_path):
    write_case(tmp_path, t_int=0.25e-9, t_regen=1e-9)
    swapped = post.noise_figures(tmp_path)
    write_case(tmp_path)
    normal = post.noise_figures(tmp_path)
    assert swapped["noise_pair_mv"] == pytest.approx(2 * normal["noise_pair_mv"], rel=1e-3)
    assert swapped["noise_mv"] != pytest.approx(normal["noise_mv"], rel=1e-2)


def test_script_prints_each_figure_once(tmp_path):
    write_case(tmp_path)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    names = [line.split("=")[0].strip() for line in result.stdout.splitlines()]
    assert sorted(names) == ["noise_latch_mv", "noise_mv", "noise_pair_mv"]


@pytest.mark.parametrize("missing", ["pair_density.txt", "latch_density.txt", "noise_terms.txt"])
def test_missing_file_fails(tmp_path, missing):
    write_case(tmp_path)
    (tmp_path / missing).unlink()
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "noise_mv" not in result.stdout


@pytest.mark.parametrize("garble", [
    ("pair_density.txt", lambda text: text.replace("inoise_spectrum", "onoise_spectrum")),
    ("latch_density.txt", lambda text: text.replace("e-08", "e-0x", 1)),
    ("pair_density.txt", lambda text: text + " 1.0e12\n"),
    ("noise_terms.txt", lambda text: text.replace("gain_int 2\n", "gain_int \n")),
    ("noise_terms.txt", lambda text: text.replace("gain_int 2", "gain_int -2")),
    ("noise_terms.txt", lambda text: text.replace("t_regen 2.5e-10\n", "")),
    ("noise_terms.txt", lambda text: text.replace("t_int 1e-09", "t_int 1e-12")),
])
def test_garbled_input_fails(tmp_path, garble):
    name, change = garble
    write_case(tmp_path)
    path = tmp_path / name
    path.write_text(change(path.read_text()))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "noise_mv" not in result.stdout
