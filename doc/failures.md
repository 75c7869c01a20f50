# Design failures

Each note gives what failed, its cause and the fix. Unless a note says otherwise, the figures
come from scratch runs of the block's own bench at the corner named.

## Comparator

**Offset moved by three times the latch PMOS mismatch at 0 V common mode (about 33 mV sigma of
shift).** In the first cut, with a wide tail and no integrating capacitance, the input pair left
saturation before the latch turned on, so its gain before regeneration was near 1. Each
integrating node now carries 150 fF of MIM, and the latch PMOS are 32/0.35.

**Regular-threshold latch PMOS turned on too late.** Their threshold of 0.9 to 1.1 V was reached
only after the pair had lost its gain at 0 V common mode. The latch PMOS are lvt with the well at
VDD.

**Losing output glitched to 0.4 V at ff_125C_1v98.** Both latch nodes rose to about 1.3 V before
the 1/0.5 NMOS split them. The latch NMOS are now 6/0.3, which leaves a 0.04 V glitch.

**Noise 1.01 mV at ff_125C_1v98 and 0 V common mode, over the 0.9 mV limit.** The 4 um tail
starved the pair. The tail is now 16 um, and the noise 0.82 mV with the pair's well on its common
source.

**Pair well on the common source cost noise and offset shift.** With the body tied to the tail
the pair's threshold drops, so near 0 V common mode it leaves saturation sooner and integrates
with less gain. With the well on the tail, scratch runs gave a worst noise of 0.82 mV, a sigma of
the offset shift from the latch PMOS of 2.0 mV at tt_27C_1v80 (by bisection) and 2.74 ns of delay
at ss_n40C_1v62 and 0.75 V. With the well at VDD the same bisection gave 1.6 mV, and the sign-off
run of 2026-12-19 gives 0.69 mV and 2.85 ns. Headroom at that corner is not the limit, so the
well is at VDD.

**Noise bench held the latch nodes at half their level, inverted.** The turn-on hold sources had
their nodes in the wrong order. Fixed in the deck.

**Offset shift across common mode is over the plan's 1.2 mV.** Scratch runs, bisecting the
offset with a 10 mV shift on one device's gate, give a sigma of 1.3 to 1.7 mV from the latch PMOS
alone over the four corners, with the pair's well at VDD. The shift scales as one over the square
root of the latch PMOS area, and 1 mV would need about five times the area, at a cost in power
and speed. It is the main input to the model's DNL, which is not built yet, so it stands as an
open risk to the model DNL row.

**Tail leaked about 10 uA in reset at ff_125C_1v98.** The lvt tail (16/0.35) conducts with its
gate at VDD, and the current flows on through the pair and the reset devices. Its reset-phase
current was 10.1 uA in a scratch copy of the delay bench. A regular-Vt tail alone (16/0.25) cut
it to 0.82 uA, but lowered the integration gain at ff_125C_1v98 and 0 V from 1.04 to 0.90, and
`comparator_noise` gave 0.79 mV there. The tail is now the lvt device with a regular-Vt switch
(16/0.15) in series above it. `comparator_delay` prints the comparator's own current in reset as
`reset_current_ua`: 0.94 uA at ff_125C_1v98, with delays of 1.0 to 3.7 ns over the four corners
(`signoff sim signoff/adc.toml comparator_delay --corner CORNER --samples 0` at each corner,
2026-12-20).

The three attempts below tried to raise the integration gain near 0 V common mode. Their
figures come from a scratch copy of the delay bench that also measures the gain as the noise
bench defines it, at 0 V and 0.75 V. None raised the gain at 0 V at every corner, so the offset
shift row is still missed and the design keeps the StrongArm core.

**Attempt 1, current-limited tail: gain stayed near 1 at 0 V.** An lvt tail of 4/1, 2/1, 1/1 or
0.5/1 (pair 16/0.35 or 48/0.35, 150 fF kept) limits the pair's current. At 0 V the gain was
1.59 at tt_27C_1v80, 2.05 at ss_n40C_1v62 and 1.09 at ff_125C_1v98 (4/1), against 2.42, 3.26 and
1.63 at 0.75 V, so the spread over common mode grew. With the current limited, the tail node sat
only 0.45 to 0.9 V above ground at 0 V, while the latch PMOS (lvt, well at VDD) turn on with the
integrating nodes at 0.33 to 0.75 V. The pair is therefore in triode at turn-on, whatever its
current. The latch current also comes through the tail, so the delay at ss_n40C_1v62 and 0.75 V
rose to 8.4 ns (4/1) and 13.8 ns (2/1).

