"""Converter bench: the analog core on transistors with the SAR logic in d_cosim.

Runs from the project root under signoff, which sets SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_VREF, SIGNOFF_PROCESS and
SIGNOFF_TEMP. Prints the figures as `name = value`.
"""

import os
from pathlib import Path

import numpy as np

from sundial import model
from sundial.linearity import LSB, line_fit
from sundial.logic_power import corner_liberty, logic_power_uw
from sundial.simulation import FRAME, PERIOD, ROOT, control_lines, include_lines, pwl, settings, simulate, \
    subcircuits

# DC levels in LSB of the nominal full scale, in the order converted. They span
# 90% of full scale and avoid 0 V. The ones at -252.5, 2.5 and 252.5 sit 1 to 3
# LSB inside codes 256, 512 and 768 with the array's gain (codes 0.5 to 0.7%
# wide, from Cp): above 256 and 512, below 768. So a slow N-side MSB bank shows
# at 256 and a slow P-side one at 768, where it flips the second decision.
# The last is the 99% level for the top-plate peak and is not fitted.
LEVELS_LSB = [-460.0, -252.5, -101.0, 2.5, 130.0, 252.5, 380.0, 460.0, 506.9]
FITTED = 8

# Bench timing
RAMP = 50e-9
RESET_RELEASE = 150e-9
# The register leaves reset through two flops, so cycle 0 of the first frame is
# the second clock edge after release (clock edges cross at 16.125 + 31.25 n ns).
FIRST_FRAME = 16.125e-9 + 6 * PERIOD


# Blocks of the power split, by the sar_adc cell that holds them. The comparator, its latch
# and the clock gate are on VDD_COMP and are measured at its own source.
SUPPLY_BLOCKS = {"bootstrap_switch": "samplers", "top_clamp": "samplers", "cdac": "bank_drivers"}
BLOCK_CURRENTS = {"samplers": "samplers_current", "bank_drivers": "bank_drivers_current"}

# The split must close on the VDD power within this, in uW. What it leaves out (junction and
# GIDL leakage of the VDD devices, and reactive currents, which average to the charge change
# over the span) is a few nW.
SPLIT_TOLERANCE_UW = 0.05

# node voltages for the timing diagram
TIMING_NODES = ["clk", "rst_n", "sample", "compare", "xadc.comp_clk", "xadc.xarray_p.bottom8",
                "xadc.top_p", "xadc.top_n", "valid"]


def frame_starts(first, count):
    return first + FRAME * np.arange(count)


def supply_devices(cells, supply="vdd"):
    """Kit transistors inside xadc with their drain or source on the bench's VDD, by block.

    Each is (block, ngspice name, sign), and sign times the device's drain current in
    ngspice's own frame gives the current it draws from VDD (supply_current_steps).
    Capacitors, and transistors with only their gate or body on VDD, draw no average current
    there and are passed over. Any other element on VDD fails.
    """
    ports, elements = cells["sar_adc"]
    found = []

    def walk(elements, nodes, path, block):
        for element in elements:
            name, words = element[0].lower(), [word.lower() for word in element[1:]]
            model = next((word for word in words if word in cells or word.startswith("sky130_fd_pr__")), None)
            if model is None:
                if supply in (nodes.get(word) for word in words[:2]) and name[0] != "c":
                    raise SystemExit(f"{'.'.join(path + [name])} is on VDD and is neither a device nor a capacitor")
                continue
            connected = [nodes.get(word, ".".join(path + [word])) for word in words[:words.index(model)]]
            if model in cells:
                inner_ports, inner = cells[model]
                walk(inner, dict(zip(inner_ports, connected)), path + [name], block or SUPPLY_BLOCKS.get(model, model))
                continue
            if supply not in connected or "cap_" in model:
                continue
            if "_nfet_" not in model and "_pfet_" not in model:
                raise SystemExit(f"{'.'.join(path + [name])} ({model}) is on VDD and is not a transistor")
            if block not in BLOCK_CURRENTS:
                raise SystemExit(f"{'.'.join(path + [name])} is on VDD inside {block}, which the power split lacks")
            drain, _, source, _ = connected
            polarity = -1 if "_pfet_" in model else 1
            if (drain == supply) != (source == supply):
                sign = polarity if drain == supply else -polarity
                found.append((block, f"m.{'.'.join(path + [name])}.m{model}", sign))

    walk(elements, dict(zip(ports, core_nodes("vdd_comp"))), ["xadc"], None)
    return found


