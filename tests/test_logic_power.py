from pathlib import Path

import pytest

from sundial.logic_power import FLOW, corner_liberty, liberty_corner, logic_power_uw, nearest_liberty, parse_power, \
    route_violations, routed, simulate_gates, slack_figures, worst_slack

REPORT = (Path(__file__).parent / "cases/sta_power_report.txt").read_text()


# power report
def test_report_total():
    assert parse_power(REPORT) == pytest.approx(74.825e-6, rel=1e-6)


def test_report_without_total_fails():
    text = "\n".join(line for line in REPORT.splitlines() if not line.startswith("Total"))
    with pytest.raises(ValueError):
        parse_power(text)


def test_report_that_does_not_add_up_fails():
    with pytest.raises(ValueError):
        parse_power(REPORT.replace("4.4742e-05  59.8%", "8.9484e-05  59.8%"))


def test_report_without_activity_fails():
    with pytest.raises(ValueError):
        parse_power(REPORT.replace("Annotated 351 pin", "Annotated 0 pin"))


def test_empty_report_fails():
    with pytest.raises(ValueError):
        parse_power("")


# Liberty of a corner
KIT = ["sky130_fd_sc_hd__ff_100C_1v65.lib", "sky130_fd_sc_hd__ff_100C_1v95.lib", "sky130_fd_sc_hd__ff_n40C_1v56.lib",
       "sky130_fd_sc_hd__ff_n40C_1v65.lib", "sky130_fd_sc_hd__ff_n40C_1v76.lib", "sky130_fd_sc_hd__ff_n40C_1v95.lib",
       "sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib", "sky130_fd_sc_hd__ss_100C_1v40.lib",
       "sky130_fd_sc_hd__ss_100C_1v60.lib", "sky130_fd_sc_hd__ss_n40C_1v28.lib", "sky130_fd_sc_hd__ss_n40C_1v35.lib",
       "sky130_fd_sc_hd__ss_n40C_1v40.lib", "sky130_fd_sc_hd__ss_n40C_1v44.lib", "sky130_fd_sc_hd__ss_n40C_1v60.lib",
       "sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib", "sky130_fd_sc_hd__ss_n40C_1v76.lib",
       "sky130_fd_sc_hd__tt_025C_1v80.lib", "sky130_fd_sc_hd__tt_100C_1v80.lib"]
CORNERS = [(("tt", 27, 1.80), "sky130_fd_sc_hd__tt_025C_1v80.lib"),
           (("ss", -40, 1.62), "sky130_fd_sc_hd__ss_n40C_1v60.lib"),
           (("ss", 125, 1.62), "sky130_fd_sc_hd__ss_100C_1v60.lib"),
           (("ff", 125, 1.98), "sky130_fd_sc_hd__ff_100C_1v95.lib")]


@pytest.mark.parametrize("corner, expected", CORNERS)
def test_nearest_liberty_at_the_locked_corners(corner, expected):
    assert nearest_liberty(*corner, KIT) == expected
    assert nearest_liberty(*corner, KIT[::-1]) == expected


@pytest.mark.parametrize("corner, expected", CORNERS)
def test_kit_liberty_at_the_locked_corners(corner, expected):
    assert corner_liberty(*corner) == expected


def test_temperature_goes_ahead_of_voltage_in_either_order():
    names = ["sky130_fd_sc_hd__ff_100C_1v65.lib", "sky130_fd_sc_hd__ff_n40C_1v95.lib"]
    assert nearest_liberty("ff", 125, 1.98, names) == names[0]
    assert nearest_liberty("ff", 125, 1.98, names[::-1]) == names[0]
    names = ["sky130_fd_sc_hd__ss_n40C_1v44.lib", "sky130_fd_sc_hd__ss_n40C_1v60.lib"]
    assert nearest_liberty("ss", -40, 1.50, names) == names[0]
    assert nearest_liberty("ss", -40, 1.50, names[::-1]) == names[0]


def test_ties_go_to_the_hotter_then_the_higher_voltage():
    names = ["sky130_fd_sc_hd__ss_n40C_1v60.lib", "sky130_fd_sc_hd__ss_100C_1v60.lib"]
    assert nearest_liberty("ss", 30, 1.60, names) == names[1]
    assert nearest_liberty("ss", 30, 1.60, names[::-1]) == names[1]
    names = ["sky130_fd_sc_hd__ss_n40C_1v60.lib", "sky130_fd_sc_hd__ss_n40C_1v76.lib"]
    assert nearest_liberty("ss", -40, 1.68, names) == names[1]
    assert nearest_liberty("ss", -40, 1.68, names[::-1]) == names[1]


def test_process_without_a_liberty_fails():
    for process in ("sf", "nokit"):
        with pytest.raises(RuntimeError):
            nearest_liberty(process, 27, 1.80, KIT)
    with pytest.raises(RuntimeError):
        nearest_liberty("tt", 27, 1.80, [])


def test_skewed_corners_take_the_nearest_typical_liberty():
    assert corner_liberty("sf", -40, 1.62) == "sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert corner_liberty("fs", 125, 1.98) == "sky130_fd_sc_hd__tt_100C_1v80.lib"
    with pytest.raises(RuntimeError):
        corner_liberty("nokit", 27, 1.80)


def test_liberty_names():
    assert liberty_corner("sky130_fd_sc_hd__tt_025C_1v80.lib") == ("tt", 25.0, 1.8)
    assert liberty_corner("sky130_fd_sc_hd__ss_n40C_1v28.lib") == ("ss", -40.0, 1.28)
    assert liberty_corner("sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib") is None
    assert liberty_corner("sky130_fd_sc_hd__tt_025C_1v80.lib.gz") is None


