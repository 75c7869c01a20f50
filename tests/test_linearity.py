import numpy as np
import pytest

from sundial.linearity import (LSB, coherent_bin, density_linearity, line_fit, tone_figures,
                               transition_linearity)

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


# Transitions and code density

STEP = 2.5
IDEAL_TRANSITIONS = np.arange(1023) * STEP - 1277.5


def ramp_codes(transitions, hits_per_lsb=8):
    """Codes of a uniform ramp in LSB that overdrives both ends, for transitions in LSB."""
    levels = (np.arange(-20 * hits_per_lsb, 1043 * hits_per_lsb) + 0.5) / hits_per_lsb
    return np.searchsorted(transitions, levels, side="right")


def test_ideal_transitions_have_no_dnl_or_inl():
    dnl, inl = transition_linearity(IDEAL_TRANSITIONS)
    assert dnl.size == inl.size == 1022
    assert np.max(np.abs(dnl)) < 1e-12
    assert np.max(np.abs(inl)) < 1e-12


@pytest.mark.parametrize("sign", [+1, -1])
def test_moved_transition_gives_signed_dnl_and_inl(sign):
    # Transition 300 (between codes 300 and 301) moved by half an LSB widens one of the two
    # codes and narrows the other. The ends, and so the LSB, stay put.
    transitions = IDEAL_TRANSITIONS.copy()
    transitions[300] += sign * 0.5 * STEP
    dnl, inl = transition_linearity(transitions)
    assert dnl[299] == pytest.approx(sign * 0.5, abs=1e-12)
    assert dnl[300] == pytest.approx(-sign * 0.5, abs=1e-12)
    assert inl[299] == pytest.approx(sign * 0.5, abs=1e-12)
    assert np.max(np.abs(np.delete(dnl, [299, 300]))) < 1e-12
    assert np.max(np.abs(np.delete(inl, [299]))) < 1e-12


def test_gain_and_offset_do_not_count():
    dnl, inl = transition_linearity(IDEAL_TRANSITIONS * 1.01 + 7)
    assert np.max(np.abs(dnl)) < 1e-9
    assert np.max(np.abs(inl)) < 1e-9


@pytest.mark.parametrize("sign", [+1, -1])
def test_bow_gives_inl_of_known_sign_and_size(sign):
    # 2 LSB of bow at the middle transition, none at the ends
    index = np.arange(1023)
    bow = 2.0 * (1 - ((index - 511) / 511) ** 2)
    dnl, inl = transition_linearity(index + sign * bow)
    assert inl[510] == pytest.approx(sign * 2.0, abs=1e-9)
    assert np.max(sign * inl) == pytest.approx(2.0, abs=1e-9)
    assert np.min(sign * inl) > -1e-9
    assert inl[-1] == 0.0


@pytest.mark.parametrize("first, second", [(0.3, -0.7), (-0.7, 0.3)])
def test_both_defects_are_found_in_either_order(first, second):
    transitions = IDEAL_TRANSITIONS.copy()
    transitions[100] += first * STEP
    transitions[800] += second * STEP
    dnl, _ = transition_linearity(transitions)
    assert dnl[99] == pytest.approx(first, abs=1e-12)
    assert dnl[799] == pytest.approx(second, abs=1e-12)
    worst = 99 if abs(first) > abs(second) else 799
    assert int(np.argmax(np.abs(dnl))) in (worst, worst + 1)
    assert np.max(np.abs(dnl)) == pytest.approx(0.7, abs=1e-12)


def test_missing_code_from_transitions():
    transitions = IDEAL_TRANSITIONS.copy()
    transitions[400] = transitions[399]
    dnl, _ = transition_linearity(transitions)
    assert dnl[399] == pytest.approx(-1.0, abs=1e-12)
    assert dnl[400] == pytest.approx(1.0, abs=1e-12)


def test_non_monotonic_transition_shows_below_minus_one():
    transitions = IDEAL_TRANSITIONS.copy()
    transitions[400] = transitions[399] - 0.5 * STEP
    dnl, _ = transition_linearity(transitions)
    assert dnl[399] == pytest.approx(-1.5, abs=1e-12)


@pytest.mark.parametrize("bad", [
    IDEAL_TRANSITIONS[:-1],
    np.append(IDEAL_TRANSITIONS, 2000.0),
    np.where(np.arange(1023) == 5, np.nan, IDEAL_TRANSITIONS),
    np.where(np.arange(1023) == 5, np.inf, IDEAL_TRANSITIONS),
    IDEAL_TRANSITIONS.reshape(1, -1),
    IDEAL_TRANSITIONS[::-1],
    [],
    ["1.0"] * 1023,
])
def test_garbled_transitions_fail(bad):
    with pytest.raises(ValueError):
        transition_linearity(bad)


