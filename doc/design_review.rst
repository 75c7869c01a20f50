Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it and reported only faults that they could show. A second review
of the plan added cases R1 to R3. The first converter on transistors was then read as netlists
and waveforms, which gave DR11 to DR15, and a second reading of the updated plan gave DR16 to
DR20. A review of the complete converter, with its model and routed logic, gave DR21 to DR27.
The table keeps each failing case, its severity, the fix and the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A ±1.5 V test tone clips, because top-plate sampling gives a range of ±1.5 V C/(C+Cp)
       less the comparator offset. SNDR falls to 42 to 44 dB.
     - serious
     - The SNDR tone is -0.5 dBFS of the nominal range (1.416 V differential peak). Cp is held
       to 2.5% of the array at cap low, the offset to 20 mV at 3 sigma.
     - ``converter.gain_error_pct`` and ``offset_lsb`` at every corner. The ideal-quantiser
       test of the SNDR code in ``tests/test_linearity.py``. ``model_sndr`` at every corner
       with three seeds, with ``model.clipped_samples`` printed (0 at every corner and seed
       in the sign-off run of 2026-12-20).
   * - DR2
     - The MSB bank cannot settle at the ss corners (1.57 pF at cap high, the return current
       through the other banks' pull-ups).
     - serious
     - The whole settling loop stays under 670 ohm at cap high. The PMOS of each bank switch is
       3 to 4 times its NMOS.
     - ``cdac_settling`` (project row, at most 0.15 mV at both ss corners). Converter levels
       next to codes 256, 512 and 768.
   * - DR3
     - Sampling restarts before the arrays return to VREF, so the top plates peak near 2 V and
       the reference charge doubles.
     - serious
     - The arrays return to VREF at the edge of cycle 0 with SAMPLE low. SAMPLE rises at cycle 1.
     - ``converter.top_plate_peak_v`` and ``vref_charge_pc`` with a level at 99% of full scale.
   * - DR4
     - The comparator noise figure has no operating point or bandwidth, and moves tenfold with
       the stop frequency.
     - serious
     - The comparator is held in its integration phase and the input-referred density is
       integrated over 1/(2 t_int), with t_int from a transient in the same deck.
     - ``comparator_noise`` at every corner and common mode. Unit test of the integration on an
       RC network. The transient S-curve check (``make scurve``, recorded in the noise S-curve
       record).
   * - DR5
     - The bootstrapped switch puts more than VDD across its oxide for about 1 ns at turn-on.
     - serious
     - The boosted gate rises over about 5 ns through a current-limited path.
     - ``sampler.stress_ratio`` (project row, at most 1.05 of the corner's VDD at every corner).
   * - DR6
     - Sampler leakage droop at ff_125C_1v98 was under-budgeted four to five times.
     - serious
     - Off-leakage at most 2 nA at ff_125C_1v98.
     - ``sampler.droop_mv`` (project row, at most 0.15 mV at ff_125C_1v98). The model runs the
       same droop fixture at every corner and sample and applies it to each decision.
   * - DR7
     - The power budget had wrong lines (VREF, logic, latch devices).
     - minor
     - The budget was recomputed to 132 uW with 18 uW of margin.
     - ``converter.power_uw`` at typical (``power``, at most 150 uW), with its analog and
       routed-logic parts printed apart.
   * - DR8
     - Comparator headroom at ss_n40C_1v62 and 0.75 V common mode is the tightest point.
     - minor
     - The tail switch is wide (lvt, 16/0.35). The plan put the pair's n-well on its common
       source, but headroom does not bind. Scratch runs of the comparator benches with the well
       on the source gave 2.74 ns at this point and 0.82 mV of worst noise. The sign-off run of
       2026-12-19, with the well at VDD, gives 2.85 ns and 0.69 mV. The well on the source lowers
       the pair's threshold, so near 0 V common mode the pair leaves saturation sooner, with
       less gain and more offset shift. The well is at VDD.
     - ``comparator_delay`` at ss_n40C_1v62 and 0.75 V (2.85 ns in the sign-off run).
   * - DR9
     - The drawn comparator needs its own locked limits, and the routed logic must exist before
       the power bench.
     - minor
     - A configuration of kind analog for the drawn comparator. The flow runs in the build.
     - ``signoff/comparator.toml`` (kind analog, DRC, LVS and the extracted delay row). The
       flow runs in ``make all`` and again as the ``sar_flow`` bench (rows flow_violations,
       flow_setup_slack, flow_hold_slack).
   * - DR10
     - A keep-out from ideal transitions means nothing once the gain is off.
     - minor
     - The levels avoid 0 V and sit just beside the major transitions.
     - The converter bench's levels.
   * - R1
     - An undecided comparison can switch neither bank or both, giving a code 256 LSB wrong.
     - serious
     - Only Q is sampled. Each bank's two drives are flops of their own that take Q at the
       same edge (DR15), and the data bit is the P drive. The SR latch holds Q at a logic level
       from the comparator's decision on, at most 8 ns after the falling edge at 1 mV, so both
       flops see one level. Only a comparison still undecided within a flop's aperture of the
       rising edge, an input far under a microvolt, could set both or neither.
     - ``sar_logic.failures``: 50 conversions with a comparator that resolves late, either way,
       must give one of the two neighbouring codes.
   * - R2
     - A level above code 768 hides slow settling of the P-side MSB bank.
     - serious
     - The level near 768 sits 2 to 3 LSB below the transition and the one near 256 1 to 2 LSB
       above it, so each side's MSB bank is tested in the direction in which slow settling flips
       the second decision.
     - The converter bench's levels (codes 765 and 258 at typical).
   * - R3
     - The noise bench leaves out the reset noise of the released nodes and the latch devices'
       noise, which matter most at 0 V common mode.
     - serious
     - Both are added, divided by the integration gain measured in the same deck's transient.
     - ``comparator_noise`` prints the parts (noise_pair_mv, noise_reset_mv, noise_latch_mv) and
       their total, noise_mv.
   * - DR11
     - The comparator integrates with a gain of about 1 near 0 V common mode (1.04 at
       ff_125C_1v98), so the released nodes' kT/C reaches the input almost undivided and the
       latch devices' mismatch moves the offset between the first and the last decisions.
     - serious
     - Three redesigns of the integration were tried (a current-limited tail, the latch PMOS
       wells moved, a double-tail latch) and none raised the gain at 0 V at every corner. At
       0 V the latch turns on with the integrating nodes near the pair's own source, so the
       pair is out of saturation whatever its current. The attempts and their figures are in
       the design failures. The tail now has a regular-Vt switch stacked on it, which cuts the
       reset leakage but leaves the gain.
     - ``comparator_offset_shift_1``, ``_2``, ``_3`` and ``_5`` (project rows, 30 seeds at every
       corner, mean and 3 sigma within ±1.2 mV) run on the drawn comparator. Decisions 1 to 3
       miss (worst -5.32 to +5.03 mV at ss_125C_1v62 for decision 1) and stand on the pending
       list with their best figures, and with them the model's DNL and INL. A fourth attempt,
       latch PMOS at four times the area, cut the shift sigma from 1.22 to 0.73 mV on the
       schematic at a power over the specification's total.
       ``comparator_noise_stretch`` is printed. ``make scurve`` checks the noise estimate's
       integration bandwidth.
   * - DR12
     - At power-up with the inputs present, the VREF ramp lifts a floating top plate to about
       3 V, across the main switch and the comparator's input gate.
     - serious
     - ``top_clamp`` holds both top plates at VSS while RST_N is low. The bank switch PMOS have
       their n-well on VREF, so the VDD ramp no longer lifts the bottom plates.
     - ``startup_stress`` (project row, at most 1.05 of the corner's VDD at every corner).
   * - DR13
     - The sampler's dynamic linearity has no bench.
     - serious
     - Measured. Tracking is clean, and the distortion comes from the switch's turn-off moving
       with the input (design failures, Sampler). THD is -71.4 dBc at ss_n40C_1v62 and -77.5
       to -92.4 dBc at the other corners in the sign-off run of 2026-12-20.
     - ``sampler_linearity`` (project row, THD at most -70 dBc at every corner, 64 frames,
       coherent tone at 0.97 MHz). The model runs the same bench with 16 frames and adds the
       measured harmonics to its tone. The planted fault ``boot_capacitor_decimal_slip`` is
       caught by ``model_sndr``.
   * - DR14
     - Leakage doubles the analog power at the fast hot corner.
     - minor
     - Regular-Vt PMOS of 0.15 um in the idle stages are now hvt, and the comparator's tail
       has a regular-Vt switch stacked on it (reset current 10.1 uA to 1.0 uA at
       ff_125C_1v98).
     - ``analog_power_hot`` (project row, at most 75 uW at ff_125C_1v98). After these cuts it
       was 95.0 uW, most of it the comparator's integrating nodes charging to VDD. With the
       tail stop of DR24 it is 73.5 uW (clean-clone CI run, 2026-12-20).
   * - DR15
     - The bank drives are decoded from two flops that change on one edge, so a routed netlist
       may show a pulse on the side that does not fall.
     - minor
     - Each bank drive is now a flop of its own, clocked only at its decision edge and the
       frame's clear edge, so it makes at most one edge per clock.
     - ``bank_drive_pulse`` (project row, ``sar_flow.drive_pulses`` at most 0): the routed
       netlist in Icarus with its typical delays over 24 frames of random decisions. The same
       counter finds 24 pulses on the old decode with 0.3 ns of skew
       (``tests/cases/sar_logic_skewed.sv``).
   * - DR16
     - Tracking in reset cannot hold the top plates, and an asynchronous reset that raises
       SAMPLE repeats the 2 V peak of DR3.
     - serious
     - The clamp of DR12. The logic's asynchronous reset clears SAMPLE and the bank bits at
       once, so the banks return to VREF with SAMPLE low, as in cycle 0.
     - ``startup`` starts from the state after a long reset and asserts reset in cycle 12 of a
       conversion. Both conversions that follow must give the right code.
   * - DR17
     - A systematic imbalance of the drawn integrating or latch nodes shifts the offset in
       every sample alike.
     - serious
     - The core is drawn mirror-symmetric with its routing, the latch pairs interleaved.
     - ``comparator_cap_imbalance`` (project row, at most 0.25 fF on the drawn comparator).
       The offset-shift rows run on the extracted netlist and are judged on their mean.
   * - DR18
     - The offset shift must be taken from the last decision, not the first.
     - minor
     - The offset bench prints the offset at decision k's common mode less the one at the last
       decision's (0.75 V / 512).
     - ``comparator_offset.shift_1_mv`` to ``shift_5_mv`` at 0.75, 0.375, 0.19 and 0.05 V, all
       from one run for each seed.
   * - DR19
     - The logic's power line was low.
     - minor
     - The line is 80 uW. The bank drives and the output register have latch-based clock
       gates, so each bank is clocked only at its decision edge and the clear edge.
     - ``converter.power_uw`` at typical, with ``logic_power_uw`` (the routed netlist run at
       gate level with the converter's own decisions, OpenSTA at tt_025C_1v80 with the flow's
       parasitics) printed apart.
   * - DR20
     - The plan put the input pair's n-well in two places.
     - minor
     - The well is at VDD, as drawn.
     - LVS of the drawn comparator (``signoff run signoff/comparator.toml``) and
       ``comparator_delay`` at ss_n40C_1v62 and 0.75 V.
   * - DR21
     - Near 0 V common mode the comparator's trigger sits at the pair's saturation limit (gain
       of 0.93 to 2.13 at 0 V against 1.21 to 3.78 at 0.75 V), so the latch PMOS mismatch moves
       the offset between the first and last decisions (-5.32 to +5.03 mV at 3 sigma against
       ±1.2 mV). A kick below ground must keep every device within VDD plus 5%, and a dynamic node
       may carry charge from one decision to the next.
     - serious
     - Not fixed. Nine recorded attempts (the design failures, Comparator) kicked the latch
       nodes or the integrating nodes below ground, biased the tail, moved the latch wells and
       changed the latch devices. The kick is held to 0.05 x VDD by the latch PMOS gates, which
       face their wells at VDD, and none of the arrangements left the offset's sensitivity to
       the latch mismatch within the 0.076 per mV that the row needs (0.10 to 0.37). The
       stress check that the fix called for found the latch nodes 0.16 V below ground at
       reset. An equalizer between LP and LN and a 1 um output PMOS now hold every device
       within VDD plus 5%.
     - ``comparator_offset_shift_1`` to ``_5`` (30 seeds, every corner, extracted), on the
       pending list but ``_5`` (worst -6.46 to +4.96 mV at decision 1 in the clean-clone CI
       run of 2026-12-20). ``comparator_stress`` (project row, the delay bench's ratio for every pair
       of terminals of every comparator device, at most 1.05 at every corner, worst 1.035).
       ``comparator_memory`` (project row, the offset after a full-scale decision of each sign
       at 0 and 0.75 V, within ±0.3 mV at every corner, 0 mV). The noise stretch row (0.644 mV
       at ff_125C_1v98 and 0 V).
   * - DR22
     - The model's DNL rests on one comparator draw per sample, so three passing samples say
       little about the part-to-part spread of the offset shift.
     - serious
     - The model rows count as met only together with the offset-shift rows at 3 sigma, and stand
       on the pending list with them. The model's settling term now reaches the next decision
       only, as the transistors show it, with tests of its sign and size.
     - ``model_dnl`` and ``model_inl`` with ``comparator_offset_shift_1`` to ``_3`` in the same
       run (DNL 1.25 LSB and INL 1.17 LSB at worst, both from the third sample, in the clean-clone
       CI run of 2026-12-20; 0.90 and 0.80 LSB with the draws of the run before). Tests of
       ``convert`` against the converter with the one-finger MSB switch (``tests/test_model.py``).
   * - DR23
     - The register's clock tree takes 32 of its 74 uW, which leaves 9.4 uW on the 150 uW row.
     - serious
     - One clock buffer drives the root clock's sinks and the tree builder skips it. The
       output flops keep dfrtp_1, and the clock is propagated ahead of repair. That took the
       logic to 49.5 uW at typical. Then only a Gray-coded counter was left on every clock: the
       release flops share the output register's gate, sample, compare and valid share one gate,
       the banks go three to a gate, and the phase and bank gates keep dlclkp_1 behind one
       clkbuf_2 (steps and figures in the design failures, SAR logic). The logic draws 41.5 uW
       at typical (``python3 -m sundial.logic_power``) and 41.0 uW with the converter's own
       decisions, and the converter's total is 95.4 uW (clean-clone CI run of 2026-12-20 on
       11c3acd).
     - ``converter.power_uw`` at typical with ``logic_power_uw``. ``flow_violations``,
       ``flow_setup_slack``, ``flow_hold_slack`` and ``bank_drive_pulse``.
   * - DR24
     - The comparator's integrating nodes charge to VDD after every decision. The comparator
       draws 50.3 of 65.9 uW at typical and about 77 uW at ff_125C_1v98, where the analog power
       is 95 uW against 75 uW.
     - minor
     - The lvt tail's gate is a NAND of the two first buffers' outputs, so the tail stops once
       either side has decided, and the integrating capacitors are 75 fF. The comparator, its SR latch
       and the clock gate have a supply pin of their own (VDD_COMP), and the converter bench
       prints their power: 38.5 uW at tt_27C_1v80 and 58.5 uW at ff_125C_1v98, where the analog
       power is 73.5 uW (clean-clone CI run, 2026-12-20).
     - ``analog_power_hot`` (project row, at most 75 uW at ff_125C_1v98) and
       ``converter.comparator_power_uw``.
   * - DR25
     - Model and transistor codes agree to exactly the 1 LSB limit at every corner, the model
       always one code further from mid-scale (tt_27C_1v80: 48, 766 and 975 against 49, 765
       and 974), so its gain is about 0.15% high.
     - minor
     - The model took the input for the held value. When SAMPLE falls, each switch's gate
       overlap pulls its top plate down by an amount that grows with the input, so the held
       difference is 0.99815 to 0.99877 of the input over the corners. The model now multiplies
       the input by that ratio, read from its own hold run (the droop deck just after sampling).
       The codes are equal at all eight levels at three corners and at seven at ff_125C_1v98
       (clean-clone CI runs of 2026-12-20 on 74e76d7 and 11c3acd).
     - ``model_agreement`` (``converter.model_error_lsb``, 0, 0, 0 and 1 LSB) with the level
       table and ``model_sampling_gain`` that the converter bench prints. Known-answer tests of
       the gain's read and of its effect on the codes and the tone (``tests/test_blocks.py``,
       ``tests/test_model.py``).
   * - DR26
     - The datasheet adds the typical logic power to every corner's analog power, while the
       same activity costs more at the fast Liberty and less at the slow one.
     - minor
     - The converter bench prices the logic at the kit's Liberty nearest to the corner (same
       process, then nearest temperature, then nearest voltage) and prints its name. It also
       splits VDD by block from the drain currents of the transistors on VDD, closing on the
       total within 0.05 uW. With the register at its floor (DR23) the logic is 41.0 uW at
       tt_025C_1v80, 30.7 and 32.8 uW at the two ss Liberty and 53.0 uW at ff_100C_1v95, and a
       hot fast part draws 126.5 uW (clean-clone CI run of 2026-12-20 on 11c3acd).
     - The datasheet's table of power by block at every corner, written by
       ``scripts/datasheet_plots.py`` from the sign-off run, and its timing diagram of one frame
       (``scripts/timing_diagram.py``). Known-answer tests of the Liberty choice and of the split.
   * - DR27
     - The model's Python imports in a circle through the converter bench, which held the ngspice
       runner, the run settings and the frame timing.
     - minor
     - These live in ``sundial/simulation.py``, which imports nothing of the package. The
       block runs and the sampler bench import it, the model imports them, and the benches sit
       above the model.
     - ``tests/test_imports.py`` (no circle in the package's import graph, with a planted
       circle that it must find).
