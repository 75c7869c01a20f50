import numpy as np
import pytest

from sundial.converter_bench import codes_at, read_table


def write_table(path, time, words, vdd=1.8):
    names = ["time"] + [f"v(d{bit})" for bit in range(9, -1, -1)]
    rows = []
    for moment, word in zip(time, words):
        rows.append([moment] + [vdd * ((word >> bit) & 1) for bit in range(9, -1, -1)])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def test_codes_are_read_msb_first(tmp_path):
    time = np.linspace(0, 1e-6, 200)
    words = np.where(time < 0.5e-6, 717, 306)
    write_table(tmp_path / "run.txt", time, words)
    table = read_table(tmp_path / "run.txt")
    assert list(codes_at(table, [0.2e-6, 0.8e-6], 1.8)) == [717, 306]


def test_bit_between_levels_fails(tmp_path):
    time = np.linspace(0, 1e-6, 200)
    write_table(tmp_path / "run.txt", time, np.full(200, 5))
    table = read_table(tmp_path / "run.txt")
    table["v(d2)"][:] = 0.9
    with pytest.raises(SystemExit):
        codes_at(table, [0.5e-6], 1.8)


def test_read_past_the_run_fails(tmp_path):
    time = np.linspace(0, 1e-6, 200)
    write_table(tmp_path / "run.txt", time, np.full(200, 5))
    with pytest.raises(SystemExit):
        codes_at(read_table(tmp_path / "run.txt"), [2e-6], 1.8)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(SystemExit):
        read_table(tmp_path / "absent.txt")
    time = np.linspace(0, 1e-6, 200)
    write_table(tmp_path / "run.txt", time, np.full(200, 5))
    text = (tmp_path / "run.txt").read_text().split("\n")
    text[50] = text[50].replace("e", "x", 1)
    (tmp_path / "bad.txt").write_text("\n".join(text))
    with pytest.raises(SystemExit):
        read_table(tmp_path / "bad.txt")
    (tmp_path / "short.txt").write_text("\n".join(text[:20]))
    with pytest.raises(SystemExit):
        read_table(tmp_path / "short.txt")