def test_other_resolution():
    dnl, inl = transition_linearity(np.arange(15.0), bits=4)
    assert dnl.size == inl.size == 14
    with pytest.raises(ValueError):
        transition_linearity(np.arange(15.0))


def test_ideal_density_record():
    dnl, inl = density_linearity(ramp_codes(np.arange(1023.0)))
    assert dnl.size == inl.size == 1022
    assert np.max(np.abs(dnl)) < 1e-12
    assert np.max(np.abs(inl)) < 1e-12


@pytest.mark.parametrize("sign", [+1, -1])
def test_density_gives_signed_dnl(sign):
    transitions = np.arange(1023.0)
    transitions[300] += sign * 0.5
    dnl, inl = density_linearity(ramp_codes(transitions))
    assert dnl[299] == pytest.approx(sign * 0.5, abs=1e-12)
    assert dnl[300] == pytest.approx(-sign * 0.5, abs=1e-12)
    assert inl[299] == pytest.approx(sign * 0.5, abs=1e-12)


def test_missing_code_from_density():
    codes = ramp_codes(np.arange(1023.0))
    codes = codes[codes != 700]
    dnl, _ = density_linearity(codes)
    # The other codes keep their counts, so the LSB shrinks by one code in 1022.
    assert dnl[699] == pytest.approx(-1.0, abs=1e-12)
    assert dnl[0] == pytest.approx(1022 / 1021 - 1, abs=1e-12)


def test_density_record_order_does_not_matter():
    codes = ramp_codes(np.arange(1023.0))
    assert np.array_equal(density_linearity(codes)[0], density_linearity(codes[::-1])[0])


@pytest.mark.parametrize("cut", ["top", "bottom"])
def test_truncated_ramp_fails(cut):
    codes = ramp_codes(np.arange(1023.0))
    codes = codes[codes < 1000] if cut == "top" else codes[codes > 20]
    with pytest.raises(ValueError):
        density_linearity(codes)


def test_too_few_hits_fail():
    with pytest.raises(ValueError):
        density_linearity(ramp_codes(np.arange(1023.0), hits_per_lsb=3))
    density_linearity(ramp_codes(np.arange(1023.0), hits_per_lsb=4))


@pytest.mark.parametrize("bad", [-1, 1024, 12.5, np.nan, "x"])
def test_garbled_density_record_fails(bad):
    codes = list(ramp_codes(np.arange(1023.0)))
    codes[500] = bad
    with pytest.raises(ValueError):
        density_linearity(codes)


def test_empty_or_wrong_shape_density_record_fails():
    with pytest.raises(ValueError):
        density_linearity([])
    with pytest.raises(ValueError):
        density_linearity(ramp_codes(np.arange(1023.0)).reshape(2, -1))


# Tone figures

def tone(count, tone_bin, amplitude=1.0, phase=0.4):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(count) / count + phase)


@pytest.mark.parametrize("backoff", [0.5, 3.0])
def test_ideal_quantiser_sndr(backoff):
    count = 4096
    tone_bin = coherent_bin(count, 0.48)
    amplitude = 512 * 10 ** (-backoff / 20)
    codes = np.clip(np.floor(tone(count, tone_bin, amplitude) + 512), 0, 1023)
    figures = tone_figures(codes, tone_bin)
    assert figures["sndr_db"] == pytest.approx(6.02 * 10 + 1.76 - backoff, abs=0.3)
    assert figures["enob"] == pytest.approx(10 - backoff / 6.02, abs=0.05)
    assert figures["excluded"] == []


def test_tone_one_percent_over_range_clips():
    count = 4096
    tone_bin = coherent_bin(count, 0.48)
    codes = np.clip(np.floor(tone(count, tone_bin, 1.01 * 512) + 512), 0, 1023)
    assert 48 < tone_figures(codes, tone_bin)["sndr_db"] < 52


def test_known_harmonics_in_dbc():
    # HD2 at -80 dBc and HD3 at -60 dBc on a 0.7 V tone. Bin 31 of 64 has its harmonics
    # 2 to 5 at bins 2, 29, 4 and 27.
    count, tone_bin = 64, 31
    samples = 0.75 + tone(count, tone_bin, 0.7) + tone(count, 2 * tone_bin, 0.7e-4, 1.0) \
        + tone(count, 3 * tone_bin, 0.7e-3, 2.0)
    figures = tone_figures(samples, tone_bin)
    assert figures["harmonic_bins"] == {2: 2, 3: 29, 4: 4, 5: 27}
    assert figures["harmonic_dbc"][2] == pytest.approx(-80.0, abs=1e-6)
    assert figures["harmonic_dbc"][3] == pytest.approx(-60.0, abs=1e-6)
    assert figures["thd_dbc"] == pytest.approx(10 * np.log10(1e-8 + 1e-6), abs=1e-6)
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=1e-6)
    assert figures["spur_bin"] == 29
    assert figures["signal_bin"] == 31
    assert figures["sndr_db"] == pytest.approx(-figures["thd_dbc"], abs=1e-6)
    assert figures["snr_db"] > 200


