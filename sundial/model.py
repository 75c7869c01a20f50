"""Behavioural model of the converter, fed by block simulations at the same corner and sample."""

import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from sundial import blocks
from sundial.simulation import PERIOD, ROOT, settings
from sundial.linearity import BITS, CODES, tone_figures, coherent_bin, transition_linearity
from sundial.sampler_linearity import sampler_distortion

BOLTZMANN = 1.380649e-23
INPUT_COMMON_MODE = 0.75
BANKS = BITS - 1

# the tone of the SNDR figure, -0.5 dBFS of the nominal range, near Nyquist
TONE_PEAK = 1.416
RECORD = 8192
TONE_BIN = coherent_bin(RECORD, 0.485)

DRAWS = 100
DRAW_SEED = 20261220

# comparator noise is simulated at these common modes and interpolated
NOISE_LEVELS = np.array([0.0, 0.375, 0.75])

# the sampler's distortion, a shortened record of its own bench
SAMPLER_FRAMES = 16
SAMPLER_BIN = 7


@dataclass
class Parameters:
    """What the block runs give the model, bank 8 first, decision 1 first."""

    vref: float
    weights: np.ndarray          # each bank's top-plate step over VREF, C_k / (C_total + C_p)
    units: np.ndarray            # unit capacitors in each bank
    dummy_units: int
    unit_sigma: float            # relative sigma of one unit capacitor, from the kit
    offsets: np.ndarray          # comparator offset at each decision's common mode, volts
    noise: np.ndarray            # comparator input-referred noise there, volts rms
    settling: np.ndarray         # step left on the top plate at the next decision, volts
    droop: float                 # growth of the held difference per second, per volt of it
    sampling_gain: float         # held difference over the input difference
    sampled_noise: float         # differential kT/C, volts rms
    harmonics: dict = field(default_factory=dict)   # sampler harmonic k over the fundamental


# decisions

def decision_times():
    """Time of each decision after the sampling edge: the low half of cycles 6 to 15."""
    return (np.arange(BITS) + 0.5) * PERIOD


def common_modes(weights, vref, start=INPUT_COMMON_MODE):
    """Both top plates fall together, by half of each switched bank's step."""
    return start - 0.5 * vref * np.concatenate(([0.0], np.cumsum(weights)))


def convert(held, parameters, weights, rng=None):
    """SAR conversion of held differential inputs.

    weights is (..., 2, BANKS) for the P and N arrays, and weights[..., 0, k] broadcasts
    against held. With rng the comparator noise is drawn at every decision, without it the
    conversion is noiseless.
    """
    held = np.asarray(held, dtype=float)
    weights_p = weights[..., 0, :]
    weights_n = weights[..., 1, :]
    residue = held.copy()
    unsettled = np.zeros(held.shape)
    code = np.zeros(held.shape, dtype=int)
    times = decision_times()

    for step in range(BITS):
        # comparator, with its offset and noise at this common mode
        seen = residue + unsettled + parameters.droop * times[step] * held
        if rng is not None:
            seen = seen + parameters.noise[step] * rng.standard_normal(held.shape)
        higher_p = seen > parameters.offsets[step]
        code = 2 * code + higher_p

        if step == BITS - 1:
            break

        # the higher side drops one bank, which is still a little above its final value
        # at the next decision and has settled by the one after
        fall_p = parameters.vref * weights_p[..., step]
        fall_n = parameters.vref * weights_n[..., step]
        left = parameters.settling[step]
        residue = np.where(higher_p, residue - fall_p, residue + fall_n)
        unsettled = np.where(higher_p, left, -left)

    return code


# unit-capacitor mismatch

def draw_weights(parameters, draws, rng):
    """Bank weights of each draw, shape (draws, 2, BANKS).

    Each unit has its own draw, so a bank of n units moves by sigma / sqrt(n), and
    the whole array moves with the sum, which scales every weight. At a mismatch
    sample the measured weights already carry that sample's own draw, so the spread
    is counted about 1.4 times over, which errs on the safe side.
    """
    units = parameters.units.astype(float)
    banks = units + np.sqrt(units) * parameters.unit_sigma * rng.standard_normal((draws, 2, BANKS))
    dummy = parameters.dummy_units + np.sqrt(parameters.dummy_units) * parameters.unit_sigma \
        * rng.standard_normal((draws, 2, 1))
    nominal = units.sum() + parameters.dummy_units
    drawn = banks.sum(axis=-1, keepdims=True) + dummy
    return parameters.weights * (banks / units) * (nominal / drawn)


def nominal_weights(parameters):
    return np.stack([parameters.weights, parameters.weights])


# figures

