"""sar_flow bench: route the SAR register, then time it, count its violations and drive pulses."""

import os
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sundial.logic_power import ROOT, pdk_file, route_violations, routed, run, simulate_gates, slack_figures, \
    worst_slack  # noqa: E402

CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
# random frames for the pulse count, enough for every bank to be switched both ways
PULSE_FRAMES = 24


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise SystemExit("SIGNOFF_DIR is not set: run this bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    flow = folder / "flow"

    start = time.monotonic()
    done = subprocess.run(["bash", str(ROOT / "scripts/flow.sh"), str(flow)])
    if done.returncode != 0:
        raise SystemExit(f"the flow failed (exit {done.returncode})")
    seconds = time.monotonic() - start
    results = routed(flow)

    # one Liberty corner loaded at a time
    corners = {}
    for corner, liberty in CORNERS.items():
        environment = dict(os.environ, SAR_LIBERTY=str(pdk_file("lib", liberty)), SAR_RESULTS=str(results))
        text = run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/timing.tcl")],
                   folder / f"timing_{corner}.log", env=environment)
        corners[corner] = slack_figures(text)
    worst = worst_slack(corners)

    figures = simulate_gates(results, folder / "gates", PULSE_FRAMES, seed=1)
    if figures["gate_failures"]:
        raise SystemExit(f"the routed logic failed {figures['gate_failures']} checks, see {folder / 'gates/gates.log'}")

    print(f"violations = {route_violations(flow)}")
    print(f"setup_slack_ns = {worst['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {worst['hold_slack_ns']:.4f}")
    for corner, values in corners.items():
        print(f"setup_slack_{corner}_ns = {values['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {values['hold_slack_ns']:.4f}")
    print(f"drive_pulses = {figures['drive_pulses']}")
    print(f"flow_seconds = {seconds:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        sys.exit(f"sar_flow: {error}")
