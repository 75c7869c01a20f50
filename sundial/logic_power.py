"""Figures of the routed SAR register: reports, gate-level runs and power."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "build/flow"
RESULTS = Path("results/sky130hd/sar_logic/base")
PRODUCTS = ("6_final.v", "6_final.sdc", "6_final.spef", "6_final_tt.sdf")
TESTBENCH = ROOT / "flow/tb_sar_gates.sv"
SCOPE = "tb_sar_gates/dut"
BITS = 10
TYPICAL_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
SKEWED = {"sf": "tt", "fs": "tt"}
LIBERTY_NAME = re.compile(r"sky130_fd_sc_hd__([a-z]+)_(n?)(\d+)C_(\d+)v(\d+)\.lib")


def pdk_file(*parts):
    if not os.environ.get("PDK_ROOT"):
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd", *parts)
    if not path.exists():
        raise RuntimeError(f"{path} is missing")
    return path


def routed(flow):
    """The routed design's folder, with every product that the runs read."""
    results = Path(flow) / RESULTS
    missing = [name for name in PRODUCTS if not (results / name).is_file()]
    if missing:
        raise RuntimeError(f"{results} lacks {', '.join(missing)}: run make flow")
    return results


def run(command, log, **settings):
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, **settings)
    text = Path(log).read_text(errors="replace")
    if done.returncode != 0:
        raise RuntimeError(f"{command[0]} failed (exit {done.returncode}), see {log}")
    return text


def figure(text, name):
    values = re.findall(rf"(?m)^{name} = (-?\d+)$", text)
    if len(values) != 1:
        raise RuntimeError(f"no single {name} figure in the gate-level run")
    return int(values[0])


def simulate_gates(results, folder, frames, decisions=None, seed=1, span=None, design=None):
    """Run the routed netlist with its typical delays for some frames.

    With decisions (one list of 10 bits a frame, MSB first) the comparator gives
    those, otherwise random ones from the seed. A span (first, stop) of frames
    writes their activity to folder/activity.vcd. A design (Verilog files) runs
    in place of the routed netlist, with no delay file. Returns the run's figures.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "gates.vvp"
    binary.unlink(missing_ok=True)
    arguments = [f"+frames={frames}", f"+seed={seed}"]
    if design is None:
        models = pdk_file("verilog")
        # Cell models are library files, so only the cells in use are elaborated:
        # one unused cell's timing model does not compile.
        run(["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-Ttyp", "-o", str(binary), str(TESTBENCH),
             str(results / "6_final.v"), "-l", str(models / "primitives.v"), "-l", str(models / "sky130_fd_sc_hd.v")],
            folder / "compile.log")
        arguments.append(f"+sdf={results / '6_final_tt.sdf'}")
    else:
        run(["iverilog", "-g2012", "-o", str(binary), str(TESTBENCH), *map(str, design)], folder / "compile.log")

    if decisions is not None:
        if len(decisions) != frames:
            raise ValueError(f"{len(decisions)} frames of decisions for a run of {frames}")
        lines = []
        for frame in decisions:
            if len(frame) != BITS or any(bit not in (0, 1) for bit in frame):
                raise ValueError(f"a frame of decisions must be {BITS} bits, not {frame!r}")
            lines.append("".join(str(bit) for bit in frame))
        (folder / "decisions.txt").write_text("\n".join(lines) + "\n")
        arguments.append(f"+decisions={folder / 'decisions.txt'}")
    if span is not None:
        arguments += [f"+vcd={folder / 'activity.vcd'}", f"+vcd_first={span[0]}", f"+vcd_stop={span[1]}"]

    text = run(["vvp", "-n", str(binary), *arguments], folder / "gates.log", cwd=folder)
    trouble = re.findall(r"(?m)^(?:error|SDF ERROR|ERROR|FATAL).*$", text)
    if trouble:
        raise RuntimeError(f"the gate-level run reported {trouble[:3]}, see {folder / 'gates.log'}")
    return {name: figure(text, name) for name in ("drive_pulses", "gate_failures")}


def route_violations(flow):
    """Routing DRC and antenna violations left by the flow's detailed route."""
    reports = Path(flow) / "reports/sky130hd/sar_logic/base"
    log = Path(flow) / "logs/sky130hd/sar_logic/base/5_2_route.log"
    for path in (reports / "5_route_drc.rpt", reports / "drt_antennas.log", log):
        if not path.is_file():
            raise RuntimeError(f"the flow left no {path}")
    text = log.read_text(errors="replace")
    routed_count = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", text)
    antenna_nets = re.findall(r"(?m)^\[INFO ANT-0002\] Found (\d+) net violations\.$", text)
    if not routed_count or not antenna_nets:
        raise RuntimeError(f"{log} gives no violation count")
    listed = len(re.findall(r"(?m)^\s*violation type:", (reports / "5_route_drc.rpt").read_text(errors="replace")))
    return max(int(routed_count[-1]), listed) + int(antenna_nets[-1])