def transitions(parameters, weights, span=1.8, steps=28):
    """Input of each code transition 1 .. CODES-1, by bisection on the noiseless conversion.

    The SAR's transfer is monotonic whatever the offsets (each decision splits its own
    interval), so bisection finds the lowest input that reaches each code.
    """
    draws = weights.shape[0]
    targets = np.arange(1, CODES)
    low = np.full((draws, targets.size), -span)
    high = np.full((draws, targets.size), span)
    for _ in range(steps):
        middle = 0.5 * (low + high)
        reached = convert(middle, parameters, weights[:, None, :, :]) >= targets
        high = np.where(reached, middle, high)
        low = np.where(reached, low, middle)
    if np.any(high >= span) or np.any(low <= -span):
        raise SystemExit("a transition lies outside the bisection span")
    return 0.5 * (low + high)


def linearity(parameters, weights):
    """DNL and INL of each draw, in LSB, shape (draws, CODES - 2)."""
    curves = [transition_linearity(levels) for levels in transitions(parameters, weights)]
    return np.array([dnl for dnl, _ in curves]), np.array([inl for _, inl in curves])


def tone(parameters, rng, record=RECORD, tone_bin=TONE_BIN, peak=TONE_PEAK):
    """The held differential samples of a coherent tone, with the sampler's gain, distortion and kT/C."""
    phase = 2 * np.pi * tone_bin * np.arange(record) / record + 0.3
    held = peak * np.sin(phase)
    for order, level in parameters.harmonics.items():
        # the harmonic in phase with the fundamental: T_k(sin x) = cos(k x - k pi / 2)
        held = held + level * peak * np.cos(order * phase - order * np.pi / 2)
    return parameters.sampling_gain * held + parameters.sampled_noise * rng.standard_normal(record)


def spectrum(parameters, weights, rng):
    """Codes of the tone for each draw, shape (draws, RECORD), and their SNDR."""
    codes = np.array([convert(tone(parameters, rng), parameters, drawn, rng) for drawn in weights])
    return codes, np.array([tone_figures(record, TONE_BIN)["sndr_db"] for record in codes])


# kit statistics

def unit_capacitor():
    """Width and length of the array's unit capacitor, and each bank's unit count, from the netlist."""
    text = (ROOT / "spice/cdac.spice").read_text()
    units = np.zeros(BANKS, dtype=int)
    size = set()
    for bank, width, length in re.findall(
            r"(?im)^xcap(\d)_\d+\s+top\s+bottom\d\s+sky130_fd_pr__cap_mim_m3_1\s+w=([\d.]+)\s+l=([\d.]+)", text):
        units[int(bank)] += 1
        size.add((float(width), float(length)))
    dummies = len(re.findall(r"(?im)^xdummy\w*\s+top\s+vref\s+sky130_fd_pr__cap_mim_m3_1", text))
    if len(size) != 1 or np.any(units == 0) or dummies == 0:
        raise SystemExit(f"spice/cdac.spice: unexpected array (units {units.tolist()}, sizes {size}, dummies {dummies})")
    width, length = size.pop()
    return width, length, units[::-1], dummies


def kit_parameter(header, name):
    """A .param of the kit, from the files that the run's header includes."""
    for include in re.findall(r"(?im)^\.include\s+\"?([^\s\"]+)", Path(header).read_text()):
        path = Path(include)
        if not path.is_file():
            continue
        found = re.search(rf"(?im)^[+.]\s*(?:param\s+)?{name}\s*=\s*\{{?\s*([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)",
                          path.read_text())
        if found:
            return float(found.group(1))
    raise SystemExit(f"{name} is in none of the kit files that {header} includes")


def unit_sigma(header, width, length):
    """Relative sigma of one cap_mim_m3_1: sw_mm_cmim over the root of its drawn area plus dw."""
    matching = kit_parameter(header, "sw_mm_cmim")
    growth = kit_parameter(header, "sw_cap_mim_dw") * 1e6
    return matching / np.sqrt((width + growth) * (length + growth))


# block runs

