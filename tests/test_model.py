import numpy as np
import pytest

from sundial import model
from sundial.linearity import CODES, LSB


def ideal(**changes):
    """An array with no parasitic, so each bank falls by its own share of VREF = 1.5 V."""
    units = 2 ** np.arange(8, -1, -1)
    settings = dict(
        vref=1.5, weights=units / 512.0, units=units, dummy_units=1, unit_sigma=0.0,
        offsets=np.zeros(model.BITS), noise=np.zeros(model.BITS), settling=np.zeros(model.BANKS),
        droop=0.0, sampled_noise=0.0)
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
