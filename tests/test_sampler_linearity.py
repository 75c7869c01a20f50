import numpy as np
import pytest

from sundial import sampler_linearity as bench
from sundial.simulation import FRAME, PERIOD


def frame_table(frames, held, tracking=0.0, step=1e-9):
    """A run in which each frame tracks at a dummy level in cycles 1 to 5 and then holds its value."""
    stop = bench.FIRST_FRAME + FRAME * (frames + 0.5)
    time = np.arange(0, stop, step)
    frame = np.floor((time - bench.FIRST_FRAME) / FRAME).astype(int)
    cycle = ((time - bench.FIRST_FRAME) % FRAME) / PERIOD
    value = np.full(time.size, tracking)
    inside = (frame >= 0) & (frame < frames)
    holding = inside & ((cycle >= 6) | (cycle < 1))
    value[holding] = np.asarray(held)[frame[holding]]
    return {"time": time, "v(top_p)": 0.75 + value / 2, "v(top_n)": 0.75 - value / 2}


def test_read_times_lie_in_the_hold():
    times = bench.read_times(bench.FIRST_FRAME, 3)
    offset = (times - bench.FIRST_FRAME) % FRAME
    assert np.all(offset > 6 * PERIOD + bench.EDGE)
    assert np.all(offset < 16 * PERIOD)
    assert np.allclose(np.diff(times), FRAME)


def test_held_values_are_read_once_a_frame():
    held = np.array([0.3, -1.2, 0.9, 1.4, -0.05])
    table = frame_table(5, held, tracking=7.0)
    values = bench.held_values(table, bench.read_times(bench.FIRST_FRAME, 5))
    assert values == pytest.approx(held, abs=1e-12)


def test_sign_of_the_difference():
    table = frame_table(2, [0.5, 0.5])
    table["v(top_p)"], table["v(top_n)"] = table["v(top_n)"], table["v(top_p)"]
    assert bench.held_values(table, bench.read_times(bench.FIRST_FRAME, 2)) == pytest.approx([-0.5, -0.5])


@pytest.mark.parametrize("column", ["time", "v(top_p)", "v(top_n)"])
def test_missing_column_fails(column):
    table = frame_table(3, [0.1, 0.2, 0.3])
    del table[column]
    with pytest.raises(SystemExit):
        bench.held_values(table, bench.read_times(bench.FIRST_FRAME, 3))


def test_short_table_fails():
    table = frame_table(3, [0.1, 0.2, 0.3])
    short = {name: values[: values.size // 2] for name, values in table.items()}
    with pytest.raises(SystemExit):
        bench.held_values(short, bench.read_times(bench.FIRST_FRAME, 3))


def test_time_running_backwards_fails():
    table = frame_table(3, [0.1, 0.2, 0.3])
    table["time"] = table["time"].copy()
    table["time"][100] = table["time"][50]
    with pytest.raises(SystemExit):
        bench.held_values(table, bench.read_times(bench.FIRST_FRAME, 3))


def test_distortion_of_a_known_record(monkeypatch, tmp_path):
    # HD3 at -80 dBc and HD5 at -90 dBc on the held values, with dummy levels in the tracking
    # cycles and in the dropped frames
    frames, tone_bin = 32, 15
    phase = 2 * np.pi * tone_bin * np.arange(bench.DROPPED + frames) / frames
    held = 1.416 * (np.sin(phase) + 1e-4 * np.sin(3 * phase) + 10**-4.5 * np.sin(5 * phase + 1))
    held[: bench.DROPPED] = 3.0

    def simulate(folder, name, text):
        assert f"{tone_bin / (frames * FRAME):.9e}" in text
        return frame_table(bench.DROPPED + frames, held, tracking=-2.0)

    monkeypatch.setattr(bench, "simulate", simulate)
    figures = bench.sampler_distortion(tmp_path, "header.spice", "cells.spice", 1.8, 1.5, frames, tone_bin)
    assert figures["harmonic_dbc"][3] == pytest.approx(-80.0, abs=1e-6)
    assert figures["harmonic_dbc"][5] == pytest.approx(-90.0, abs=1e-6)
    assert figures["thd_dbc"] == pytest.approx(10 * np.log10(1e-8 + 1e-9), abs=1e-6)
    assert figures["sfdr_db"] == pytest.approx(80.0, abs=1e-6)


def test_deck_drives_the_sides_in_anti_phase(tmp_path):
    text = bench.deck("header.spice", "cells.spice", tmp_path, 1.8, 1.5, 64, 31)
    assert "sin(0.75 0.708 9.687500000e+05 0 0 0)" in text
    assert "sin(0.75 0.708 9.687500000e+05 0 0 180)" in text
    assert f"pulse(0 1.8 {bench.FIRST_FRAME + PERIOD:.5e}" in text
