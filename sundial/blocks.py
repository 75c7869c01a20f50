"""Block simulations for the converter's behavioural model, at the run's own corner and sample."""

import functools
import importlib.util
import re
from pathlib import Path

import numpy as np

from sundial.simulation import PERIOD, ROOT, include_lines, pwl, run_deck, simulate

# Offset search of the offset bench
SEARCH_LIMIT = 40e-3
SEARCH_STEPS = 13
SEARCH_EDGE = 39.9e-3

OFFSET_DECK = ROOT / "benches" / "comparator_offset.sp"
NOISE_DECK = ROOT / "benches" / "comparator_noise.sp"
NOISE_POST = ROOT / "benches" / "comparator_noise_post.py"

# Frame timing of the array runs
FRAME_START = 100e-9
DRIVE_DELAY = 2.5e-9
DRIVE_EDGE = 0.2e-9
CLOCK_DELAY = PERIOD / 2
BANKS = tuple(range(8, -1, -1))

# Top-plate run
# The steps are two cycles apart so that each one settles before the next. The known capacitor
# steps right after bank 8, while the top plate sits near mid level.
STEP_SPACING = 2 * PERIOD
KNOWN_CAP = 100e-15
STEP_ORDER = (8, "known", 7, 6, 5, 4, 3, 2, 1, 0)

# Hold run: P at HOLD_INPUT, N at 0 V
HOLD_INPUT = 1.5
HOLD_READ = 27.5e-9
DROOP_SPAN = 300e-9


def fresh_folder(folder, name):
    # A result left by an earlier run must not stand in for this one.
    path = Path(folder).resolve() / name
    path.mkdir(parents=True, exist_ok=True)
    for old in path.glob("*.txt"):
        old.unlink()
    return path


def level_at(table, name, time):
    if name not in table:
        raise SystemExit(f"the table has no column {name}")
    times = table["time"]
    if not times[0] <= time <= times[-1]:
        raise SystemExit(f"the run does not reach {time * 1e9:.2f} ns")
    return float(np.interp(time, times, table[name]))


# Comparator offset

def offset_circuit():
    """The offset bench's circuit, without its title line and its search."""
    body = OFFSET_DECK.read_text().split("\n", 1)[1]
    circuit, found, _ = body.partition("\n.control\n")
    if not found or "vcommon common 0" not in circuit or "xdut " not in circuit:
        raise SystemExit(f"{OFFSET_DECK}: no circuit ahead of its .control block")
    return circuit.strip("\n")


def offset_deck(header, netlist, common_modes):
    searches = []
    for index, mode in enumerate(common_modes):
        searches.append(f"""
* common mode {mode:.6g} V
alter vcommon dc = {mode:.6e}
let low = {-SEARCH_LIMIT:.6e}
let high = {SEARCH_LIMIT:.6e}
repeat {SEARCH_STEPS}
  let middle = (low + high) / 2
  let half_input = middle / 2
  alter vhalf_p dc = $&half_input
  alter vhalf_n dc = $&half_input
  tran 10p 9n 0 50p
  let last = length(v(outp)) - 1
  let decision = v(outp)[last] - v(outn)[last]
  set outcome = "$&decision"
  setplot const
  destroy all
  echo "{index} $&middle $outcome" >> offset_steps.txt
  if $outcome > 0
    let high = middle
  else
    let low = middle
  end
end
""")

    # The circuit is the offset bench's own, so that a seed draws the same mismatch.
    return f"""* comparator offset against common mode, one mismatch draw
{include_lines(header, netlist)}
{offset_circuit()}

.control
set num_threads=1
save v(outp) v(outn)

* bisection over +-40 mV in 13 steps, each one evaluation from reset, every step recorded
{"".join(searches)}
quit
.endc
.end
"""


def read_steps(path, count):
    """Middle and decision of every step of COUNT searches, from the deck's record."""
    if not path.exists():
        raise SystemExit(f"{path}: ngspice wrote no search record")
    searches = [[] for _ in range(count)]
    for line in path.read_text().split("\n"):
        if not line.strip():
            continue
        try:
            index, middle, decision = line.split()
            index, middle, decision = int(index), float(middle), float(decision)
        except ValueError:
            raise SystemExit(f"{path}: unreadable line {line!r}")
        if not 0 <= index < count or not np.isfinite([middle, decision]).all():
            raise SystemExit(f"{path}: line out of range {line!r}")
        searches[index].append((middle, decision))
    for index, steps in enumerate(searches):
        if len(steps) != SEARCH_STEPS:
            raise SystemExit(f"{path}: search {index} has {len(steps)} steps, not {SEARCH_STEPS}")
    return searches