**Attempt 2, latch PMOS wells on the tail or on their own sources: false turn-on.** Either
lowers the latch PMOS threshold below the pair's. Each drain-to-well junction then couples the
well's node into LP or LN. With the wells on the tail, the latch nodes rose to 5% of VDD 0.24 ns
after the edge, with the integrating nodes at 8 mV, so the measured gain was about 0 at every
corner. With the wells on the sources, the latch nodes followed the integrating nodes by about
two thirds, which raises the real trigger level instead of lowering it.

**Attempt 3, double-tail latch: the second stage triggers too late at 0 V.** The integrating
nodes (50 fF each) drove the gates of an NMOS-input latch whose nodes reset to VDD, fed by a
current-limited regular-Vt tail of 1 to 8 um at 0.5 um. The input NMOS sat either below or above
the cross-coupled NMOS, regular or lvt, 4 or 8 um wide. The gain at 0.75 V rose to 2.6 to 8.9,
but at 0 V it was 0.1 to 0.8 at ff_125C_1v98 and 0.4 to 2.4 at tt_27C_1v80 (2.5 to 5.7 at
ss_n40C_1v62). The second stage
only pulls a latch node down once the integrating nodes are 0.2 to 0.3 V above the NMOS
threshold (0.55 to 0.75 V), which is again the level of the pair's source at 0 V (0.61 to 0.91 V).
The losing output also glitched by up to 0.8 V.

**Offset shift row missed after the three attempts.** With the stacked tail,
`comparator_offset` gives a shift sigma of 1.37 mV at 0.75 V against the last decision, and
mean plus three sigma of 4.24 mV, against 1.2 mV (signoff sim signoff/adc.toml comparator_offset
--corner tt_27C_1v80 --samples 30, 2026-12-20). The lvt tail alone gave 1.25 mV sigma and
3.84 mV in the same command before the change. The seeds draw different devices once a device
is added, so the two agree within the spread of 30 samples. The other corners give 3.43 mV
(ss_n40C_1v62), 5.01 mV (ss_125C_1v62) and 4.86 mV (ff_125C_1v98), all at 0.75 V, with means of
0.08 to 0.13 mV. The remaining lever is the threshold order at 0 V. The latch must turn on well
below the pair's source level, which none of the three arrangements achieved without coupling or
delay.

**Noise stretch row still missed at ff_125C_1v98.** With the stacked tail the worst noise is
0.72 mV at 0 V (`comparator_noise` at ff_125C_1v98, 2026-12-20), against 0.6 mV. The integration
gain there is 0.99, so the released nodes' kT/C (0.58 mV) reaches the input undivided. It has
the same cause as the offset shift and waits on the same fix.

## Sampler and array

**Bottom plate of the boot capacitor held at VDD - 0.7 V.** The kit's pw2dn diode model gives
transient currents quantised to 2^-16 A, so the isolated p-well's junction never discharged.
The junction is now an estimated 40 fF capacitor in the schematic.

**Bottom plate dipped to about -0.25 V at turn-on.** The boosted gate charged from the boot
capacitor while its bottom plate floated. A delayed hold clamp (a NAND of SAMPLE with its
delayed copy, driving the hold device) now keeps the plate down until the gate has started.

**Gate above VDD + 5% at ss_n40C_1v62 during turn-off (1.19 x VDD).** Neither gate path conducted
while the boosted plate fell. Both gate devices are now lvt, with a moderate discharge device.

**Sampling instant moved about 1 ns with input level.** Delaying the gate control made the
turn-off edge depend on the boosted voltage. The gate control now follows SAMPLE directly, and
only the discharge clamp is delayed.

**Logic overshoot 5 to 16% above VDD inside the sampler.** Long-L delay stages and fast edges
rang on the internal nodes. The stages are now minimum length with MIM loads, the input stage is
sized for a fan-out of four, and the NAND inputs are ordered so that its inner node cannot fall
below ground.

**Sampler bench read 1.23 x VDD of stress.** The top plates started at the input in the
operating point and the VREF ramp lifted them to about 2 V. The bench inputs now rise after the
supplies. The same can happen in the converter at power-up when the input is present before VREF
rises. The converter bench leaves the first frame out of its top-plate figures for this reason.

**A droop of 1 uV printed as 0.** A measure keeps only seven digits. The benches now subtract a
coarse value first and measure the residual.

## SAR logic

**vlnggen wrote a hidden library and reported success after a Verilator failure.** It names its
output after a .v source, and the sources are .sv. The build script works in an empty folder,
requires exactly one library, renames it, and fails when Verilator fails.

**The reset test counted 31 unknown outputs over the whole run.** An `int x = f();` inside a
named block of an `always` is a static initialisation, done once at time 0. The variable is now
declared and then assigned.
