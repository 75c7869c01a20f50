from pathlib import Path

import numpy as np
import pytest

from sundial import blocks, model
from sundial.converter_bench import FITTED, LEVELS_LSB
from sundial.simulation import read_table
from sundial.linearity import CODES, LSB

CASES = Path(__file__).resolve().parent / "cases"

# Transistor converter at the converter bench's fitted levels, ss_125C_1v62 without mismatch,
# run on 2026-12-20 from commit 7507edf with
#   signoff sim signoff/adc.toml converter --corner ss_125C_1v62 --samples 0
# once as it stands and once on a copy with tests/faults/msb_switch_one_finger.patch applied.
# The faulted run's top-plate block run (its top_plate.txt through blocks.array_figures) left
# +303.89 mV on the top plate after bank 8 fell, so the plate had not yet fallen all the way, and
#   signoff sim signoff/adc.toml cdac_settling --corner ss_125C_1v62 --samples 0
# on the faulted copy read difference_clock = +303.76 mV ahead of its absolute value.
TRANSISTOR_CODES = np.array([49, 258, 410, 514, 642, 765, 893, 974])
FAULTED_CODES = np.array([49, 255, 410, 514, 642, 768, 893, 974])
FAULT_SETTLING = 303.89e-3


def ideal(**changes):
    """An array with no parasitic, so each bank falls by its own share of VREF = 1.5 V."""
    units = 2 ** np.arange(8, -1, -1)
    settings = dict(
        vref=1.5, weights=units / 512.0, units=units, dummy_units=1, unit_sigma=0.0,
        offsets=np.zeros(model.BITS), noise=np.zeros(model.BITS), settling=np.zeros(model.BANKS),
        droop=0.0, sampling_gain=1.0, sampled_noise=0.0)
    settings.update(changes)
    return model.Parameters(**settings)


def test_ideal_codes_are_a_mid_rise_quantiser():
    parameters = ideal()
    levels = (np.array([-511.7, -300.2, -0.6, 0.4, 1.5, 255.5, 511.6]))
    codes = model.dc_codes(parameters, levels * LSB)
    assert codes.tolist() == [0, 211, 511, 512, 513, 767, 1023]


def test_positive_input_gives_high_code():
    codes = model.dc_codes(ideal(), np.array([-0.3, 0.3]))
    assert codes[0] < 512 <= codes[1]


def test_ideal_transitions_sit_on_whole_lsb():
    parameters = ideal()
    levels = model.transitions(parameters, model.nominal_weights(parameters)[None])[0]
    assert levels.size == CODES - 1
    assert np.allclose(levels / LSB, np.arange(1, CODES) - 512, atol=1e-4)


def test_first_decision_offset_moves_only_the_msb_transition():
    # An offset of +1 LSB at decision 1 alone shifts code 512's transition up by one LSB,
    # and a -1 LSB offset shifts it down, so the sign is fixed.
    for sign in (1, -1):
        offsets = np.zeros(model.BITS)
        offsets[0] = sign * LSB
        parameters = ideal(offsets=offsets)
        levels = model.transitions(parameters, model.nominal_weights(parameters)[None])[0] / LSB
        moved = levels - (np.arange(1, CODES) - 512)
        assert moved[511] == pytest.approx(sign, abs=1e-3)
        assert np.max(np.abs(np.delete(moved, 511))) < 1e-3


def test_short_msb_bank_narrows_the_codes_below_mid_scale():
    # Bank 8 one unit short (255 of 512): code 511 starts one LSB later, so it is one LSB narrower.
    units = 2 ** np.arange(8, -1, -1)
    weights = units / 512.0
    weights[0] = 255 / 512.0
    parameters = ideal(weights=weights)
    levels = model.transitions(parameters, model.nominal_weights(parameters)[None])[0] / LSB
    widths = np.diff(levels)
    assert widths[510] == pytest.approx(0.0, abs=1e-3)
    assert np.median(widths) == pytest.approx(1.0, abs=1e-3)


def test_common_modes_halve_with_each_step():
    levels = model.common_modes(2 ** np.arange(8, -1, -1) / 512.0, 1.5)
    assert levels[0] == pytest.approx(0.75)
    assert levels[1] == pytest.approx(0.375)
    assert levels[9] == pytest.approx(0.75 / 512)


