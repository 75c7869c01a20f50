import numpy as np
import pytest

from sundial.linearity import LSB, line_fit

LEVELS = np.array([-460, -255, -101, 3, 130, 253, 380, 460]) * LSB


def ideal(levels):
    return np.floor(levels / LSB + 512).astype(int)


def test_ideal_quantiser_has_no_offset_or_gain_error():
    # Levels in the middle of their codes sit exactly on the ideal line.
    levels = (np.array([-400, -200, -50, 10, 120, 300, 450]) + 0.5) * LSB
    error, offset, gain = line_fit(levels, ideal(levels))
    assert error < 1e-9
    assert offset == pytest.approx(0, abs=1e-9)
    assert gain == pytest.approx(0, abs=1e-9)


def test_known_offset_and_gain():
    # code = 500 + 2 k for a level of k LSB: 100 % gain error, offset 500 - 511.5
    steps = np.array([-200, -100, -7, 0, 11, 150, 230])
    error, offset, gain = line_fit(steps * LSB, 500 + 2 * steps)
    assert error < 1e-9
    assert offset == pytest.approx(-11.5, abs=1e-9)
    assert gain == pytest.approx(100.0, abs=1e-9)


def test_signs_of_offset_and_gain():
    steps = np.array([-200, -100, -7, 5, 11, 150, 230])
    assert line_fit(steps * LSB, 508 + steps)[1] == pytest.approx(-3.5, abs=1e-9)
    assert line_fit(steps * LSB, 515 + steps)[1] == pytest.approx(3.5, abs=1e-9)
    # A swapped input polarity reads as a gain error of -200 %.
    assert line_fit(steps * LSB, 512 - steps)[2] == pytest.approx(-200.0, abs=1e-9)


@pytest.mark.parametrize("where", [1, 6])
@pytest.mark.parametrize("sign", [+1, -1])
def test_worst_code_is_found_wherever_it_lies(where, sign):
    levels = (np.arange(8) * 120 - 420 + 0.5) * LSB
    codes = ideal(levels)
    codes[where] += sign * 3
    other = 6 if where == 1 else 1
    codes[other] -= sign * 1
    error, _, _ = line_fit(levels, codes)
    # The fit pulls toward the outlier, so the largest distance is under 3 but well above 1.
    assert 2.0 < error < 3.0


def test_missing_code_fails():
    with pytest.raises(ValueError):
        line_fit(LEVELS, ideal(LEVELS)[:-1])


@pytest.mark.parametrize("bad", [np.nan, 1023.5, -1, 1024])
def test_garbled_code_fails(bad):
    codes = ideal(LEVELS).astype(float)
    codes[3] = bad
    with pytest.raises(ValueError):
        line_fit(LEVELS, codes)


def test_levels_too_close_fail():
    with pytest.raises(ValueError):
        line_fit(np.array([1, 2, 3]) * LSB, [513, 514, 515])
