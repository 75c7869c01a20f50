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
the layout before the tail switch was added). The noise and offset rows have not been run on the
extracted netlist yet.