# timing
def test_slack_figures():
    text = "report text\nsetup_slack_ns = 0.1465\nhold_slack_ns = -0.0420\n"
    assert slack_figures(text) == {"setup_slack_ns": 0.1465, "hold_slack_ns": -0.042}


def test_missing_or_repeated_slack_fails():
    with pytest.raises(ValueError):
        slack_figures("setup_slack_ns = 0.1465\n")
    with pytest.raises(ValueError):
        slack_figures("setup_slack_ns = 0.1\nsetup_slack_ns = 0.2\nhold_slack_ns = 0.3\n")


def test_worst_slack_in_both_orders():
    slow = {"setup_slack_ns": 0.15, "hold_slack_ns": 0.64}
    fast = {"setup_slack_ns": 1.66, "hold_slack_ns": 0.13}
    expected = {"setup_slack_ns": 0.15, "hold_slack_ns": 0.13}
    assert worst_slack({"slow": slow, "fast": fast}) == expected
    assert worst_slack({"fast": fast, "slow": slow}) == expected
    with pytest.raises(ValueError):
        worst_slack({})


# route reports
def flow_reports(folder, log, listed=0):
    reports = folder / "reports/sky130hd/sar_logic/base"
    logs = folder / "logs/sky130hd/sar_logic/base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text("violation type: Short\n  srcs: net1 net2\n" * listed)
    (reports / "drt_antennas.log").write_text("")
    (logs / "5_2_route.log").write_text(log)
    return folder


def route_log(routed_count, antenna_nets):
    return (f"[INFO DRT-0199]   Number of violations = 7.\n[INFO DRT-0199]   Number of violations = {routed_count}.\n"
            f"[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0002] Found {antenna_nets} net violations.\n")


def test_route_violations_take_the_last_counts(tmp_path):
    assert route_violations(flow_reports(tmp_path / "a", route_log(0, 0))) == 0
    assert route_violations(flow_reports(tmp_path / "b", route_log(2, 1))) == 3


def test_listed_violations_count_when_the_log_has_fewer(tmp_path):
    assert route_violations(flow_reports(tmp_path, route_log(0, 0), listed=4)) == 4


def test_route_violations_need_every_report(tmp_path):
    folder = flow_reports(tmp_path / "a", route_log(0, 0))
    (folder / "reports/sky130hd/sar_logic/base/drt_antennas.log").unlink()
    with pytest.raises(RuntimeError):
        route_violations(folder)
    with pytest.raises(RuntimeError):
        route_violations(flow_reports(tmp_path / "b", "[INFO DRT-0199]   Number of violations = 0.\n"))


# routed design
def test_missing_flow_fails(tmp_path):
    with pytest.raises(RuntimeError):
        routed(tmp_path)
    with pytest.raises(RuntimeError):
        logic_power_uw([[1, 0] * 5] * 9, tmp_path / "run", flow=tmp_path)


# The routed netlist is a product of make all, which runs ahead of the tests, so a
# missing one fails here.
FRAMES = [[1, 0, 1, 1, 0, 0, 1, 0, 1, 1], [0, 1, 1, 0, 1, 0, 0, 1, 1, 0], [1, 1, 0, 1, 0, 1, 1, 0, 0, 1],
          [0, 0, 1, 0, 1, 1, 0, 1, 0, 0], [1, 0, 0, 1, 1, 0, 1, 1, 0, 1], [0, 1, 0, 0, 0, 1, 1, 0, 1, 1],
          [1, 1, 1, 0, 0, 1, 0, 0, 1, 0], [0, 0, 0, 1, 1, 1, 0, 1, 1, 0], [1, 0, 1, 0, 1, 0, 1, 0, 0, 1]]


def test_routed_logic_power(tmp_path):
    routed(FLOW)
    power = logic_power_uw(FRAMES, tmp_path)
    # 37 flops, 5 clock gates and one clock buffer at 32 MHz: about 41 uW
    assert 30 < power < 60


def test_logic_power_follows_the_liberty(tmp_path):
    # the same activity priced at the fast hot Liberty and at the slow hot one
    fast = logic_power_uw(FRAMES, tmp_path / "fast", liberty="sky130_fd_sc_hd__ff_100C_1v95.lib")
    slow = logic_power_uw(FRAMES, tmp_path / "slow", liberty="sky130_fd_sc_hd__ss_100C_1v60.lib")
    typical = logic_power_uw(FRAMES, tmp_path / "typical")
    assert slow < typical < fast


def test_bad_decisions_fail(tmp_path):
    routed(FLOW)
    with pytest.raises(ValueError):
        logic_power_uw([[1, 0, 1]] * 9, tmp_path)


# drive pulse count
PULSE_FRAMES = [[1, 0, 1, 1, 0, 0, 1, 0, 1, 1], [0, 1, 1, 0, 1, 0, 0, 1, 1, 0], [1, 1, 1, 1, 1, 1, 1, 1, 1, 0],
                [0, 0, 0, 0, 0, 0, 0, 0, 0, 1]]


def test_skewed_decode_pulses_once_for_each_changed_bit(tmp_path):
    # bits 9 to 1 that differ from the last frame's: 5 + 6 + 4 + 9
    skewed = Path(__file__).parent / "cases/sar_logic_skewed.sv"
    figures = simulate_gates(None, tmp_path, 4, decisions=PULSE_FRAMES, design=[skewed])
    assert figures == {"drive_pulses": 24, "gate_failures": 0}


def test_register_drives_do_not_pulse(tmp_path):
    design = Path(__file__).parents[1] / "rtl/sar_logic.sv"
    figures = simulate_gates(None, tmp_path, 4, decisions=PULSE_FRAMES, design=[design])
    assert figures == {"drive_pulses": 0, "gate_failures": 0}