def supply_current_steps(devices):
    """ngspice lines that add up each block's current from VDD.

    ngspice gives [id] as the drain current of the device taken as an nfet and in the mode it
    is in, so its sign flips whenever drain and source trade places (vds below zero). The
    product with sign(vds) is the current into the drain, and within a few nW of the static
    current of its source and body together.
    """
    lines = [f"let {vector} = 0 * time" for vector in BLOCK_CURRENTS.values()]
    for block, name, sign in devices:
        vector = BLOCK_CURRENTS[block]
        lines.append(f"let {vector} = {vector} + ({sign}) * @{name}[id] * ((@{name}[vds] ge 0) - (@{name}[vds] lt 0))")
    return "".join(line + "\n" for line in lines)


def deck(header, netlist, folder, vdd, vref, first_frame, devices=()):
    """The converter deck: supplies, sources, the core and the logic."""
    levels = np.array(LEVELS_LSB) * LSB
    # Each level is applied during cycle 0 of its frame, after the arrays reset.
    times, plus, minus = [0.0], [0.75], [0.75]
    for start, level in zip(frame_starts(first_frame, len(levels)), levels):
        edge = start + 3e-9
        times += [edge, edge + 1e-9]
        plus += [plus[-1], 0.75 + level / 2]
        minus += [minus[-1], 0.75 - level / 2]
    stop = first_frame + FRAME * (len(levels) + 1) + 20e-9

    written = " ".join([f"v({node})" for node in TIMING_NODES] + [f"v(d{bit})" for bit in range(9, -1, -1)]
                       + ["i(vsupply)", "i(vreference)", "i(vcomparator)"])
    saved = written + "".join(f"\n+ @{name}[id] @{name}[vds]" for _, name, _ in devices)
    if devices:
        written += " " + " ".join(BLOCK_CURRENTS.values())
    return f"""* converter bench
{include_lines(header, netlist)}

* supplies and reference
vsupply vdd_src 0 pwl(0 0 {RAMP:.3e} {vdd})
rsupply vdd_src vdd 1
vreference vref_src 0 pwl(0 0 {RAMP:.3e} {vref})
rreference vref_src vref 10

* comparator supply, sensed after the shared 1 ohm
vcomparator vdd vdd_comp 0

* inputs, 200 ohm per side
vin_p inp_src 0 pwl({pwl(times, plus)})
vin_n inn_src 0 pwl({pwl(times, minus)})
rin_p inp_src inp 200
rin_n inn_src inn 200

* reset, released after the supply ramp
vreset rst_src 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 1e-9:.4e} {vdd})
rreset rst_src rst_n 50

{core_lines(vdd, "vdd_comp")}

.save {saved}
* A step of up to 0.5 ns, where the default cap is the 0.1 ns print step. It ran the deck in
* 189 s against 339 s with the same codes, and moved the power by 0.2% (converter runs at every
* corner and sample, with and without the cap, in the design failures).
.tran 0.1n {stop:.4e} 0 0.5n

{control_lines(folder / "converter.txt", written, supply_current_steps(devices) if devices else "")}
"""


def core_nodes(comparator_supply):
    """Bench nodes on the ports of sar_adc, in order."""
    return ["vdd", comparator_supply, "0", "vref", "inp", "inn", "clk", "rst_n", "sample", "compare"] \
        + [f"dp{bit}" for bit in range(8, -1, -1)] + [f"dn{bit}" for bit in range(8, -1, -1)] + ["q", "qb"]


def core_lines(vdd, comparator_supply):
    """The bench clock, the analog core and the SAR register, on rst_n, inp and inn."""
    nodes = core_nodes(comparator_supply)
    return f"""* bench clock, 50 ohm
vclock clk_src 0 pulse(0 {vdd} {PERIOD / 2:.4e} 1n 1n {PERIOD / 2 - 1e-9:.4e} {PERIOD:.4e})
rclock clk_src clk 50

xadc {" ".join(nodes[:10])}
+ {" ".join(nodes[10:19])}
+ {" ".join(nodes[19:])} sar_adc

{logic_lines()}"""