def bisection_offset(steps, vdd):
    """Offset (V) from one search. A positive decision means that the offset lies below the middle."""
    low, high = -SEARCH_LIMIT, SEARCH_LIMIT
    for number, (middle, decision) in enumerate(steps):
        expected = (low + high) / 2
        if abs(middle - expected) > 1e-7 + 1e-5 * abs(expected):
            raise SystemExit(f"step {number} tried {middle * 1e3:.5f} mV, not {expected * 1e3:.5f} mV")
        # A split still regenerating at the end of the run counts by its sign, as in the offset
        # bench, but one under 1% of VDD has not begun to regenerate and its sign is noise.
        if abs(decision) < vdd / 100:
            raise SystemExit(f"step {number} at {middle * 1e3:.5f} mV left the outputs {decision * 1e3:.3f} mV apart")
        if decision > 0:
            high = middle
        else:
            low = middle

    offset = (low + high) / 2
    if abs(offset) >= SEARCH_EDGE:
        raise SystemExit(f"offset {offset * 1e3:.2f} mV at the end of the search range")
    return offset


def comparator_offsets_mv(folder, header, netlist, vdd, common_modes):
    """Offset (mV) at each common mode, by the offset bench's bisection, all in one run."""
    common_modes = [float(mode) for mode in common_modes]
    if not common_modes:
        raise SystemExit("no common mode to search")
    work = fresh_folder(folder, "offset")
    run_deck(work, "offset", offset_deck(header, netlist, common_modes))
    searches = read_steps(work / "offset_steps.txt", len(common_modes))
    return np.array([bisection_offset(steps, vdd) * 1e3 for steps in searches])


# Comparator noise

@functools.cache
def noise_post():
    spec = importlib.util.spec_from_file_location("comparator_noise_post", NOISE_POST)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def noise_deck(header, netlist, common_mode):
    """The noise bench's own deck at one common mode, on this run's header and netlist."""
    body = NOISE_DECK.read_text().split("\n", 1)[1]
    body, count = re.subn(r"(?m)^\.param vcm=\S+$", f".param vcm={common_mode:.6g}", body)
    if count != 1:
        raise SystemExit(f"{NOISE_DECK}: {count} lines set vcm, not one")
    return f"""* comparator noise at {common_mode:.6g} V common mode, from the noise bench's deck
{include_lines(header, netlist)}
{body}"""


def nominal_header(header, folder):
    """A copy of the header with device mismatch switched off."""
    text, count = re.subn(r"(?m)^\.param MC_MM_SWITCH=\S+$", ".param MC_MM_SWITCH=0", Path(header).read_text())
    if count != 1:
        raise SystemExit(f"{header}: {count} lines set MC_MM_SWITCH, not one")
    path = folder / "header_nominal.spice"
    path.write_text(text)
    return path


def comparator_noise_mv(folder, header, netlist, vdd, common_modes):
    """Input-referred noise (mV rms) at each common mode, by the noise bench's deck and reduction.

    The deck runs without device mismatch. Its transient must decide a +-1 mV input both ways and
    its held pair must carry currents within 5% of each other, which a sample's offset of several
    mV breaks. The noise itself moved by 1.6% with mismatch at tt_27C_1v80 and 0.75 V (seed 2, its
    transient input shifted by that sample's 8.5 mV offset). The deck measures one common mode
    and writes fixed file names, so each common mode takes its own run.
    """
    common_modes = [float(mode) for mode in common_modes]
    if not common_modes:
        raise SystemExit("no common mode to simulate")
    work = fresh_folder(folder, "noise")
    header = nominal_header(header, work)
    noise = []
    for index, mode in enumerate(common_modes):
        point = fresh_folder(work, f"vcm_{index}")
        run_deck(point, "noise", noise_deck(header, netlist, mode))
        try:
            figures = noise_post().noise_figures(point)
        except (OSError, ValueError) as error:
            raise SystemExit(f"noise at {mode:g} V: {error}")
        noise.append(figures["noise_mv"])
    return np.array(noise)


# Top plate

def step_edges():
    """Register edge of each step of STEP_ORDER, and the edge after the last."""
    return FRAME_START + 7 * PERIOD + STEP_SPACING * np.arange(len(STEP_ORDER) + 1)


