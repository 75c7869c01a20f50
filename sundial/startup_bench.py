"""Start-up bench: supply and reference ramps with the inputs present, and a reset in mid-conversion."""

import itertools
import math
from pathlib import Path

import numpy as np

from sundial import simulation
from sundial.converter_bench import codes_at, core_lines, core_nodes
from sundial.simulation import FRAME, PERIOD, ROOT, include_lines, pwl, subcircuits, terminals
from sundial.linearity import LSB

# Bench timing
SUPPLY_RAMP = 100e-9
REFERENCE_RAMP = (200e-9, 400e-9)
RELEASE = 500e-9
RESET_CYCLE = 12
RESET_HOLD = 8 * PERIOD

# Differential inputs: full scale from power-up, then near full scale of the other sign for
# the conversion that reset cuts short.
START_INPUT = 1.5
RESET_INPUT = -1.4

# A noiseless run repeats its codes, so a first conversion more than this from a settled one of
# the same input is wrong.
CODE_TOLERANCE = 2

STRESS_CELLS = ("bootstrap_switch", "top_clamp")
INPUT_CELL = "comparator"

# VDD_COMP is tied to VDD and ramps with it
COMPARATOR_SUPPLY = "vdd"


def first_frame_after(release):
    """Cycle 0 of the first frame: the second clock edge after the reset is released."""
    crossing = PERIOD / 2 + 0.5e-9
    edges = math.ceil((release + 1e-9 - crossing) / PERIOD)
    return crossing + (edges + 1) * PERIOD


def timeline():
    start = first_frame_after(RELEASE)
    interrupted = start + 3 * FRAME
    asserted = interrupted + RESET_CYCLE * PERIOD + PERIOD / 3
    released = asserted + RESET_HOLD
    restart = first_frame_after(released)
    return {
        "start": start,
        "input_change": start + 2 * FRAME + 3e-9,
        "asserted": asserted,
        "released": released,
        "restart": restart,
        "stop": restart + FRAME + 20e-9,
    }


def is_transistor(element):
    return any(word.lower().startswith(("sky130_fd_pr__nfet", "sky130_fd_pr__pfet")) for word in element)


def stress_pairs(netlist_text, core_text):
    """Node pairs to watch: every terminal pair of every sampler and clamp device, and each
    comparator input device's gate against its source, drain and body. Nodes are named as
    ngspice names them under the core instance xadc."""
    cells = subcircuits(netlist_text)
    core_ports, core_elements = subcircuits(core_text)["sar_adc"]
    outside = core_nodes(COMPARATOR_SUPPLY)
    if len(core_ports) != len(outside):
        raise SystemExit(f"sar_adc has {len(core_ports)} ports, the bench connects {len(outside)}")
    core_map = dict(zip(core_ports, outside))

    def core_node(name):
        return core_map.get(name, f"xadc.{name}")

    pairs, inputs, samplers = set(), 0, 0
    for element in core_elements:
        cell = element[-1].lower()
        if cell not in STRESS_CELLS + (INPUT_CELL,):
            continue
        if cell not in cells:
            raise SystemExit(f"{cell} is not in the netlist")
        ports, inner = cells[cell]
        connections = [core_node(node.lower()) for node in element[1:1 + len(ports)]]
        cell_map = dict(zip(ports, connections))
        instance = element[0].lower()
        samplers += cell == "bootstrap_switch"

        def node(name):
            return cell_map.get(name, f"xadc.{instance}.{name}")

        for device in inner:
            if device[0][0].lower() != "x":
                continue
            nodes = [node(name) for name in terminals(device)]
            if cell in STRESS_CELLS:
                pairs.update((a, b) for a, b in itertools.combinations(sorted(set(nodes)), 2))
            elif is_transistor(device) and terminals(device)[1] in ("inp", "inn"):
                gate, inputs = nodes[1], inputs + 1
                pairs.update(tuple(sorted((gate, other))) for other in (nodes[0], nodes[2], nodes[3]) if other != gate)
    if inputs < 2 or samplers < 2:
        raise SystemExit(f"found {samplers} samplers and {inputs} comparator input devices in the core")
    return sorted(pairs)


