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

**Attempt 4, latch PMOS at four times the area: the shift halves only at a power the
specification does not allow.** With the model built, the offset shift became its DNL and INL
(model DNL 1.49 LSB and INL 1.40 LSB at ss_125C_1v62 sample 1 in the sign-off run of
2026-12-20, against 0.8 and 1.0). Scratch runs on the schematic comparator at tt_27C_1v80, 30
seeds each (`signoff sim signoff/adc.toml comparator_offset --schematic --samples 30`), first
split the shift by device. With every device but the latch PMOS free of mismatch (the kit's
`mult` scales only the mismatch sigma) the shift sigma at 0.75 V is 1.24 mV, and with only the
latch PMOS and the pair free of it 0.12 mV, so the latch PMOS carry it all, as the plan says.
The baseline is 1.22 mV. Latch PMOS of 64/0.7 gave 1.05 mV, because the longer device turns
on later and the gain at 0 V falls, and latch NMOS of 12/0.6 gave 1.54 mV. Latch PMOS of 128/0.35 gave 0.73 mV (mean and three sigma
-2.08 to +2.28 mV), with 4.86 ns of delay at ss_n40C_1v62 and 0.75 V. Their gate load on LP and
LN raised the converter's analog power at tt_27C_1v80 from 56.9 to 80.1 uW on the schematic
comparator (`signoff sim signoff/adc.toml converter --schematic`), so the total with the routed
logic (74.2 uW) would be 154 uW against the limit of 150 uW, and more once extracted. The worst
of three seeds would still be near 0.8 LSB of DNL at ss_125C_1v62. The 32/0.35 latch PMOS are
kept, and the model's DNL and INL rows stand with the offset shift.

**Noise stretch row still missed at ff_125C_1v98.** With the stacked tail the worst noise is
0.72 mV at 0 V (`comparator_noise` at ff_125C_1v98, 2026-12-20), against 0.6 mV. The integration
gain there is 0.99, so the released nodes' kT/C (0.58 mV) reaches the input undivided. It has
the same cause as the offset shift and waits on the same fix.

**The latch nodes fell 0.16 V below ground as the comparator reset (1.08 x VDD).** When the
winner's latch node discharged through its 0.5 um switch, the cross-coupled devices dragged the
losing node, which had nothing but its own 0.5 um switch to hold it, below ground. That put the
latch and buffer PMOS gates VDD + 0.16 V from their wells at ff_125C_1v98 (1.06 to 1.08 x VDD at
tt_27C_1v80, ss_125C_1v62 and ff_125C_1v98 in the delay bench, 2026-12-20). A 2 um switch on LP
and LN held it to -50 mV but sped up the latch's collapse, and the outputs then rose 0.1 V over
VDD at ss_n40C_1v62. An NMOS of 0.5/0.15 between LP and LN, driven by CLKB, now shares the
winner's charge with the loser and holds both within -20 mV. At 2 um the output PMOS passed
the latch's fast collapse on to the outputs as a 0.1 V spike over VDD at ss_n40C_1v62, and at
1 um it is 0.06 V. The delay bench now prints the ratio for every pair of terminals of every
comparator device, with the same wire estimates between the cells as the analog core, and the
row comparator_stress holds it to 1.05: worst 1.040 at ss_n40C_1v62 (`signoff sim
signoff/adc.toml comparator_delay --corner CORNER --samples 0` at each corner, 2026-12-20), and
1.035 with the tail stop below (signoff sim, 2026-12-20).

The attempts below followed the ones above on the offset shift, now that the VDD plus 5% limit
is checked on every comparator device. Each ran in a scratch copy of the comparator (scratch
runs of copies of the delay and offset benches at the four corners, 2026-12-20) with a
10 mV source in series with one latch PMOS gate, which stands for that device's threshold
mismatch. The offset it moves at 0.75 V and at 1.46 mV common mode, per mV of the source, is the
sensitivity S, and the shift's sigma is the difference of the two times the latch PMOS pair's
sigma (4.6 mV for 32/0.35). The row needs the difference under 0.076 at every corner. The
comparator's schematic with the equalizer, before the tail stop below, gives 0.31
(tt_27C_1v80), 0.22 (ss_n40C_1v62), 0.34 (ss_125C_1v62) and 0.37 (ff_125C_1v98), with S at 0 V
of 0.38 to 0.73 and at 0.75 V of 0.16 to 0.36.

**Attempt 5, negative kick of the latch nodes: the difference fell by a tenth at most.** Two
MIM capacitors from an edge two inverters after CLKB, which also switched the tail on, kicked LP
and LN down. A 1 um kick (LP at -0.14 V) gave differences of 0.18 to 0.35, and a 2 um kick (LP
at -0.37 V, far over the stress limit) 0.15 to 0.31. With a 4 um tail and a 0.5 um pair they
were 0.16 to 0.39. A lower trigger also shortens the integration, so the gain at the trigger
fell as the kick grew. A kick beyond 0.05 x VDD cannot be kept in any case, because the latch
PMOS gates face their wells at VDD.

**Attempt 6, negative start of the integrating nodes: the difference fell by a third.** MIM
capacitors from the same edge onto DIP and DIN started them at -0.30 to -0.35 V (again far over
the stress limit). The gain at 0 V rose from 1.6 to 2.4 at tt_27C_1v80, and the differences were
0.12 to 0.26.

**Attempt 7, a biased tail: the difference rose at the hot fast corner.** With the tail's gate
on an ideal bias (scratch only) so that the pair's current is the same at both common modes, and
150 fF cut to 40 fF, the differences were 0.12 to 0.62. With a 0.5 um pair and a -0.16 V start of
DIP and DIN they were 0.12 (tt_27C_1v80), 0.18 (ss_125C_1v62) and 0.27 (ff_125C_1v98), and the
comparator took 11 ns at ss_n40C_1v62 and 0.75 V. Even a -0.42 V start left 0.10 to 0.19 at
ff_125C_1v98. A bias circuit is also outside the plan.