def logic_lines():
    """The SAR register in d_cosim, with its bridges to the analog core."""
    outputs = "sample compare " + " ".join(f"dp{bit}" for bit in range(8, -1, -1)) + " " \
        + " ".join(f"dn{bit}" for bit in range(8, -1, -1)) + " " + " ".join(f"d{bit}" for bit in range(9, -1, -1)) + " valid"
    digital = " ".join(f"{name}_d" for name in outputs.split())
    # Bridge delays are set on purpose: 50 ps in, 2.5 ns clock to output (the
    # routed register's budget at the slow Liberty corner), 0.2 ns output edges.
    return f"""* SAR register
.model to_logic adc_bridge(in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=50p fall_delay=50p)
.model from_logic dac_bridge(out_low=0 out_high={{vdd}} out_undef={{0.5*vdd}} input_load=1f t_rise=200p t_fall=200p)
.model sar_register d_cosim(simulation="{ROOT}/build/cosim/sar_cosim.so" delay=2.5n)
ain [clk rst_n q qb] [clk_d rst_n_d q_d qb_d] to_logic
alogic [clk_d rst_n_d q_d qb_d] [{digital}] sar_register
aout [{digital}] [{outputs}] from_logic
cwire_q q 0 5f
cwire_qb qb 0 5f"""


def codes_at(table, times, vdd):
    """The code on data[9:0] at each time, from the bridge outputs."""
    codes = []
    for time in times:
        index = np.searchsorted(table["time"], time)
        if index >= table["time"].size:
            raise SystemExit(f"the run ended before {time * 1e9:.1f} ns")
        word = 0
        for bit in range(9, -1, -1):
            level = table[f"v(d{bit})"][index]
            if 0.2 * vdd < level < 0.8 * vdd:
                raise SystemExit(f"d{bit} is at {level:.2f} V at {time * 1e9:.1f} ns, neither 0 nor 1")
            word = word * 2 + int(level > vdd / 2)
        codes.append(word)
    return np.array(codes)


def average(table, name, start, stop):
    time, value = table["time"], table[name]
    inside = (time >= start) & (time <= stop)
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def supply_powers(table, span, vdd, vref):
    """Power from VDD, from VREF and from VDD_COMP alone, averaged over the span.

    VDD_COMP is fed from the bench supply through its own 0 V source, so its share is
    already inside the VDD figure.
    """
    supply = -average(table, "i(vsupply)", *span) * vdd
    reference = -average(table, "i(vreference)", *span) * vref
    comparator = average(table, "i(vcomparator)", *span) * vdd
    return supply, reference, comparator


def block_powers(table, span, vdd):
    """Power that the samplers and the bank drivers draw from VDD, averaged over the span."""
    return {block: average(table, vector, *span) * vdd for block, vector in BLOCK_CURRENTS.items()}


def split_gap_uw(parts, total):
    """How far the parts of the power split fall short of the total, in uW.

    A gap larger than SPLIT_TOLERANCE_UW either way means a block is missed or counted twice.
    """
    gap = total - sum(parts.values())
    if abs(gap) > SPLIT_TOLERANCE_UW:
        raise SystemExit(f"the power by block misses the total by {gap:.4f} uW, more than {SPLIT_TOLERANCE_UW} uW")
    return gap


def logic_liberty(vdd):
    """The kit Liberty nearest to this run's corner."""
    missing = [name for name in ("SIGNOFF_PROCESS", "SIGNOFF_TEMP") if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"{', '.join(missing)} not set: run this bench through signoff")
    try:
        return corner_liberty(os.environ["SIGNOFF_PROCESS"].lower(), float(os.environ["SIGNOFF_TEMP"]), vdd)
    except RuntimeError as error:
        raise SystemExit(f"logic power: {error}")


