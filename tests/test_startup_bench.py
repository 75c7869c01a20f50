import numpy as np
import pytest

from sundial.converter_bench import FIRST_FRAME, PERIOD, RESET_RELEASE
from sundial.startup_bench import code_errors, expected_code, first_frame_after, largest_stress, stress_pairs, timeline

CELLS = """
.subckt bootstrap_switch VDD VSS SAMPLE VIN VOUT
XMswitch VOUT gate VIN boost_low sky130_fd_pr__nfet_01v8 L=0.18 W=10
+ nf=2
XCboot boost_high boost_low sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1
Cwell boost_low VDD 40f
.ends
.subckt top_clamp VDD VSS RST_N TOP_P TOP_N
XMclamp_p TOP_P clamp VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1
.ends
.subckt comparator VDD VSS CLK INP INN OUTP OUTN
XMtail TAIL CLKB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16
XMinp DIP INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16
XMinn DIN INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16
.ends
"""

CORE = """
.subckt sar_adc VDD VDD_COMP VSS VREF INP INN CLK RST_N SAMPLE COMPARE
+ DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 Q QB
xsample_p VDD VSS SAMPLE INP TOP_P bootstrap_switch
xsample_n VDD VSS SAMPLE INN TOP_N bootstrap_switch
xclamp VDD VSS RST_N TOP_P TOP_N top_clamp
xcomparator VDD_COMP VSS COMP_CLK TOP_P TOP_N OUT_P OUT_N comparator
.ends sar_adc
"""


def test_first_frame_matches_the_converter_bench():
    assert first_frame_after(RESET_RELEASE) == pytest.approx(FIRST_FRAME)


def test_reset_lands_in_cycle_12_and_restarts_after_release():
    times = timeline()
    cycle = (times["asserted"] - times["start"] - 3 * 16 * PERIOD) / PERIOD
    assert 12 < cycle < 13
    assert times["restart"] > times["released"]


def test_pairs_cover_every_sampler_terminal_and_the_input_gates_only():
    pairs = stress_pairs(CELLS, CORE)
    # switch: four terminals, six pairs; boot capacitor: one pair; the plain well capacitor is skipped
    assert ("inp", "xadc.top_p") in pairs
    assert ("xadc.xsample_p.boost_low", "xadc.xsample_p.gate") in pairs
    assert ("xadc.xsample_p.boost_high", "xadc.xsample_p.boost_low") in pairs
    assert ("vdd", "xadc.xsample_p.boost_low") not in pairs
    # clamp on the top plate
    assert ("0", "xadc.top_p") in pairs
    # comparator: each input gate against its drain, source and body, and nothing of the tail
    assert ("xadc.top_p", "xadc.xcomparator.dip") in pairs
    assert ("vdd", "xadc.top_n") in pairs
    assert not any("clkb" in a + b for a, b in pairs)


def test_core_without_its_comparator_supply_fails():
    with pytest.raises(SystemExit):
        stress_pairs(CELLS, CORE.replace(" VDD_COMP VSS VREF", " VSS VREF"))


def test_missing_cell_or_sampler_fails():
    with pytest.raises(SystemExit):
        stress_pairs(CELLS.replace("top_clamp", "other_cell"), CORE)
    with pytest.raises(SystemExit):
        stress_pairs(CELLS, CORE.replace("xsample_n VDD VSS SAMPLE INN TOP_N bootstrap_switch\n", ""))


def test_largest_stress_names_its_pair():
    table = {"v(a)": np.array([0.0, 1.0, 0.5]), "v(b)": np.array([0.0, -1.1, 0.0])}
    worst, where = largest_stress(table, [("a", "b"), ("0", "a")])
    assert worst == pytest.approx(2.1)
    assert where == ("a", "b")


def test_expected_code_clips():
    assert expected_code(1.5) == 1023
    assert expected_code(-1.6) == 0
    assert expected_code(0.0) == 512


def test_right_codes_pass_and_wrong_ones_fail():
    assert code_errors(1023, 1022, 33, 32) == []
    assert code_errors(1000, 1022, 33, 32)
    assert code_errors(1022, 1022, 33, 90)
    # a converter that gives the same wrong code every time
    assert code_errors(700, 700, 33, 33)