**Attempt 8, latch PMOS wells off VDD: no gain.** Wells held at an ideal 0.9 V or 1.2 V gave
differences of 0.20 to 0.34, as with the wells at VDD. Wells on their own sources or on the tail
couple the latch nodes to DIP, DIN or the tail at the edge, as in attempt 2.

**Attempt 9, other latch devices: no gain.** An lvt latch NMOS gave 0.22 to 0.33. Latch PMOS of
8, 16 and 64 um gave 0.23 to 0.41, so the difference does not fall with width and only area helps,
through the mismatch itself. A 1 um long latch PMOS gave up to 0.84, and with a regular-Vt one the offset near 0 V left
the ±40 mV search at ss_n40C_1v62. An NMOS pair cross-coupled on DIP and DIN drew a static current
through the tail once decided (565 uW at tt_27C_1v80) and did not decide at 0.75 V at
ss_n40C_1v62.

**Why the shift stays.** In the waveforms at tt_27C_1v80 with the biased tail, the integrated
difference just before the latch turns on is about the same at both ends of the range (3.2 and
3.6 mV per mV of input). At 0.75 V the pair stays saturated while the latch regenerates, and the
difference keeps growing. At 0 V the integrating nodes pass the pair's saturation edge (0.3 to
0.6 V) within 1 ns, the latch PMOS alone take 1 to 1.5 ns to bring LP and LN up, and the pair in
triode ties DIP and DIN together through the tail meanwhile, so the latch PMOS mismatch decides.
None of the arrangements above holds the pair saturated through the regeneration at 0 V. The
rows comparator_offset_shift_1 to _3, and with them the model's DNL and INL, stay open with the
figures of the sign-off run.

**The comparator drew 80 of the 95 uW of analog power at ff_125C_1v98.** Its integrating nodes
charged on to VDD after every decision, and the losing side's lvt latch PMOS then leaked from its
integrating node into the latch node held at ground for the rest of the half cycle. Per
decision, 3.4 pJ at ff_125C_1v98 in a scratch copy of the delay bench (2026-12-20), 1.2 pJ of it
after the outputs had switched. The lvt tail's gate is now DONE, a NAND of the two first buffers' outputs
(BP and BN), so the tail stops as soon as either side has decided, and the regular-Vt switch
above it still takes CLKB and cuts the tail's leakage in reset. The integrating nodes have
passed 1.5 V by then, so the capacitors were also cut from 150 to 75 fF of MIM. The converter
then draws 73.5 uW at ff_125C_1v98 against the row's 75 uW, of which 58.5 uW is the comparator
(`signoff sim signoff/adc.toml converter --corner ff_125C_1v98 --samples 0`, 2026-12-20), and
the noise at 0 V there is 0.64 mV.

**The first tail stop put its own nodes 0.14 V over VDD (1.089 x VDD).** It drove the tail switch
through a NOR of CLKB, OUTP and OUTN and an inverter. The delay bench's stress list had not yet
been given the new devices, so the first figures missed it. With them, the node between two
PMOS of the NOR's stack floated whenever CLKB and a decided output held both ends off, and
CLKB's rise lifted it to 1.76 V at ss_n40C_1v62. A NOR of OUTP and OUTN alone, with the lvt tail
as the stopped device, still let RUN rise 0.1 V over VDD as an output rose, because the NOR's
NMOS turn on only once the output is past their threshold. The NAND of BP and BN that replaced
it drives the tail's 5.6 um2 gate, which holds DONE still while BP and BN switch (worst ratio
1.035). A 1.5 um NAND gave 74.5 uW at ff_125C_1v98 and a 3 um one 75.6 uW, because its gates
load BP and BN, so it is 0.6 um.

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