def test_mismatch_draws_scale_with_unit_count():
    parameters = ideal(unit_sigma=0.01)
    weights = model.draw_weights(parameters, 4000, np.random.default_rng(3))
    relative = weights / parameters.weights
    spread = relative.std(axis=(0, 1))
    # a bank of n units moves by sigma / sqrt(n); bank 0 has one unit, bank 8 has 256
    assert spread[-1] == pytest.approx(0.01, rel=0.1)
    assert spread[0] == pytest.approx(0.01 / np.sqrt(256) * np.sqrt(1 - 256 / 513), rel=0.15)


def test_unit_capacitor_matches_the_array_netlist():
    width, length, units, dummies = model.unit_capacitor()
    assert (width, length) == (2.1, 2.1)
    assert units.tolist() == [256, 128, 64, 32, 16, 8, 4, 2, 1]
    assert dummies == 1


def test_kit_parameter_missing_fails(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(".param something_else = 1.0\n")
    header = tmp_path / "header.spice"
    header.write_text(f".include {kit}\n")
    with pytest.raises(SystemExit):
        model.kit_parameter(header, "sw_mm_cmim")


def test_kit_parameter_reads_a_plain_value(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(".param\n+ sw_mm_cmim = 4.700e-03 ;  note\n.param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}\n")
    header = tmp_path / "header.spice"
    header.write_text(f".include {kit}\n")
    assert model.kit_parameter(header, "sw_mm_cmim") == pytest.approx(4.7e-3)
    assert model.kit_parameter(header, "sw_cap_mim_dw") == pytest.approx(1.5e-7)


# Settling

def msb_settling(volts):
    settling = np.zeros(model.BANKS)
    settling[0] = volts
    return settling


def bench_levels():
    return np.array(LEVELS_LSB[:FITTED]) * LSB


def test_zero_settling_changes_nothing():
    parameters = ideal(settling=np.zeros(model.BANKS))
    levels = (np.arange(CODES) - 512 + 0.37) * LSB
    assert model.dc_codes(parameters, levels).tolist() == list(range(CODES))


def test_unsettled_msb_bank_flips_the_second_decision_where_the_transistors_did():
    # With the faulted switch the transistors moved only the two levels just inside codes 256 and
    # 768, where the second decision flipped. The model's first two decisions must agree at every level.
    settled = model.dc_codes(ideal(), bench_levels())
    unsettled = model.dc_codes(ideal(settling=msb_settling(FAULT_SETTLING)), bench_levels())
    assert (settled >> 8).tolist() == (TRANSISTOR_CODES >> 8).tolist()
    assert (unsettled >> 8).tolist() == (FAULTED_CODES >> 8).tolist()


@pytest.mark.parametrize("level_lsb, side", [(252.5, "P"), (-252.5, "N")])
def test_unsettled_msb_bank_moves_the_code_as_on_transistors(level_lsb, side):
    # Above mid-scale the P bank falls at the MSB step, below it the N bank.
    index = LEVELS_LSB.index(level_lsb)
    transistor_shift = FAULTED_CODES[index] - TRANSISTOR_CODES[index]
    settled, unsettled = (model.dc_codes(ideal(settling=msb_settling(volts)), [level_lsb * LSB])[0]
                          for volts in (0.0, FAULT_SETTLING))
    assert transistor_shift == (3 if side == "P" else -3)
    assert np.sign(unsettled - settled) == np.sign(transistor_shift)


def test_settling_reaches_only_the_next_decision():
    # Bank 8's step is still unsettled at decision 2 and has settled by decision 3, so a level whose
    # second decision it does not flip keeps its code, and the two sides mirror each other.
    parameters = ideal(settling=msb_settling(FAULT_SETTLING))
    levels = bench_levels()
    unsettled = model.dc_codes(parameters, levels)
    settled = model.dc_codes(ideal(), levels)
    flipped = (unsettled >> 8) != (settled >> 8)
    assert flipped.sum() == 2
    assert (unsettled[~flipped] == settled[~flipped]).all()
    mirrored = model.dc_codes(parameters, -levels) - model.dc_codes(ideal(), -levels)
    assert (mirrored == -(unsettled - settled)).all()


def test_unsettled_msb_bank_moves_codes_as_far_as_on_transistors():
    # The faulted transistors' top plates read bank 8's error as about 105 LSB at decision 2,
    # 14 LSB at decision 3 and under half an LSB from decision 7.
    shift = model.dc_codes(ideal(settling=msb_settling(FAULT_SETTLING)), bench_levels()) \
        - model.dc_codes(ideal(), bench_levels())
    assert np.max(np.abs(shift - (FAULTED_CODES - TRANSISTOR_CODES))) <= 1


# Droop

def test_positive_droop_grows_the_held_input_at_later_decisions():
    # 1.5 LSB of growth by the last decision moves the low bits of 300.2 LSB as 301.7 LSB would,
    # so each side goes one code out. Twice or half the growth, or the other sign, reads another code.
    held = 300.2
    growth = 1.5
    droop = growth / held / model.decision_times()[-1]
    levels = np.array([held, -held]) * LSB
    assert model.dc_codes(ideal(), levels).tolist() == [812, 211]
    assert model.dc_codes(ideal(droop=droop), levels).tolist() == [813, 210]
    assert model.dc_codes(ideal(), levels * (1 + growth / held)).tolist() == [813, 210]
    for wrong in (2 * droop, droop / 2, -droop):
        assert model.dc_codes(ideal(droop=wrong), levels).tolist() != [813, 210]


def case_table(name, folder):
    lines = [line for line in (CASES / name).read_text().split("\n") if not line.startswith("#")]
    path = folder / name
    path.write_text("\n".join(lines))
    return read_table(path)


def test_block_runs_reach_the_model_with_their_signs(tmp_path, monkeypatch):
    # The droop case table's held difference grows by 3 uV over the span, and its bank 8 still
    # has 0.12 mV to fall at the clock edge.
    monkeypatch.setattr(blocks, "simulate", lambda folder, name, text: case_table(f"blocks_{name}.txt", tmp_path))
    monkeypatch.setattr(blocks, "comparator_offsets_mv",
                        lambda folder, header, netlist, vdd, levels: np.zeros(len(levels)))
    monkeypatch.setattr(model, "unit_sigma", lambda header, width, length: 0.0)
    blocks.array_run.cache_clear()
    try:
        parameters = model.measure(tmp_path, "header.spice", "cells.spice", 1.8, 1.5, None, dynamic=False)
    finally:
        blocks.array_run.cache_clear()
    assert blocks.droop_figure(case_table("blocks_droop.txt", tmp_path)) == pytest.approx(3e-3, abs=1e-8)
    # The case table holds 1.4978 V against 0.0003 V for the 1.5 V input.
    assert parameters.sampling_gain == pytest.approx(1.4975 / 1.5, rel=1e-9)
    assert parameters.droop == pytest.approx(3e-6 / 300e-9 / 1.4975, rel=1e-6)
    assert parameters.settling[0] == pytest.approx(0.12e-3, abs=1e-9)
    assert parameters.settling[-1] == pytest.approx(-0.05e-3, abs=1e-9)


def test_sampling_gain_scales_the_held_input():
    # 400.3 LSB is code 912 on an ideal array. Held at 0.999 of itself it is 399.9 LSB, code
    # 911, and the negative level moves toward mid-scale the same way.
    levels = np.array([400.3, -400.3]) * LSB
    assert model.dc_codes(ideal(), levels).tolist() == [912, 111]
    assert model.dc_codes(ideal(sampling_gain=0.999), levels).tolist() == [911, 112]
    assert model.dc_codes(ideal(sampling_gain=1.001), levels).tolist() == [912, 111]
    assert model.dc_codes(ideal(sampling_gain=0.998), levels).tolist() == [911, 112]


def test_sampling_gain_scales_the_tone():
    rng = np.random.default_rng(1)
    full = model.tone(ideal(), rng, record=64, tone_bin=3)
    rng = np.random.default_rng(1)
    held = model.tone(ideal(sampling_gain=0.998), rng, record=64, tone_bin=3)
    assert np.allclose(held, 0.998 * full)
    assert np.max(np.abs(full)) == pytest.approx(model.TONE_PEAK, rel=0.02)