def deck(header, netlist, folder, vdd, vref, pairs):
    times = timeline()
    reset_input = (0.75 + RESET_INPUT / 2, 0.75 - RESET_INPUT / 2)
    change = times["input_change"]
    plus = pwl([0, change, change + 1e-9], [START_INPUT, START_INPUT, reset_input[0]])
    minus = pwl([0, change, change + 1e-9], [0.0, 0.0, reset_input[1]])
    asserted, released = times["asserted"], times["released"]
    reset = pwl([0, RELEASE, RELEASE + 1e-9, asserted, asserted + 1e-9, released, released + 1e-9],
                [0, 0, vdd, vdd, 0, 0, vdd])

    nodes = sorted({name for pair in pairs for name in pair} - {"0"})
    saved = " ".join(f"v({name})" for name in nodes) + " " + " ".join(f"v(d{bit})" for bit in range(9, -1, -1))
    # The state after a long reset with the supplies down: each top plate and each sampler's
    # boosted nodes have leaked to their own input.
    initial = []
    for side, level in (("p", START_INPUT), ("n", 0.0)):
        initial.append(f"v(xadc.top_{side})={level}")
        initial += [f"v(xadc.xsample_{side}.{name})={level}" for name in ("gate", "boost_high", "boost_low")]

    return f"""* start-up bench
{include_lines(header, netlist)}

* supply first, then the reference
vsupply vdd_src 0 pwl(0 0 {SUPPLY_RAMP:.4e} {vdd})
rsupply vdd_src vdd 1
vreference vref_src 0 pwl(0 0 {REFERENCE_RAMP[0]:.4e} 0 {REFERENCE_RAMP[1]:.4e} {vref})
rreference vref_src vref 10

* inputs present from the start, 200 ohm per side
vin_p inp_src 0 pwl({plus})
vin_n inn_src 0 pwl({minus})
rin_p inp_src inp 200
rin_n inn_src inn 200

* reset: released after the ramps, asserted again in cycle {RESET_CYCLE} of the fourth frame
vreset rst_src 0 pwl({reset})
rreset rst_src rst_n 50

{core_lines(vdd, COMPARATOR_SUPPLY)}

.ic {' '.join(initial)}
.save {saved}
.tran 0.1n {times['stop']:.4e}

{simulation.control_lines(folder / "startup.txt", saved)}
"""


def largest_stress(table, pairs):
    worst, where = 0.0, None
    for a, b in pairs:
        first = table[f"v({a})"] if a != "0" else 0.0
        second = table[f"v({b})"] if b != "0" else 0.0
        peak = float(np.max(np.abs(first - second)))
        if peak > worst:
            worst, where = peak, (a, b)
    return worst, where


def expected_code(volts):
    return int(np.clip(512 + round(volts / LSB), 0, 1023))


def main():
    folder, header, netlist, vdd, vref = simulation.settings()
    pairs = stress_pairs(Path(netlist).read_text(), (ROOT / "spice/sar_adc.spice").read_text())
    table = simulation.simulate(folder, "startup", deck(header, netlist, folder, vdd, vref, pairs))
    times = timeline()

    start, restart = times["start"], times["restart"]
    first, reference, before_reset, after_reset = codes_at(
        table, [start + FRAME + 10e-9, start + 2 * FRAME + 10e-9, start + 3 * FRAME + 10e-9, restart + FRAME + 10e-9], vdd)
    worst, where = largest_stress(table, pairs)
    peak = max(float(table["v(xadc.top_p)"].max()), float(table["v(xadc.top_n)"].max()))
    ramp = table["time"] <= RELEASE
    startup_peak = max(float(table["v(xadc.top_p)"][ramp].max()), float(table["v(xadc.top_n)"][ramp].max()))

    print(f"first conversion after power-up: code {first}, the same input again {reference}")
    print(f"near full scale: code {before_reset}, after the reset in cycle {RESET_CYCLE} {after_reset}")
    print(f"largest stress across {where[0]} and {where[1]}")
    print(f"first_code = {first}")
    print(f"first_code_error_lsb = {first - reference}")
    print(f"reset_code_error_lsb = {after_reset - before_reset}")
    print(f"stress_ratio = {worst / vdd:.4f}")
    print(f"top_plate_peak_v = {peak:.4f}")
    print(f"top_plate_startup_peak_v = {startup_peak:.4f}")

    wrong = code_errors(first, reference, before_reset, after_reset)
    if wrong:
        raise SystemExit("wrong codes: " + "; ".join(wrong))


def code_errors(first, reference, before_reset, after_reset):
    """What is wrong with the four codes, if anything. The settled codes must sit near the
    nominal ones, within the range budget (gain down to 1.43/1.5) and a few LSB."""
    wrong = []
    for name, code, volts in (("full scale", reference, START_INPUT), ("near full scale", before_reset, RESET_INPUT)):
        nominal = expected_code(volts)
        if abs(code - nominal) > 0.05 * abs(nominal - 512) + 4:
            wrong.append(f"{name}: code {code} against {nominal} nominal")
    if abs(first - reference) > CODE_TOLERANCE:
        wrong.append(f"first conversion {first} against {reference}")
    if abs(after_reset - before_reset) > CODE_TOLERANCE:
        wrong.append(f"conversion after the reset {after_reset} against {before_reset}")
    return wrong


if __name__ == "__main__":
    main()