def main():
    folder, header, netlist, vdd, vref = settings()
    # chosen ahead of the run, so that a corner with no Liberty stops at once
    liberty = logic_liberty(vdd)
    cells = subcircuits("\n".join(Path(path).read_text() for path in
                                   (netlist, ROOT / "spice/cdac.spice", ROOT / "spice/sar_adc.spice")))
    devices = supply_devices(cells)
    table = simulate(folder, "converter", deck(header, netlist, folder, vdd, vref, FIRST_FRAME, devices))
    starts = frame_starts(FIRST_FRAME, len(LEVELS_LSB) + 1)
    # Frame k's code is on data[9:0] from the start of frame k+1.
    codes = codes_at(table, starts[1:] + 10e-9, vdd)
    levels = np.array(LEVELS_LSB) * LSB
    for level, code in zip(levels, codes):
        print(f"level {level * 1e3:+9.3f} mV  code {code:4d}")
    error, offset, gain = line_fit(levels[:FITTED], codes[:FITTED])

    span = (starts[1], starts[-1])
    supply, reference, comparator = supply_powers(table, span, vdd, vref)
    blocks = block_powers(table, span, vdd)
    conversions = len(LEVELS_LSB) - 1
    charge = -average(table, "i(vreference)", *span) * (span[1] - span[0]) / conversions
    # Top plates while the arrays return to VREF and the inputs are tracked
    # (cycles 0 to 5), against the higher of the old and the new input. The
    # first frame has no old input (its top plates come up from the reset clamp),
    # and the start-up bench covers it.
    peak, excess = 0.0, -np.inf
    for frame in range(1, len(LEVELS_LSB)):
        window = (table["time"] >= starts[frame]) & (table["time"] < starts[frame] + 6 * PERIOD)
        for side, sign in (("p", 1), ("n", -1)):
            top = table[f"v(xadc.top_{side})"][window].max()
            bound = 0.75 + max(sign * levels[frame - 1], sign * levels[frame]) / 2
            peak, excess = max(peak, top), max(excess, top - bound)

    print(f"line_error_lsb = {error:.4f}")
    print(f"offset_lsb = {offset:.4f}")
    print(f"gain_error_pct = {gain:.4f}")
    # the routed register, run at gate level with this run's decisions
    decisions = [[int(bit) for bit in f"{code:010b}"] for code in codes]
    logic = logic_power_uw(decisions, folder / "logic", liberty=liberty)
    total = (supply + reference) * 1e6 + logic
    parts = {"comparator": comparator * 1e6, "samplers": blocks["samplers"] * 1e6,
             "bank_drivers": blocks["bank_drivers"] * 1e6, "reference": reference * 1e6, "logic": logic}

    print(f"power_uw = {total:.3f}")
    print(f"analog_power_uw = {(supply + reference) * 1e6:.3f}")
    print(f"comparator_power_uw = {comparator * 1e6:.3f}")
    print(f"samplers_power_uw = {parts['samplers']:.3f}")
    print(f"bank_drivers_power_uw = {parts['bank_drivers']:.3f}")
    print(f"logic_power_uw = {logic:.3f}")
    print(f"logic_liberty: {Path(liberty).stem}")
    print(f"supply_power_uw = {supply * 1e6:.3f}")
    print(f"reference_power_uw = {reference * 1e6:.3f}")
    print(f"power_split_gap_uw = {split_gap_uw(parts, total):.4f}")
    print(f"top_plate_peak_v = {peak:.4f}")
    print(f"top_plate_excess_mv = {excess * 1e3:.3f}")
    print(f"vref_charge_pc = {charge * 1e12:.4f}")

    compare_with_model(folder, header, netlist, vdd, vref, levels[:FITTED], codes[:FITTED])


def compare_with_model(folder, header, netlist, vdd, vref, levels, codes):
    """The model's codes for the same levels, from block runs at this corner.

    A mismatch sample's block runs draw their devices in another order than this deck,
    so their offsets are not this converter's. The comparison is made without mismatch only.
    """
    if os.environ.get("SIGNOFF_SEED"):
        print("model comparison left out: a mismatch sample's block runs draw other devices")
        return
    # kT/C is left out here, so the temperature is not needed
    parameters = model.measure(folder, header, netlist, vdd, vref, temperature=None, dynamic=False)
    expected = model.dc_codes(parameters, levels)
    for level, code, modelled in zip(levels, codes, expected):
        print(f"level {level * 1e3:+9.3f} mV  transistors {code:4d}  model {modelled:4d}")
    print(f"model_sampling_gain = {parameters.sampling_gain:.6f}")
    print(f"model_error_lsb = {np.max(np.abs(codes - expected)):.0f}")


if __name__ == "__main__":
    main()