def array_deck(header, netlist, vdd, vref):
    edges = step_edges()
    drives = []
    for edge, step in zip(edges, STEP_ORDER):
        start = edge + DRIVE_DELAY
        if step == "known":
            drives.append(f"vknown known 0 pwl(0 0 {start:.6e} 0 {start + DRIVE_EDGE:.6e} {vref})")
        else:
            drives.append(f"vd{step} d{step} 0 pwl(0 0 {start:.6e} 0 {start + DRIVE_EDGE:.6e} {vdd})")
    sample = pwl([0, FRAME_START + PERIOD, FRAME_START + PERIOD + DRIVE_EDGE, FRAME_START + 6 * PERIOD,
                  FRAME_START + 6 * PERIOD + DRIVE_EDGE], [0, 0, vdd, vdd, 0])
    drive_lines = "\n".join(drives)

    return f"""* top plate of one side: bank steps, capacitance and settling
{include_lines(header, netlist)}

* supplies
vsupply vdd_source 0 pwl(0 0 20n {vdd})
rsupply vdd_source vdd 1
vreference vref_source 0 pwl(0 0 20n {vref})
rreference vref_source vref 10

* input at full scale, rising after the supplies so that the top plate starts near 0 V
* Sampled at mid level, the top plate would go below ground after bank 7. From full scale it
* falls through about twice each decision's common mode and ends some 60 mV above ground.
vinput input_source 0 pwl(0 0 50n 0 51n {vref})
rinput input_source input 200

* sampling in cycles 1 to 5
vsample sample_source 0 pwl({sample})
rsample sample_source sample 50

xsampler vdd 0 sample input top bootstrap_switch
xarray vdd vref 0 top d8 d7 d6 d5 d4 d3 d2 d1 d0 cdac

* released clamp, comparator in reset, its other input on a matching load
* The load floats at 0.75 V as the other top plate would, so that the charge the comparator
* puts on both inputs while its tail node settles leaves the difference alone.
xclamp vdd 0 vdd top load top_clamp
xcomparator vdd 0 0 top load outp outn comparator
xlatch vdd 0 outp outn q qb sr_latch
vload load_source 0 0.75
rload load_source load 1g
xload load 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1

* bank drives and the known capacitor, two cycles apart
* The known capacitor is ideal and steps up, so that the top plate stays above ground.
cknown top known {KNOWN_CAP:.4e}
{drive_lines}

.options trtol=1 reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save top load
tran 0.05n {edges[-1] + 1e-9:.6e} 0 0.2n
wrdata top_plate.txt v(top) v(load)
quit
.endc
.end
"""


def array_figures(table, vref):
    """Bank weights and capacitances, and the settling at each clock edge, from the top-plate run.

    A step is the top plate at the register edge after it less the top plate at its own edge.
    The ideal known capacitor's step gives the whole top-plate capacitance, C_known VREF / step,
    and a bank's capacitance is its step times that over VREF. The array's total is the banks
    plus the dummy unit, taken as bank 0's value. The parasitic is what remains of the whole once
    the array and the known capacitor are taken off, and the weights are referred to the top
    plate without the known capacitor. Settling is read on the difference of the two comparator
    inputs, at the clock edge against the next register edge.
    """
    edges = step_edges()
    levels = [level_at(table, "v(top)", edge) for edge in edges]
    steps = dict(zip(STEP_ORDER, np.diff(levels)))
    difference = [level_at(table, "v(top)", time) - level_at(table, "v(load)", time)
                  for time in np.concatenate([edges[1:], edges[:-1] + CLOCK_DELAY])]
    settling = dict(zip(STEP_ORDER, np.subtract(difference[len(STEP_ORDER):], difference[:len(STEP_ORDER)])))

    if not steps["known"] > 0:
        raise SystemExit(f"the known capacitor moved the top plate by {steps['known'] * 1e3:.3f} mV, not up")
    for bank in BANKS:
        if not steps[bank] < 0:
            raise SystemExit(f"bank {bank} moved the top plate by {steps[bank] * 1e3:.3f} mV, not down")

    whole = KNOWN_CAP * vref / steps["known"]
    capacitance = np.array([-steps[bank] * whole / vref for bank in BANKS])
    array = capacitance.sum() + capacitance[-1]
    plate = whole - KNOWN_CAP
    return {
        "weights": capacitance / plate,
        "c_total_f": float(array),
        "c_parasitic_f": float(plate - array),
        "settling_mv": np.array([settling[bank] * 1e3 for bank in BANKS]),
    }


@functools.cache
def array_run(folder, header, netlist, vdd, vref):
    # top_plate and settling_mv share this run, made once for a given folder and corner.
    work = fresh_folder(folder, "top_plate")
    table = simulate(work, "top_plate", array_deck(header, netlist, vdd, vref))
    return array_figures(table, vref)


def top_plate(folder, header, netlist, vdd, vref):
    """Bank weights C_k / (C_total + C_p), bank 8 first, and the array and parasitic capacitance (F)."""
    figures = array_run(Path(folder), str(header), str(netlist), float(vdd), float(vref))
    return {"weights": figures["weights"].copy(), "c_total_f": figures["c_total_f"],
            "c_parasitic_f": figures["c_parasitic_f"]}


