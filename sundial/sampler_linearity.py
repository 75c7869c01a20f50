"""Sampler linearity bench: both samplers on their loads hold a near-Nyquist tone once a frame."""

import numpy as np

from sundial.simulation import FRAME, PERIOD, control_lines, include_lines, settings, simulate
from sundial.linearity import coherent_bin, tone_figures

# Record
# A bin coprime with the record folds harmonics 2 to 5 onto bins of their own, apart from the
# tone and DC, in any record of 10 frames or more.
FRAMES = 64
TONE_BIN = coherent_bin(FRAMES, 0.48)
DROPPED = 2
HARMONICS = 5

# Tone: -0.5 dBFS of the nominal 1.5 V full scale, so 1.416 V differential peak
COMMON_MODE = 0.75
AMPLITUDE = 0.708

# Bench timing
RAMP = 50e-9
FIRST_FRAME = 100e-9
EDGE = 0.2e-9
HOLD_READ = 10e-9

UNITS = 513
COLUMNS = ("time", "v(top_p)", "v(top_n)")


def read_times(first_frame, frames):
    """Once a frame, in the hold after SAMPLE falls at the start of cycle 6."""
    return first_frame + FRAME * np.arange(frames) + 6 * PERIOD + EDGE + HOLD_READ


def deck(header, netlist, folder, vdd, vref, frames, tone_bin):
    frequency = tone_bin / (frames * FRAME)
    stop = read_times(FIRST_FRAME, DROPPED + frames)[-1] + 5e-9
    saved = " ".join(COLUMNS[1:])
    return f"""* sampler linearity bench
{include_lines(header, netlist)}

* supplies and reference
vsupply vdd_src 0 pwl(0 0 {RAMP:.3e} {vdd})
rsupply vdd_src vdd 1
vreference vref_src 0 pwl(0 0 {RAMP:.3e} {vref})
rreference vref_src vref 10

* tone in anti-phase, 200 ohm per side
vin_p inp_src 0 sin({COMMON_MODE} {AMPLITUDE} {frequency:.9e} 0 0 0)
vin_n inn_src 0 sin({COMMON_MODE} {AMPLITUDE} {frequency:.9e} 0 0 180)
rin_p inp_src inp 200
rin_n inn_src inn 200

* SAMPLE high in cycles 1 to 5 of each frame, with the logic bridge's edges
vsample sample_src 0 pulse(0 {vdd} {FIRST_FRAME + PERIOD:.5e} {EDGE:.1e} {EDGE:.1e} {5 * PERIOD - EDGE:.5e} {FRAME:.5e})
rsample sample_src sample 50

xsample_p vdd 0 sample inp top_p bootstrap_switch
xsample_n vdd 0 sample inn top_n bootstrap_switch

* array loads
* Every bank stays at VREF from sampling through the hold, so each array is one lumped
* capacitor of its {UNITS} units (with the dummy) and their perimeter, plus the estimated top-plate wiring.
xarray_p top_p vref sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF={UNITS} m={UNITS}
xarray_n top_n vref sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF={UNITS} m={UNITS}
cwire_top_p top_p 0 15f
cwire_top_n top_n 0 15f

* clamp released, comparator held in reset by its clock gate
xclamp vdd 0 vdd top_p top_n top_clamp
xgate vdd 0 0 0 comp_clk clock_gate
xcomparator vdd 0 comp_clk top_p top_n out_p out_n comparator
xlatch vdd 0 out_p out_n q qb sr_latch
cwire_clk comp_clk 0 5f
cwire_outp out_p 0 2f
cwire_outn out_n 0 2f

* The step is limited to 1 ns, which keeps the run near a minute. Against a limit of 0.2 ns
* with reltol=1e-5 it moved THD by less than 1 dB at -91 dBc.
.options reltol=1e-4
.save {saved}
.tran 0.1n {stop:.5e} 0 1n

{control_lines(folder / "sampler_linearity.txt", saved)}
"""


def held_values(table, times):
    """The differential top-plate voltage at each time, from a table of the run."""
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise SystemExit(f"the table has no {', '.join(missing)}")
    time = table["time"]
    # Times are written with seven digits, so two points at an edge can share one.
    if time.size < 2 or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise SystemExit("the table's time does not rise")
    times = np.asarray(times, dtype=float)
    if times.min() < time[0] or times.max() > time[-1]:
        raise SystemExit(f"the run covers {time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns, "
                         f"not the hold at {times.max() * 1e9:.1f} ns")
    difference = table["v(top_p)"] - table["v(top_n)"]
    return np.interp(times, time, difference)


def sampler_distortion(folder, header, netlist, vdd, vref, frames=FRAMES, tone_bin=TONE_BIN):
    """Figures of the held values over a coherent record of `frames` frames holding `tone_bin` periods."""
    table = simulate(folder, "sampler_linearity", deck(header, netlist, folder, vdd, vref, frames, tone_bin))
    held = held_values(table, read_times(FIRST_FRAME, DROPPED + frames)[DROPPED:])
    figures = tone_figures(held, tone_bin, HARMONICS)
    figures["held_peak_v"] = float(np.max(np.abs(held - held.mean())))
    return figures


def main():
    folder, header, netlist, vdd, vref = settings()
    figures = sampler_distortion(folder, header, netlist, vdd, vref)
    printed = [figures["thd_dbc"], figures["sfdr_db"], *figures["harmonic_dbc"].values(), figures["sndr_db"]]
    if not np.all(np.isfinite(printed)):
        raise SystemExit(f"a figure is not finite: {printed}")
    frequency = TONE_BIN / (FRAMES * FRAME)
    print(f"tone at {frequency / 1e6:.5f} MHz, bin {TONE_BIN} of {FRAMES} frames, harmonics at bins "
          + ", ".join(f"{where} (HD{order})" for order, where in figures["harmonic_bins"].items()))
    print(f"thd_dbc = {figures['thd_dbc']:.2f}")
    print(f"sfdr_db = {figures['sfdr_db']:.2f}")
    for order, level in figures["harmonic_dbc"].items():
        print(f"hd{order}_dbc = {level:.2f}")
    print(f"sndr_db = {figures['sndr_db']:.2f}")
    print(f"held_peak_v = {figures['held_peak_v']:.4f}")
    print(f"record_frames = {FRAMES}")


if __name__ == "__main__":
    main()