def measure(folder, header, netlist, vdd, vref, temperature, dynamic=True):
    """Parameters of the model from this corner's and sample's block simulations.

    Without dynamic, the comparator noise, kT/C and the sampler's distortion are left
    at zero and not simulated, as the DC codes of the transistor comparison need none.
    """
    width, length, units, dummies = unit_capacitor()

    # The block runs that do not need the array's weights go alongside the array and offset
    # runs, each ngspice on one thread, in folders of their own.
    with ThreadPoolExecutor(max_workers=3) as pool:
        hold_run = pool.submit(blocks.hold_figures, folder, header, netlist, vdd, vref)
        if dynamic:
            # The noise runs have no device mismatch, because the noise deck's held pair cannot
            # balance a sample's offset of several millivolts. Mismatch moved it by 1.6% where
            # it was tried.
            noise_run = pool.submit(blocks.comparator_noise_mv, folder, header, netlist, vdd, NOISE_LEVELS)
            distortion_run = pool.submit(sampler_distortion, folder, header, netlist, vdd, vref,
                                         SAMPLER_FRAMES, SAMPLER_BIN)
        plate = blocks.top_plate(folder, header, netlist, vdd, vref)
        weights = np.asarray(plate["weights"], dtype=float)
        levels = common_modes(weights, vref)[:BITS]
        offsets = np.asarray(blocks.comparator_offsets_mv(folder, header, netlist, vdd, levels)) * 1e-3
        settling = np.asarray(blocks.settling_mv(folder, header, netlist, vdd, vref)) * 1e-3
        hold = hold_run.result()
        gain = hold["sampling_gain"]
        droop = hold["droop_mv"] * 1e-3 / blocks.DROOP_SPAN / (gain * blocks.HOLD_INPUT)
        if dynamic:
            noise = np.asarray(noise_run.result()) * 1e-3
            distortion = distortion_run.result()

    parameters = Parameters(
        vref=vref, weights=weights, units=units, dummy_units=dummies,
        unit_sigma=unit_sigma(header, width, length), offsets=offsets, noise=np.zeros(BITS),
        settling=settling, droop=droop, sampling_gain=gain, sampled_noise=0.0)
    if not dynamic:
        return parameters

    sampling = plate["c_total_f"] + plate["c_parasitic_f"]
    return replace(
        parameters,
        noise=np.interp(np.clip(levels, 0, None), NOISE_LEVELS, noise),
        sampled_noise=np.sqrt(2 * BOLTZMANN * (temperature + 273.15) / sampling),
        harmonics={order: 10 ** (level / 20) for order, level in distortion["harmonic_dbc"].items()})


def dc_codes(parameters, levels):
    """Noiseless codes of DC levels with the nominal arrays, for the transistor comparison."""
    held = parameters.sampling_gain * np.asarray(levels, dtype=float)
    return convert(held, parameters, nominal_weights(parameters))


def report(parameters):
    lines = [f"unit_sigma_pct = {parameters.unit_sigma * 100:.4f}",
             f"weight_sum = {parameters.weights.sum():.5f}",
             f"sampling_gain = {parameters.sampling_gain:.6f}",
             f"sampled_noise_mv = {parameters.sampled_noise * 1e3:.4f}"]
    for step in range(BITS):
        lines.append(f"decision {step + 1:2d}: offset {parameters.offsets[step] * 1e3:+8.4f} mV  "
                     f"noise {parameters.noise[step] * 1e3:.4f} mV rms")
    for order, level in sorted(parameters.harmonics.items()):
        lines.append(f"sampler harmonic {order}: {20 * np.log10(level):.1f} dBc")
    return "\n".join(lines)


def main():
    folder, header, netlist, vdd, vref = settings()
    if not os.environ.get("SIGNOFF_TEMP"):
        raise SystemExit("SIGNOFF_TEMP is not set: run this bench through signoff")
    temperature = float(os.environ["SIGNOFF_TEMP"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    parameters = measure(folder, header, netlist, vdd, vref, temperature)
    print(report(parameters))

    rng = np.random.default_rng([DRAW_SEED, seed])
    weights = draw_weights(parameters, DRAWS, rng)
    dnl, inl = linearity(parameters, weights)
    codes, sndr = spectrum(parameters, weights, rng)
    dnl_worst = np.abs(dnl).max(axis=1)
    inl_worst = np.abs(inl).max(axis=1)
    clipped = np.sum((codes == 0) | (codes == CODES - 1), axis=1)

    # the worst draws' curves and record, for the datasheet's plots
    np.savez_compressed(folder / "model_worst.npz", dnl=dnl[dnl_worst.argmax()], inl=inl[inl_worst.argmax()],
                        codes=codes[sndr.argmin()], tone_bin=TONE_BIN)

    print(f"draws = {DRAWS}")
    print(f"tone_bin = {TONE_BIN}")
    print(f"record = {RECORD}")
    print(f"dnl_lsb = {dnl_worst.max():.4f}")
    print(f"inl_lsb = {inl_worst.max():.4f}")
    print(f"sndr_db = {sndr.min():.3f}")
    print(f"sndr_median_db = {np.median(sndr):.3f}")
    print(f"clipped_samples = {clipped.max()}")


if __name__ == "__main__":
    main()