def settling_mv(folder, header, netlist, vdd, vref):
    """Settling left at the comparator's clock edge after each bank falls (mV, bank 8 first).

    A positive value means that the top plate has not yet fallen all the way.
    """
    figures = array_run(Path(folder), str(header), str(netlist), float(vdd), float(vref))
    return figures["settling_mv"].copy()


# Hold droop

def droop_times():
    """Times of the held and the returned reads."""
    held = FRAME_START + 6 * PERIOD + HOLD_READ
    return held, held + DROOP_SPAN


def droop_deck(header, netlist, vdd, vref):
    drives = []
    for bank in BANKS:
        fall = FRAME_START + (15 - bank) * PERIOD + DRIVE_DELAY
        back = FRAME_START + 16 * PERIOD + DRIVE_DELAY
        drives.append(f"vdp{bank} dp{bank} 0 pwl({pwl([0, fall, fall + DRIVE_EDGE, back - DRIVE_EDGE, back], [0, 0, vdd, vdd, 0])})")
    drives += [f"vdn{bank} dn{bank} 0 0" for bank in BANKS]
    drive_lines = "\n".join(drives)
    sample = pwl([0, FRAME_START + PERIOD, FRAME_START + PERIOD + DRIVE_EDGE, FRAME_START + 6 * PERIOD,
                  FRAME_START + 6 * PERIOD + DRIVE_EDGE], [0, 0, vdd, vdd, 0])
    held, returned = droop_times()

    return f"""* sampler hold droop, 1.5 V and 0 V inputs, the P side stepped as in a conversion
{include_lines(header, netlist)}

* supplies
vsupply vdd_source 0 pwl(0 0 20n {vdd})
rsupply vdd_source vdd 1
vreference vref_source 0 pwl(0 0 20n {vref})
rreference vref_source vref 10

* inputs, P rising after the supplies so that its top plate starts near 0 V
vinp inp_source 0 pwl(0 0 50n 0 51n {HOLD_INPUT})
vinn inn_source 0 0
rinp inp_source inp 200
rinn inn_source inn 200

* sampling in cycles 1 to 5
vsample sample_source 0 pwl({sample})
rsample sample_source sample 50

xsp vdd 0 sample inp topp bootstrap_switch
xsn vdd 0 sample inn topn bootstrap_switch
xdacp vdd vref 0 topp dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 cdac
xdacn vdd vref 0 topn dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cdac

* released clamp, comparator in reset
xclamp vdd 0 vdd topp topn top_clamp
xcomparator vdd 0 0 topp topn outp outn comparator
xlatch vdd 0 outp outn q qb sr_latch

* P banks fall at cycle 15-k and return at the next cycle 0
{drive_lines}

* The sampler bench's tolerances: with the defaults a droop of a few microvolts moved by tens
* of microvolts with the step limit.
.options trtol=1 reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save topp topn
tran 0.05n {returned + 5e-9:.6e} 0 0.5n
wrdata droop.txt v(topp) v(topn)
quit
.endc
.end
"""


def droop_figure(table):
    """Change of the differential top-plate voltage from the held read to the returned one (mV)."""
    held, returned = droop_times()
    before = level_at(table, "v(topp)", held) - level_at(table, "v(topn)", held)
    after = level_at(table, "v(topp)", returned) - level_at(table, "v(topn)", returned)
    return (after - before) * 1e3


def sampling_gain(table):
    """Held differential top-plate voltage over the differential input, at the held read.

    The switch's gate falls from the input plus VDD to ground when SAMPLE falls, so its
    overlap puts an input-dependent step on each top plate and the held difference comes
    out a little under the input. At a mismatch sample the two switches' own offset is
    counted in this ratio as well, which moved it by at most 0.01% in the model's three
    samples at each corner (clean-clone CI run of 74e76d7).
    """
    held, _ = droop_times()
    gain = (level_at(table, "v(topp)", held) - level_at(table, "v(topn)", held)) / HOLD_INPUT
    if not 0.9 < gain < 1.05:
        raise SystemExit(f"the top plates hold {gain:.4f} of the input, which no sampler gives")
    return gain


def hold_figures(folder, header, netlist, vdd, vref):
    """Droop and sampling gain from one hold run.

    droop_mv is the change of the held difference over 300 ns from just after sampling
    (mV, signed). The span holds all ten decisions and the return of the banks, and a
    positive value means that the held difference grew.
    """
    work = fresh_folder(folder, "droop")
    table = simulate(work, "droop", droop_deck(header, netlist, vdd, vref))
    return {"droop_mv": droop_figure(table), "sampling_gain": sampling_gain(table)}