@pytest.mark.parametrize("second, third", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_largest_spur_in_either_order(second, third):
    count, tone_bin = 256, 61
    samples = tone(count, tone_bin) + tone(count, 2 * tone_bin, second) + tone(count, 3 * tone_bin, third)
    figures = tone_figures(samples, tone_bin)
    assert figures["sfdr_db"] == pytest.approx(-20 * np.log10(3e-3), abs=1e-6)
    assert figures["spur_bin"] == figures["harmonic_bins"][2 if second > third else 3]
    assert figures["harmonic_dbc"][2] == pytest.approx(20 * np.log10(second), abs=1e-6)
    assert figures["harmonic_dbc"][3] == pytest.approx(20 * np.log10(third), abs=1e-6)


def test_spur_off_the_harmonics_counts_for_sfdr_and_snr():
    count, tone_bin = 128, 61
    samples = tone(count, tone_bin) + tone(count, 10, 1e-2) + tone(count, 2 * tone_bin, 1e-4)
    figures = tone_figures(samples, tone_bin)
    assert figures["sfdr_db"] == pytest.approx(40.0, abs=1e-6)
    assert figures["spur_bin"] == 10
    assert figures["thd_dbc"] == pytest.approx(-80.0, abs=1e-6)
    assert figures["snr_db"] == pytest.approx(40.0, abs=1e-6)


def test_dc_does_not_count():
    count, tone_bin = 64, 31
    figures = tone_figures(tone(count, tone_bin) + 100.0, tone_bin)
    assert figures["sndr_db"] > 200


def test_nyquist_bin_is_not_doubled():
    # A cosine of amplitude a at N/2 holds a^2, against 1/2 for the unit tone.
    count, tone_bin = 64, 31
    nyquist = 1e-3 * np.cos(np.pi * np.arange(count))
    figures = tone_figures(tone(count, tone_bin) + nyquist, tone_bin)
    assert figures["sfdr_db"] == pytest.approx(-10 * np.log10(2e-6), abs=1e-6)


def test_harmonics_on_the_tone_or_dc_are_left_out():
    # Bin 3 of 16: harmonics 15 and 17 fold onto the tone, 16 onto DC.
    count, tone_bin = 16, 3
    figures = tone_figures(tone(count, tone_bin) + tone(count, 5 * tone_bin, 1e-2), tone_bin, harmonics=17)
    assert figures["excluded"] == [15, 16, 17]
    assert figures["harmonic_bins"][15] == tone_bin
    assert figures["harmonic_bins"][16] == 0
    assert 15 not in figures["harmonic_dbc"]
    # Harmonic 5 folds to bin 1, which harmonic 11 shares; the bin counts once.
    assert figures["harmonic_bins"][5] == figures["harmonic_bins"][11] == 1
    assert figures["thd_dbc"] == pytest.approx(-40.0, abs=1e-6)


@pytest.mark.parametrize("count, tone_bin", [(64, 32), (64, 30), (64, 0), (64, 33), (64, -31), (15, 7),
                                             (64, 31.5), (64, True)])
def test_bad_tone_bin_fails(count, tone_bin):
    with pytest.raises(ValueError):
        tone_figures(tone(count, 7), tone_bin)


def test_bad_record_fails():
    samples = tone(64, 31)
    for bad in (samples.reshape(8, 8), np.where(np.arange(64) == 9, np.nan, samples), samples[:0],
                np.zeros(64)):
        with pytest.raises(ValueError):
            tone_figures(bad, 31)
    with pytest.raises(ValueError):
        tone_figures(samples, 31, harmonics=1)


def test_coherent_bin():
    assert coherent_bin(64, 0.48) == 31
    assert coherent_bin(4096, 0.48) == 1967
    assert coherent_bin(1000, 0.48) == 479
    # 0.3 * 100 = 30: 29 and 31 are equally near and coprime with 100, so the lower wins.
    assert coherent_bin(100, 0.3) == 29
    # 0.2 * 60 = 12: 11 and 13 are equally near; 11 wins.
    assert coherent_bin(60, 0.2) == 11
    with pytest.raises(ValueError):
        coherent_bin(8, 0.48)
    with pytest.raises(ValueError):
        coherent_bin(64, 0.5)
