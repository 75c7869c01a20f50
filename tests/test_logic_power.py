from pathlib import Path

import pytest

from sundial.logic_power import FLOW, logic_power_uw, parse_power, route_violations, routed, simulate_gates, \
    slack_figures, worst_slack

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