def slack_figures(text):
    """Setup and hold slack in ns from one corner's timing run."""
    figures = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        values = re.findall(rf"(?m)^{name} = (-?\d+(?:\.\d+)?)$", text)
        if len(values) != 1:
            raise ValueError(f"no single {name} in the timing run")
        figures[name] = float(values[0])
    return figures


def worst_slack(corners):
    """The smallest setup and the smallest hold slack over the corners' figures."""
    if not corners:
        raise ValueError("no corner was timed")
    return {name: min(figures[name] for figures in corners.values()) for name in ("setup_slack_ns", "hold_slack_ns")}


def parse_power(text):
    """Total power in watts from sta's report_power, after its VCD annotation."""
    annotated = re.findall(r"(?m)^Annotated (\d+) pin activities\.$", text)
    if len(annotated) != 1 or int(annotated[0]) == 0:
        raise ValueError("the activity file annotated no pins")
    number = r"(-?\d+(?:\.\d+)?(?:e[-+]\d+)?)"
    groups = {}
    for name in ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total"):
        rows = re.findall(rf"(?m)^{name}\s+{number}\s+{number}\s+{number}\s+{number}\s+[\d.]+%$", text)
        if len(rows) != 1:
            raise ValueError(f"no single {name} row in the power report")
        values = [float(value) for value in rows[0]]
        if abs(sum(values[:3]) - values[3]) > 1e-3 * abs(values[3]) + 1e-12:
            raise ValueError(f"the {name} row does not add up")
        groups[name] = values[3]
    total = groups.pop("Total")
    if total <= 0 or abs(sum(groups.values()) - total) > 1e-3 * total:
        raise ValueError("the power groups do not add up to the total")
    return total


def liberty_corner(name):
    """Process, temperature and voltage of a kit Liberty file, or None for another file.

    Variants of a corner (its _ccsnoise copy) do not match, so each corner is counted once.
    """
    found = LIBERTY_NAME.fullmatch(name)
    if not found:
        return None
    process, minus, temperature, volts, hundredths = found.groups()
    return process, (-1 if minus else 1) * float(temperature), float(f"{volts}.{hundredths}")


def nearest_liberty(process, temperature, voltage, names):
    """The Liberty of the same process nearest in temperature, then nearest in voltage.

    Ties go to the hotter, then to the higher voltage, the one that prices the activity higher.
    """
    candidates = [(name, corner) for name in names if (corner := liberty_corner(name)) and corner[0] == process]
    if not candidates:
        raise RuntimeError(f"the kit has no {process} Liberty for sky130_fd_sc_hd")

    def distance(candidate):
        _, (_, degrees, volts) = candidate
        return round(abs(degrees - temperature), 6), -degrees, round(abs(volts - voltage), 6), -volts

    return min(candidates, key=distance)[0]


def corner_liberty(process, temperature, voltage):
    """The kit's Liberty nearest to a corner, by nearest_liberty.

    The kit characterises its standard cells at tt, ss and ff only, so a skewed corner (sf, fs)
    prices the logic at the typical Liberty nearest to it, and the printed name shows that.
    """
    names = sorted(path.name for path in pdk_file("lib").glob("*.lib"))
    return nearest_liberty(SKEWED.get(process, process), temperature, voltage, names)


def logic_power_uw(decisions, folder, flow=FLOW, span=None, liberty=TYPICAL_LIBERTY):
    """Routed logic power in uW at one kit Liberty, over frames span[0] to span[1] - 1.

    The run starts from reset as the converter bench does (release, two flops, then
    the frames), with one list of 10 comparator decisions a frame, MSB first. The
    default span leaves out frame 0, as the converter bench's own average does.
    """
    frames = len(decisions)
    span = span or (1, frames)
    results = routed(flow)
    folder = Path(folder)
    figures = simulate_gates(results, folder, frames, decisions=decisions, span=span)
    if figures["gate_failures"]:
        raise RuntimeError(f"the routed logic failed {figures['gate_failures']} checks, see {folder / 'gates.log'}")
    # The activity comes from the typical SDF at every corner. Only the Liberty that prices
    # it follows the corner, because the flow writes no slow or fast delay file.
    environment = dict(os.environ, SAR_LIBERTY=str(pdk_file("lib", liberty)),
                       SAR_RESULTS=str(results), SAR_VCD=str(folder / "activity.vcd"), SAR_SCOPE=SCOPE)
    text = run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/power.tcl")], folder / "power.log",
               env=environment)
    return parse_power(text) * 1e6


if __name__ == "__main__":
    import numpy as np

    # nine frames of random decisions, as long as the converter bench
    generator = np.random.default_rng(1)
    frames = [list(generator.integers(0, 2, BITS)) for _ in range(9)]
    frames = [[int(bit) for bit in frame] for frame in frames]
    print(f"logic_power_uw = {logic_power_uw(frames, ROOT / 'build/logic_power'):.3f}")