**Analog power doubled at ff_125C_1v98 (117.7 uW against 56.9 uW at tt_27C_1v80 in the sign-off
run of 2026-12-19).** We held
the converter in reset at ff_125C_1v98 and read every device's current after the ramps (scratch
run, 580 to 600 ns, 2026-12-20). It drew 25.6 uA from VDD. Apart from the comparator's tail and
pair (9.4 uA through its reset devices), regular-threshold PMOS of 0.15 um length leaked about
200 nA per um wherever they were off: the buffer chains (4.2 uA per array, 1.6 uA in bank 8's
alone), the sampler's input buffer (0.56 uA each), the sampler's delay stage (0.14 uA each) and
the clock gate's NOR (0.17 uA). Those PMOS are now pfet_01v8_hvt, which leaks about 1 nA per um
there and is 15 to 20% weaker. The same run now draws 15.7 uA (31 uW against 51 uW), and the
converter's analog power at ff_125C_1v98 is 101.3 uW (`signoff sim signoff/adc.toml converter
--corner ff_125C_1v98`, 2026-12-20), against the project's limit of 75 uW. About 19 uW of the
rest is the comparator's reset path and 9.8 uW the samplers' gate devices (below).

**A longer sampler gate device overstressed the sampler at ss_n40C_1v62.** The lvt gate device
of each sampler idles at zero gate voltage through hold and leaks 2.5 uA at ff_125C_1v98. At
L = 0.5 and W = 5.4 it leaks about a third of that, but its threshold rises with length and the
boosted gate was left behind at turn-off: the sampler bench read 1.081 x VDD at ss_n40C_1v62
(scratch run, 2026-12-20). A narrower one at L = 0.35 (W = 3) read 1.049 there, too close to
the limit. The device is back at 4/0.35, and its leakage (9.8 uW for both samplers) stays in
the hot power.

**Hot power at 102.8 uW after the comparator's tail switch, not the 82 uW expected.** The
converter bench gives 102.8 uW at ff_125C_1v98 (92.3 uW from VDD, 10.5 uW from VREF) and 66.4 uW
at tt_27C_1v80 (`signoff sim signoff/adc.toml converter --corner CORNER --samples 0`, 2026-12-20).
We split VDD in a scratch copy of the converter deck, with one meter for each block, and averaged
over the same frames:

| Block | ff_125C_1v98 | tt_27C_1v80 |
|---|---|---|
| Comparator | 76.6 uW | 48.8 uW |
| Both samplers | 10.3 uW | 2.1 uW |
| Buffer chains of both arrays | 1.8 uW | 1.3 uW |
| SR latch | 1.8 uW | 0.7 uW |
| Clock gate | 1.6 uW | 1.1 uW |
| Top-plate clamp | 0.3 uW | 0.0 uW |
| VREF | 10.5 uW | 12.6 uW |

The leakage came from scratch idle decks of the core, with SAMPLE held low or high, every bank at
VREF or at VSS, the comparator in reset, and each device's current read at 400 ns. At ff_125C_1v98
they drew 6.5 uA from VDD in hold and 3.6 uA while tracking, about 11 uW over a frame. In hold the
leakers were the samplers' lvt gate devices (2.47 uA each), the SR latch (0.58 uA), the comparator
(0.38 uA) and the clamp's inverter PMOS (0.15 uA). While tracking they were the sampler PMOS of
0.15 um length that are off then (delay stages, NAND, gate-control pull-up, recharge device), 0.15
to 0.2 uA each and about 1 uA a sampler. At tt_27C_1v80 the idle draw is 0.02 uA, so the 66.4 uW
there is dynamic. Scaled by (1.98/1.8)^2, its VDD part is 65.2 uW at 1.98 V, and with the 10.5 uW
from VREF the dynamic part alone comes to 75.7 uW. The comparator also draws more charge per
decision at ff_125C_1v98 (1.93 pC) than at tt_27C_1v80 (1.35 pC), which was not traced further.

**Regular-Vt gate device at L = 0.18 left the gate behind at turn-off (1.063 at ss_n40C_1v62).** A
pfet_01v8 of 6/0.18 leaks about 7 nA through hold at ff_125C_1v98, where the lvt 4/0.35 leaked 2.5
uA, and drives nearly as well (85% at ss_n40C_1v62) with the input's full 1.5 V of overdrive at
turn-off. It stops conducting, though, once the boosted plate is within about 0.9 V of
gate_control, and the bottom plate then fell faster than Mgate_down pulled the gate down, leaving
1.722 V between the gate and the bottom plate. Scratch copies of the sampler deck at ss_n40C_1v62
gave 1.074 with an hvt 8/0.15, 1.049 with Mgate_down at 8 um, 1.052 with a gate device of 8 um and
Mgate_down at 12 um, 1.051 with the discharge device at 0.8 um and 1.039 with it at 0.6 um, where
sample_buf's overshoot sets the figure again. The weaker discharge and the wider gate device then
let the bottom plate dip below ground at turn-on at ff_125C_1v98, as the gate draws on the boot
capacitor (2.07 V from the bottom plate to discharge, 1.044). A hold device of 4 um in place of 3
um brought that to 1.038. The gate device is now 6/0.18, the discharge device 0.6/0.15 and the
hold device 4/0.15.

**Sampler PMOS leaked while tracking.** The PMOS that are off while SAMPLE is high (the first
delay stage, the inverter after the second, the NAND pair, the gate-control pull-up and the
recharge device) were 0.15 um long and leaked 0.15 to 0.2 uA each at ff_125C_1v98. They are now
0.18 um long, which leaks about 1 nA per um there. The input inverter's PMOS stays at 0.15 um,
because at 0.18 um the overshoot of sample_n set 1.042 at ss_n40C_1v62.

**Hot power row missed after these changes: 95.0 uW at ff_125C_1v98.** With the two sampler
changes above and the clamp's (Power-up) the converter bench gives 95.0 uW at ff_125C_1v98 (84.5
uW from VDD, 10.5 uW from VREF) and 66.4 uW at tt_27C_1v80 (`signoff sim signoff/adc.toml
converter --corner ff_125C_1v98,tt_27C_1v80 --samples 0`, 2026-12-20). The idle decks now draw
1.47 uA in hold and 2.03 uA while tracking, and 0.95 uA of the hold figure is the comparator and
the SR latch. What is left is dynamic, and the comparator's 76.6 uW with VREF's 10.5 uW is already
87 uW, over the 75 uW limit with every other block at zero. The row therefore waits on the
comparator's switched charge. The other rows, each from `signoff sim signoff/adc.toml BENCH
--corner CORNER --samples 0` on 2026-12-20 with the cells before and after the changes:

| Row | Before | After | Worst corner |
|---|---|---|---|
| sampler_stress | 1.0396 | 1.0405 | ss_n40C_1v62 |
| sampler_stress | 1.0284 | 1.0381 | ff_125C_1v98 |
| sampler_droop | 0.0053 mV | 0.0053 mV | ff_125C_1v98 |
| startup_stress | 1.0326 | 1.0430 | ff_125C_1v98 |
| startup_stress | 1.0379 | 1.0395 | ss_n40C_1v62 |
| cdac_settling | 0.0037 mV | 0.0037 mV | ss_125C_1v62 |
| top_plate_excess | 3.04 mV | 5.30 mV | ff_125C_1v98 |

**Smaller integrating capacitors cut the comparator's charge by too little.** With the two
150 fF MIM capacitors on DIP and DIN cut to 100 fF (6.9 um squares), the converter bench on the
schematic cells, which carry no wire loads since the layout, gave 83.8 uW at ff_125C_1v98
against 89.9 uW with 150 fF, and the worst noise there moved from 0.753 to 0.756 mV
(`signoff sim signoff/adc.toml converter comparator_noise --corner ff_125C_1v98 --samples 0
--schematic`, scratch copy, 2026-12-20). The drawn comparator adds about 13 uW at that corner
(102.8 uW extracted before the sampler changes), so the same cut would leave the row near
90 uW. The capacitors stay at 150 fF. The comparator's switched charge per decision (1.93 pC at
ff_125C_1v98, 1.35 pC at tt_27C_1v80) is the lever left: the integrating nodes go on charging
towards VDD after the latch has decided, which a tail cut off by the decision would stop. That
changes the drawn core and is not tried yet.
| converter line error | 0.39 LSB | 0.47 LSB | ff_125C_1v98 |

**Sampler bench took six minutes a corner.** It ran four frames at a fixed 0.05 ns step with
five on-resistance fixtures. It now runs two frames (the N side samples 1.5 V onto a top plate
at 0 V in frame 0, the P side in frame 1, which also holds for the droop), one fixture that
samples each level in turn for 156 ns, and tighter truncation and Newton tolerances with steps
of up to 0.5 ns. At the default tolerances a larger step moved the droop by up to 0.07 mV and
the stress by 0.02 x VDD. The tighter ones also follow the overshoot of gate_control above VDD
more closely, so the stress at ss_n40C_1v62 rose from 1.035 to 1.041 with the same leaf cells.
The two-frame deck also carries the released clamp on the top plates. Figures, each from
`signoff sim signoff/adc.toml sampler --samples 0 -j 1` on 2026-12-20 on a shared machine:

| Corner | Deck | Leaf cells | Time | Droop | Stress | On-resistance, 0 to 1.5 V |
|---|---|---|---|---|---|---|
| ff_125C_1v98 | four frames | first cut | 5 min 57 s | 0.0107 mV | 1.0316 | 125 to 141 ohm |
| ff_125C_1v98 | two frames | first cut | 22 s | 0.0093 mV | 1.0297 | 127 to 133 ohm |
| ff_125C_1v98 | two frames | as now | 23 s | 0.0098 mV | 1.0284 | 128 to 133 ohm |
| ss_n40C_1v62 | four frames | first cut | 6 min 7 s | 0.00005 mV | 1.0353 | 103 to 105 ohm |
| ss_n40C_1v62 | two frames | first cut | 32 s | 0.0005 mV | 1.0407 | 103 to 105 ohm |
| ss_n40C_1v62 | two frames | as now | 35 s | 0.0005 mV | 1.0396 | 103 to 105 ohm |

With the same tolerances and a 0.05 ns step limit, the new deck reads 0.0099 mV and 1.0284
at ff_125C_1v98 and 1.0394 at ss_n40C_1v62 (scratch runs of 2026-12-20), so the longer steps
lose nothing that the rows hold. The old fixtures had tracked for 960 ns when they were read,
the new one for 155 ns, as in a conversion, which flattens the on-resistance at the top of the
range at ff_125C_1v98.

**Sampler linearity bench too slow at first.** With 66 frames and a 0.5 ns step limit it took
2 min 13 s at tt_27C_1v80. A 1 ns limit brings it to about 70 s, and against a 0.2 ns limit with
reltol 1e-5 THD moved by under 1 dB at -91 dBc.

**Held-value reader rejected a good table.** The table is written with seven digits, so two
points at a SAMPLE edge of a 33 us run can share a time stamp. The reader now fails only when
time runs backwards.

**THD at ss_n40C_1v62 is only 1.4 dB inside the limit (-71.4 dBc).** Tracking is clean (HD3 of
-140 dBc just before SAMPLE falls), a 1 ohm source gave -70.8 dBc, and the on-resistance moves
only from 103 to 105 ohm over the range. The distortion comes from turn-off. The gate discharge
device (lvt NMOS from the gate to boost_low) has about VDD less the input as drive, so the
moment at which the gate comes within 0.6 V of the top plate moves from 0.61 to 1.39 ns after
SAMPLE starts to fall over the input range, with a bend near the top. Its linear part cancels
between the sides and the bend remains as HD3 (scratch runs of 32 frames, 2026-12-20). A gate
discharge whose drive does not follow the input is the fix if the margin is needed. It was not
tried, because the row holds at every corner.

## SAR logic

**vlnggen wrote a hidden library and reported success after a Verilator failure.** It names its
output after a .v source, and the sources are .sv. The build script works in an empty folder,
requires exactly one library, renames it, and fails when Verilator fails.

**The reset test counted 31 unknown outputs over the whole run.** An `int x = f();` inside a
named block of an `always` is a static initialisation, done once at time 0. The variable is now
declared and then assigned.

**Yosys stopped on the clock gate's instance name.** The gate instance was named `cell`, which
is a SystemVerilog keyword, so the slang frontend failed to elaborate while Icarus and Verilator
took it. It is now `clock_gate`.

**Icarus dropped most of the routed delays.** Its SDF reader splits instance paths at every dot,
escaped or not, and the generate loop and the flattening gave names such as
`bank[3].gate.clock_gate.latch`. The banks are now nine named instances, and synthesis flattens
with `_` between levels. Icarus also failed to compile the kit's cell library whole, on the
timing model of a cell we do not use (lpflow_bleeder), so the cell files are read as libraries.

**The outputs missed a 2 ns clock-to-output budget at ss_100C_1v60 by up to 0.7 ns.** The stock
flow built a two-level tree ahead of every clock gate and another behind it, and buffered every
output port. Its timing repair left the flops at their mapped size. The clock path took 1.36 ns
and the flop with its output buffer 1.13 ns. The gated clocks now skip the tree builder, the
output flops are dfrtp_4, the output register's gate is dlclkp_4 and outputs are not buffered.
That brought the worst path (data) to 2.25 ns, of which 1.13 ns is the flop's own clock to Q
falling at 1.60 V, and a treeless clock gained only 0.07 ns. The SDC now gives the register
2.5 ns, which leaves 13.1 ns of the high half for the buffer chains and bank settling (2 and
9 ns in the plan's budget), and setup slack at ss_100C_1v60 is +0.15 ns with the 5% derate. The co-simulated
register, `cdac_settling`, `sampler` and the model's array run now switch the banks 2.5 ns
after the register edge, in place of 1 to 2 ns.

**The clock tree took 32 of the register's 74 uW.** The tree builder made two trees of seven
clkbuf_8, with two dummy loads, for the 19 sinks on clk (the ten clock gates and the nine flops
clocked every cycle), and the output flops had been sized up to dfrtp_4. The root clock now
skips the tree builder as the gated clocks do, and one clkbuf_4 drives its 19 sinks, about 70 fF.
We kept one buffer rather than none, because with none the charge of that net moves to the
driver outside the block and drops out of the register's power figure. The output flops keep
their mapped dfrtp_1, which reaches Q about 0.2 ns before a dfrtp_4 into a port's load at
ss_100C_1v60. Because the clock network is final before repair, the flow times it with
propagated clocks from then on. Under an ideal clock the repair inserted 38 hold buffers and
then upsized 40 cells to win back setup.

| Figure | Tree | One clkbuf_4 |
|---|---|---|
| Clock buffers | 7 clkbuf_8 | 1 clkbuf_4 |
| Output flops | 31 dfrtp_4 | 31 dfrtp_1 |
| Logic power at typical | 74.8 uW | 49.5 uW |
| Clock buffers' share | 32.3 uW | 9.2 uW |
| Setup slack, ss_100C_1v60 | +0.147 ns | +0.507 ns |
| Hold slack, ff_n40C_1v95 | +0.128 ns | +0.120 ns |
| Latest output after the clock edge, ss_100C_1v60 | 2.25 ns | 1.89 ns |
| Route violations, drive pulses | 0, 0 | 0, 0 |

Power is from `make flow` and then `python3 -m sundial.logic_power`, with the buffers' share
from sta's power by instance on the same activity. Slack, violations and pulses are from
`python3 benches/sar_flow.py` with SIGNOFF_DIR set to a scratch folder. All ran on 2026-12-20,
before and after the change. In scratch flows of the same day a single clkbuf_8 gave 50.9 uW
and +0.649 ns, and a clkbuf_2 gave 48.9 uW and +0.295 ns with a 0.59 ns clock edge at
ss_100C_1v60.

**After the clock-tree fix, 35 of the register's 49.5 uW was in cells that saw every clock.**
They were the clock buffer, nine flops (the counter, sample, compare, valid and the two release
flops) and the ten clock gates. Now the clock buffer, the four counter flops and five gates do,
about 20 uW. The counter is Gray-coded, so one of its flops toggles per clock. The release flops
sit behind the output register's gate, which stays open while reset_n is low. Sample, compare
and valid share one gate that opens at the edges leaving cycles 15, 0 and 5. The banks go three
to a gate, and a bank holds its drives through the other two banks' decisions. Each step below
was routed and adds to the one above it. No row had a route violation, a drive pulse or a
failure in the RTL bench or the gate-level run.

| Step | Logic power at typical | Setup slack, ss_100C_1v60 | Hold slack, ff_n40C_1v95 | Latest output, ss_100C_1v60 |
|---|---|---|---|---|
| One clkbuf_4 (84781fe) | 49.5 uW | +0.507 ns | +0.120 ns | 1.89 ns |
| Gray-coded counter | 48.4 uW | +0.512 ns | +0.119 ns | 1.89 ns |
| Release flops behind the output register's gate | 45.6 uW | +0.498 ns | +0.119 ns | 1.90 ns |
| One gate for sample, compare and valid | 44.2 uW | +0.467 ns | +0.132 ns | 1.93 ns |
| Banks three to a gate | 43.9 uW | +0.584 ns | +0.111 ns | 1.82 ns |
| Phase and bank gates kept at dlclkp_1 | 42.3 uW | +0.512 ns | +0.186 ns | 1.89 ns |
| ABC area script | 41.4 uW | +0.544 ns | +0.103 ns | 1.86 ns |
| One clkbuf_2 on clk (15614b2) | 40.8 uW | +0.457 ns | +0.104 ns | 1.94 ns |
| Die at 30% utilization (06565f3) | 41.5 uW | +0.369 ns | +0.100 ns | 2.03 ns |

The latest output is taken with the 5% derate, against 2.4 ns (the 2.5 ns budget less the
clock uncertainty). Power is from `make flow` and then `python3 -m sundial.logic_power`. Slack
is from sta with `flow/timing.tcl` at each Liberty corner, the latest output from sta's checks
to the output ports with the same derate, and pulses from the same 24-frame gate-level run as
`sar_flow`. The first row is `make flow` on 84781fe, the next
six are scratch copies of it with each step applied, and the last two are `make flow` on the
commits named, all of 2026-12-20. `signoff sim signoff/adc.toml sar_flow --corner tt_27C_1v80
--samples 0` on 06565f3 gave the same slack, no route violations and no drive pulses. On the
same commit the converter bench at tt_27C_1v80 reads 41.0 uW of logic power on its own
decisions, 95.3 uW in all, and a line error of 0.43 LSB.

Alone, the Gray counter saved 1.1 uW. With the phase gate in place it saved 2.3 uW, since a
binary counter there read 46.5 uW against 44.2 uW. A clkbuf_2 without the area script read
41.7 uW. Note that synthesis alone can move this register by about 2 uW. The design of 15614b2
with its Gray functions written another, equal way and its blocks in another order read
42.9 uW, so steps under 1 uW are within that spread.

**The flow took ten minutes after these steps, and `sar_flow` ran past its 15-minute limit.**
On cf6752c `make flow` took 706 s against 133 s on 84781fe, and the `sar_flow` bench of the same
tree, run beside another flow, had not finished after 15 minutes (2026-12-20). The die came out
71.2 um wide at 35% utilization, so the last met4 VSS stripe ended 1.2 um inside the right edge,
and the via stacks that join it to the rails sat 0.2 um from the met3 pins there. The detailed
router then spent about 30 iterations on three met3 spacing violations between those pins and
VSS. The met4 stripes of VDD and VSS alternate every 13.6 um, so a die of about 70 to 72 um,
or 13.6 um more or less, meets one at its right edge. At 30% the die is 76.8 um wide, the
nearest stripe ends 6 um inside the pins, and the flow takes about three minutes. The logic
can shrink or grow by about a tenth before the die meets a stripe again. Scratch flows at 33,
38 and 40% also routed in under three minutes, at 41.3, 41.2 and 41.2 uW, but their dies
(73.3, 68.4 and 66.7 um) sit within 3.5 um of a width that meets a stripe.

**Banks three to a gate first drew 1.5 uW more than a gate for each bank.** Each bank chose
between comp_q and its own drives on its own decision, so synthesis built a decode and two
muxes into every bank, and the counter's low bit fed 20 gates. On top of the phase gate it
read 45.7 uW against 44.2 uW (scratch flow, 2026-12-20). The banks now share the set values of
the old design (comp_q, and its complement, each with clear low) and take them at their
decision or at the clear, which read 43.9 uW. `flow/cts.tcl` still sized every gate with three
or more flops up to dlclkp_4, which cost about 0.4 uW a gate. Only the output register's gate,
with twelve flops, is sized up now.

**A Gray counter written as a one-bit toggle cost 4.8 uW.** The next code was first written as
the code with the bit that its parity picks inverted. Synthesis then took each counter bit as a
flop with an enable and built a feedback mux for it, and the design of 15614b2 with that
change read 45.6 uW against 40.8 uW (scratch flow, 2026-12-20). The next code is now the Gray code of
the cycle number plus one.

**A Johnson counter cost 2.8 uW more than the Gray counter.** Its eight flops see every clock,
and their two-input decodes did not pay for the four extra flops. The design of 15614b2 with a
Johnson counter in place of the Gray counter read 43.6 uW against 40.8 uW, with setup slack of
+0.367 ns and the latest output at 2.03 ns (scratch flow, 2026-12-20). The counter stays Gray.

## Power-up

**Top plates lifted to 3.0 V when VREF ramped with the inputs present.** In reset SAMPLE is low
and nothing held the top plates, so leakage brings them to the inputs, and the VREF ramp then
lifts each by 1.5 V. The start-up bench without a clamp (scratch run at tt_27C_1v80,
2026-12-20) took TOP_P from 1.50 V to 3.00 V and read a stress ratio of 1.68, across TOP_P and
the main switch's p-well. Tracking in reset would not hold them, because the boot capacitor
charges only while SAMPLE is low. Both top plates are now clamped to VSS in reset by
`top_clamp`, which is released with RST_N. With it the same bench reads 1.0325 at tt_27C_1v80,
which normal sampling sets, and the top plates stay under 0.11 V while VREF ramps. The clamp
adds 0.7 fF to each top plate (Cp is 30.7 fF at ff_125C_1v98 in `cdac_settling`), and the
sampler's droop with it is 0.0098 mV at ff_125C_1v98.

**Top plate at 1.78 V during the VDD ramp at ss_n40C_1v62 (stress ratio 1.10).** With VREF
still at 0 V the bank switches' PMOS have no gate drive, so the bottom plates float, and the
bank switches' n-wells on VDD lifted them, and the top plates, by about 0.3 V per volt of VDD.
At -40 C the clamp's inverter gives its gate no drive until VDD is near 0.9 V, so TOP_P rose
from 1.50 V to 1.78 V first, against VSS at the clamp's drain (`signoff sim signoff/adc.toml
startup --corner ss_n40C_1v62`, 2026-12-20). An lvt clamp and inverter moved that peak by
0.04 V only (scratch runs). The bank-switch PMOS now have their n-well on VREF, which cuts the
coupling to about 0.17 V per volt, and the same run reads a peak of 1.66 V and a stress ratio
of 1.038, set by normal sampling again.

**Clamp inverter PMOS leaked 0.15 uA whenever the converter runs.** With RST_N high the 0.84/0.15
PMOS is off across the whole supply, and leaked 0.15 uA at ff_125C_1v98 (scratch idle deck,
2026-12-20). It is now 0.84/0.18. The start-up bench at ss_n40C_1v62 reads a top-plate peak of
1.680 V with it and 1.673 V with the old device, with the sampler changes of the same day in both,
and a stress ratio of 1.0395 in both, set by gate_control's overshoot in normal sampling (`signoff
sim signoff/adc.toml startup --corner ss_n40C_1v62`, 2026-12-20).

## Layout

**Reset drains shorted LP, LN, DIP and DIN to VSS.** The first draw took each reset switch's
drain wire from the inner strip, which the VSS track of its latch NMOS row also reached, and
LVS found one net in place of five. The drains now take the outer strip, towards the verticals.

**DIP and DIN were 0.22 fF apart in the first extraction.** DIP carried 35.97 fF of wiring and
DIN 35.75 fF (`signoff extract signoff/comparator.toml`, 2026-12-20). The two TAIL verticals
stopped at the lower pair row, so they crossed both DIP tracks but only one DIN track. They now
run past the lower DIN track, which brought the difference to 0.10 fF.

**The drawn comparator decided -1 mV wrongly at tt_27C_1v80.** With DIP and DIN, and LP and
LN, within 0.1 fF of each other, the second decision of the delay bench still went to OUTP at
0 V and 0.25 V common mode (`signoff sim signoff/adc.toml comparator_delay --corner tt_27C_1v80`,
2026-12-20). A scratch bisection of the input at 0 V common mode gave an offset of -1.46 mV on
the extracted netlist, 0.01 mV with no wiring capacitance, and 0.01 mV with every wiring
capacitor averaged with its mirror image. The cause was therefore where the capacitance sat, not
how much there was. LN had 0.05 fF more coupling than LP to CLKB, which swings the whole supply
at the clock edge. The likely source was the CLKB track under the latch NMOS, 0.66 um from the
LN gate track and 1.34 um from the LP one. Leaving out the CLK and CLKB capacitors alone moved
the offset to -0.52 mV, and the remainder was not traced further. Each latch block now has a
supply line at the same distance beyond both outer gate tracks, CLKB lies beyond the lower one,
and both reset gate lines start above the upper switches. The same bisection now gives
-0.07 mV, and the delay bench decides both ways at all four common modes at tt_27C_1v80.

**The estimated wire loads were about twelve times low.** The schematic carried 3 fF on each of
DIP, DIN, LP and LN. The drawn core has 36.0 fF on DIP, 35.9 fF on DIN, 37.5 fF on LP and
37.4 fF on LN, couplings between them included (`signoff extract`, 2026-12-20). The worst delay
at ss_n40C_1v62 rose from 2.85 ns to 3.67 ns at 0.75 V, within the row's 8 ns
(`signoff sim signoff/comparator.toml comparator_delay --corner ss_n40C_1v62`, 2026-12-20, on
the layout before the tail switch was added). The noise and offset rows ran on the extracted netlist
later, in the sign-off run of 2026-12-20 (`make check`).

**The reset switches made DIP and DIN, and LP and LN, up to 0.34 fF apart at ff_125C_1v98.**
The noise bench read a capacitance imbalance of 0.32, 0.32, 0.02 and 0.34 fF at 0, 0.25, 0.5
and 0.75 V common mode (`signoff sim signoff/adc.toml comparator_noise --corner ff_125C_1v98
--samples 0`, 2026-12-20). The switches were drawn upright as translated copies with the signal
on the outer strip. Magic names the right-hand diffusion of an upright device its drain, so DIP
and LP came out on the source of their switches and DIN and LN on the drain. The bench holds all
four nodes at 0 V, and at Vds = 0 the kit's models give source and drain different
capacitances. The switches are now turned, with the signal on the upper strip and VSS brought
round below, and all four extract with the signal as drain. Their size and the schematic are
unchanged, so reset strength, leakage and the load on CLKB stay as they were. The new wiring
adds about 0.05 fF of CLKB coupling to each of LP and LN and 0.06 fF to each of DIP and DIN.
The same run now reads 0.084 fF at every common mode, and so do tt_27C_1v80 and ss_n40C_1v62.

**The imbalance at ss_125C_1v62 is still 0.26 fF at 0.25 V common mode.** The same bench at that
corner reads 0.17, 0.26, 0.08 and 0.17 fF at 0, 0.25, 0.5 and 0.75 V (2026-12-20). This is not a
drawn asymmetry. The extracted devices are the same on both sides, and the wiring of LP and LN
differs by 0.08 fF. With all four nodes held at 0 V the latch PMOS sit at exactly Vds = 0, and
ngspice takes each unit's source and drain from the sign of a residue near 1e-25 V, which here
reversed two of them. In a scratch AC run of the bench's own deck at 0.25 V, holding DIP and DIN
1 pV away from LP and LN (either sign) gave 0.085 fF between LP and LN and 0.065 fF between DIP
and DIN. Reversing one latch PMOS unit by hand at 0.5 V, without the wiring capacitors, moves LP
by 0.09 fF. The layout before this change reads 0.31 fF at 0.75 V at the same corner. The noise
bench now holds LP and LN 1 mV above DIP and DIN, which defines the latch PMOS orientation alike
on both sides, and it reads 0.075 to 0.078 fF at every corner and common mode
(`signoff sim signoff/adc.toml comparator_noise` at the four corners, 2026-12-20).

**The first draw of the latch equalizer moved the offset by 0.9 mV between the ends of the
range.** It was a turned device with LP on its upper strip and LN on its lower one, its gate pads
dropped to the CLKB line beside the strips, so CLKB coupled unequally into LP and LN. The
capacitance difference rose from 0.084 to 0.19 fF and the shift of decision 1 without mismatch
from -0.16 to +0.44 mV at ss_125C_1v62 (`signoff sim signoff/adc.toml comparator_offset --corner
ss_125C_1v62 --samples 0`, 2026-12-20). The equalizer is now upright on the axis, LP and LN on
its two strips and its gate dropping to CLKB on the axis, which gives 0.079 fF and -0.15 mV.

## Model

**Settling read on one input showed tails of up to 23 uV.** The comparator's tail node settles in
reset and puts the same charge on both inputs, while the other input's load, held by a 200 ohm
source, absorbed it. The other input's load now floats and the settling is read on the
difference of the two inputs (1.7 uV at most at tt_27C_1v80).

**Noise runs failed at mismatch samples.** The noise deck's 1 mV input cannot overcome an offset
of several millivolts, and its held pair must balance within 5%. The model's noise runs use a
copy of the header with MC_MM_SWITCH=0, so the noise is the nominal device's at every sample.
With seed 2's offset cancelled by hand the noise moved by 1.6% at 0.75 V (scratch run,
tt_27C_1v80).

**A missing 10 fF dummy unit passed a capacitance test.** pytest.approx has an absolute
tolerance of 1e-12 by default, far above femtofarads. The tests compare in fF.

**Two planted sampler faults were not caught and were not kept.** The main switch's body on VSS
gave -98.9 dBc of THD at tt_27C_1v80, better than the design, and the boot capacitor at 5.65 um
on a side gave -74.6 dBc, too little to move the model's SNDR (scratch runs of
`sampler_linearity`, 2026-12-20). The fault kept draws it at 1.565 um, which gives -60.7 dBc at
tt_27C_1v80 and -15.6 dBc at ss_n40C_1v62, and the model's SNDR then falls to 16 dB there.

**The first sign-off run with the model took 34 minutes on 8 cores.** The offset bench ran its
search at the last decision's common mode once for each of the four others, 480 runs of 8 s,
and the model fault's twelve model runs went two at a time. The offset bench now searches all
five common modes in one run per seed (120 runs, the same values seed for seed), the model's
sampler record is 16 frames and its noise is taken at three common modes, and the long benches'
rows come first. The clean-clone CI then took 22 to 23 minutes.


**The model kept an unsettled bank's step for every later decision.** `convert` added the step
left at the next decision into the residue, so it stayed there to the end of the conversion.
With the MSB switch drawn with one finger (the planted fault) the block run reads 303.9 mV left on
bank 8, and the model moved every code about 104 codes out (model_error_lsb 119), while the
transistors moved only the two levels just inside codes 256 and 768, by 3 codes (`signoff sim
signoff/adc.toml converter --corner ss_125C_1v62 --samples 0` with and without the fault,
2026-12-20). The faulted top plates read the error as about 105 LSB at decision 2, 14 LSB at
decision 3 and under half an LSB from decision 7. The step now reaches the next decision only,
and the model then moves the same two levels by 4 codes. At the design's own settling (under
5 uV) the change moves no code.

**The clean-clone CI took 31.8 minutes after the comparator's redraw.** The planted boot
capacitor fault reruns the model at every corner and sample, and signoff ran its twelve model
runs two at a time, 115 to 155 s each (830 s in all). Each model run made its block runs one
after another: the array, the offsets, the droop, the noise and the sampler, about 120 s. The
droop, noise and sampler runs now go alongside the array and offset runs, each ngspice on one
thread, which gives the same figures to the last digit in 63 s for two samples at
tt_27C_1v80 (`signoff sim signoff/adc.toml model --corner tt_27C_1v80 --samples 2`, 2026-12-20).

**The model took the input for the held value.** Its codes sat exactly one code further from
mid-scale than the transistors' at three of the eight levels at every corner (tt_27C_1v80: 48,
766 and 975 against 49, 765 and 974), so its gain was about 0.15% high. The array's parasitic
was not the cause. When SAMPLE falls, each switch's gate drops from its input plus VDD to ground,
and its overlap pulls the top plate down by an amount that grows with the input, so the held
difference is a little under the input. The model now multiplies the input by the held difference
over the input from its own hold run (the droop deck's read just after sampling, 1.5 V against
0 V): 0.99856 at tt_27C_1v80, 0.99869 at ss_n40C_1v62, 0.99877 at ss_125C_1v62 and 0.99815 at
ff_125C_1v98. The codes then agree at all eight levels at three corners and at seven at
ff_125C_1v98, where the model is one code lower at +1347.7 mV (`signoff sim signoff/adc.toml
converter --corner tt_27C_1v80,ss_n40C_1v62,ss_125C_1v62,ff_125C_1v98 --samples 0 -j 4`,
2026-12-20, on the model of commit 1c6aedd).

## Converter bench

**`.probe` could not split the VDD power by block.** ngspice 45 inserts its 0 V measuring sources
only at instances at the top of the deck, so `.probe I(xadc.xsample_p)` was dropped with "Could
not find the instance line" and `.probe` reaches no further than the pins of `xadc`. The bench
now adds up the drain currents (`[id]`) of the kit transistors that have their drain or source on
VDD, by block. BSIM4 gives no source or body current, and it gives `[id]` in the frame of the mode
that the device is in, so we multiply it by the sign of `[vds]`. Without that, a PMOS whose drain
overshoots VDD for a moment counts its reverse current forward, and in a scratch run of one
sky130 inverter at ff_125C_1v98 the charge drawn from VDD came out 1.9% high. In a scratch run of
the converter deck's first 1.4 us at tt_27C_1v80 (2026-12-20), the samplers' and bank drivers'
currents added up to 3.2557 uW against 3.2561 uW at the `xadc` VDD pin measured by a top-level
`.probe`, and saving the device vectors left every waveform unchanged to the last digit.

**The clean-clone CI took 31.1 minutes and 205 CPU-minutes.** That is over both aims (30 minutes
on 8 cores, 180 CPU-minutes), against 29.6 minutes and 184 CPU-minutes for the run before
(`bash .ci/run` in a clean clone of 74e76d7 with an empty HOME, 2026-12-20, timed by
`/usr/bin/time`). Every bench took about a tenth longer than in that run, the converter runs 68.6
against 61 CPU-minutes, and the machine's own speed moved as much. The converter's ngspice run at
tt_27C_1v80 took 3.7 minutes beside other work at 20:10 (`signoff sim` on 84781fe, before the
power split), while the deck of the CI run took 5.5 minutes with only one other run beside it at
22:45. The device currents that the converter bench now saves for its power split cost 3% of its time (339
against 328 s for the same deck without them, run side by side).

The converter deck's `.tran 0.1n` left ngspice's largest step at the 0.1 ns print step, so it
took about 58,000 points for 5.2 us. A largest step of 0.5 ns runs the same deck in 189 s
against 339 s and takes 22,000 points. At the four corners and the three mismatch samples at
tt_27C_1v80 every code, the line error, offset, gain error and model agreement came out the same
as in the CI run of 74e76d7. The power moved by at most 0.09 uW (tt_27C_1v80 sample 2, 94.496
against 94.585 uW), the analog power at ff_125C_1v98 by 0.007 uW (73.540 uW against the 75 uW
row), the top-plate excess by at most 0.031 mV and the VREF charge by at most 0.0008 pC
(`signoff sim signoff/adc.toml converter --corner tt_27C_1v80,ss_n40C_1v62,ss_125C_1v62,ff_125C_1v98
-j 8`, 2026-12-20, against the CI run's own converter figures). The deck now sets that step. The clean-clone CI of
11c3acd then took 29.5 minutes and 186 CPU-minutes (the converter runs 38 against 69), under the
30 minutes and still 6 CPU-minutes over the aim. The offset bench's 120 runs (38) and the model's
runs (24) are where time is cut next. The start-up bench keeps its 0.1 ns step, because it reads
peaks of the stress across devices that a longer step could pass over.

