# sundial-sar datasheet

sundial-sar is a 10-bit, 2 MS/s fully differential SAR ADC for SKY130, the shared conversion
block of our industrial sensor-interface chips. It samples each input on the top plate of its
own binary capacitor array through a bootstrapped NMOS switch and converts with monotonic
capacitor switching: the MSB is decided with no switching, and after each later decision exactly
one bank on the higher side steps its bottom plate from VREF to ground. A PMOS-input StrongArm
comparator decides, an SR latch holds each decision and a synchronous SAR register sets the
banks and delivers the code. There is no bias circuit, no amplifier and no trim.

```
 INP -200R-> bootstrap_switch --+-- TOP_P --> comparator --> sr_latch --Q/QB--> sar_logic --> DATA[9:0], VALID
                                 |   cdac (512 Cu)   ^ COMP_CLK      ^               |  SAMPLE, COMPARE
 INN -200R-> bootstrap_switch --+-- TOP_N -----------+          clock_gate <-- CLK --+  DP[8:0], DN[8:0]
                                 |   cdac (512 Cu)                                     (buffer_chain -> dac_switch)
                       RST_N --> top_clamp (both top plates to VSS while in reset)
```

The analog core is `sar_adc` (`spice/sar_adc.spice`) and the register is `sar_logic`
(`rtl/sar_logic.sv`, routed on sky130_fd_sc_hd). The comparator, its SR latch and the clock gate
are drawn in Magic. The other cells are schematics.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VDD_COMP | supply | supply of the comparator, its SR latch and the clock gate, at the same voltage as VDD. Routed and decoupled apart from VDD, away from the bank drivers' edges |
| VSS | supply | ground |
| VREF | reference | 1.5 V, the bottom plates' high level and the full scale |
| INP, INN | analog input | differential input about a 0.75 V common mode, sampled on the top plates |
| CLK | input | 32 MHz conversion clock, 16 cycles a conversion |
| RST_N | input | asynchronous reset, active low. Clamps both top plates to VSS and returns every bank to VREF |
| DATA[9:0] | output | code of the last conversion, offset binary (0 for -FS, 1023 for +FS) |
| VALID | output | high for the first cycle of the frame in which DATA changes |

The core and the register also meet at SAMPLE, COMPARE, DP[8:0], DN[8:0], Q and QB, which a
chip integrator does not reach.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.80 | 1.98 | V |
| Junction temperature | -40 | 27 | 125 | C |
| VREF | | 1.5 | | V |
| VREF source resistance | | | 10 | ohm |
| Clock frequency | | 32 | | MHz |
| Sample rate | | 2 | | MS/s |
| Input common mode | | 0.75 | | V |
| Differential full scale (nominal) | -1.5 | | 1.5 | V |
| Source resistance per input | | | 200 | ohm |

One LSB is 2.93 mV. With top-plate sampling the range is ±1.5 V × C/(C + Cp), so it is about
0.7% under the nominal range. In the sign-off run named below, the model's top-plate run at
tt_27C_1v80 gives bank weights that sum to 0.9908, against 511/512 with no parasitic, and a
scratch run of the same block on 2026-12-20 put the array at 5.18 pF and its top-plate parasitic
at 38 fF. The SNDR test tone is therefore -0.5 dBFS of the nominal range (1.416 V differential
peak).

## Frame timing

A conversion takes one frame of 16 CLK cycles (500 ns). The register acts on rising edges, and
its outputs settle within 2.5 ns of the edge at the slow Liberty corner.

| Cycle | SAMPLE | COMPARE | What happens |
|---|---|---|---|
| 0 | low | low | The tenth decision of the previous frame is taken. DATA and VALID update, and every bank returns to VREF while the top plates float |
| 1 to 5 | high | low | Both inputs are tracked for 156 ns |
| 6 | falls | high | The top plates hold the sample. The comparator decides the MSB in the low half |
| 7 to 15 | low | high | Each edge takes the last decision and drops one bank on the higher side, which settles in the high half. The comparator decides in the low half |

SAMPLE never rises in the edge that returns the banks, because the top plates would then peak
near 2 V. RST_N is asserted asynchronously and released through two flops. While it is low
SAMPLE is low, every bank is at VREF and both top plates are clamped to VSS, so VDD and VREF may
ramp in either order with the inputs present. The first conversion starts at the second rising
edge after release.

One frame of the converter bench at tt_27C_1v80, from the sign-off run named with the table of
figures below (`scripts/timing_diagram.py`, frame 4 of the bench), shows the order. Bank 8 of the P
array falls after the MSB decision, and both top plates then step down together through the
conversion and return to the held input in cycle 0.

![One conversion frame](datasheet_timing.png)

## Performance

Every row below is a row of the specification or of the project. Each figure names its source:
"model" is the Python model fed by block simulations at the same corner and mismatch sample,
"extracted" is a bench of the drawn comparator, SR latch and clock gate alone from their
extracted netlists, and "schematic, comparator extracted" is a bench of schematic cells that
also holds the drawn cells as extracted. The worst value over each row's common modes and
mismatch samples is given at each corner.

<!-- figures: begin -->
Made by scripts/datasheet_plots.py from the clean-clone CI run of 2026-12-20 on commit 11c3acd. Each corner's figure is the worst over its common modes and samples.

| Figure | Unit | Limit | tt_27C_1v80 | ss_n40C_1v62 | ss_125C_1v62 | ff_125C_1v98 | Verdict | Source |
|---|---|---|---|---|---|---|---|---|
| clock edge to decision at 1 mV differential input, both polarities, loaded by the SR latch, extracted (`comparator_delay.delay_ns`) | ns | at most 8 | 1.766 | 3.97 | 2.844 | 1.284 | met | extracted |
| input-referred noise, an estimate from .noise, extracted (`comparator_noise.noise_mv`) | mV rms | at most 0.9 | 0.3987 | 0.4484 | 0.4822 | 0.6442 | met | extracted |
| input-referred noise, an estimate from .noise, extracted (`comparator_noise.noise_mv`) | mV rms | at most 0.6, stretch | 0.3987 | 0.4484 | 0.4822 | 0.6442 | missed (stretch) | extracted |
| largest distance of a code from the line fitted to the eight DC levels (`converter.line_error_lsb`) | LSB | at most 1 | 0.4334 | - | - | - | met | schematic, comparator extracted |
| largest distance of a code from the line fitted to the eight DC levels (`converter.line_error_lsb`) | LSB | at most 2 | 0.4334 | 0.3233 | 0.3233 | 0.3915 | met | schematic, comparator extracted |
| as converter_corners, with device mismatch, three fixed seeds (`converter.line_error_lsb`) | LSB | at most 2 (each of 3 samples) | 0.4509 | - | - | - | met | schematic, comparator extracted |
| untrimmed offset of the fitted line, reported (`converter.offset_lsb`) | LSB | reported, stretch | -0.1094 | -0.0629 | -0.0629 | -0.0666 | reported | schematic, comparator extracted |
| untrimmed gain error of the fitted line, reported (`converter.gain_error_pct`) | % | reported, stretch | 0.5771 | 0.4869 | 0.4869 | 0.737 | reported | schematic, comparator extracted |
| largest difference between model and transistor codes on the eight DC levels (`converter.model_error_lsb`) | LSB | at most 1 | 0 | 0 | 0 | 1 | met | schematic, comparator extracted |
| supply and reference power on transistors plus logic power from the routed netlist (`converter.power_uw`) | uW | at most 150 | 95.39 | - | - | - | met | schematic, comparator extracted |
| largest DNL over the model's mismatch draws (`model.dnl_lsb`) | LSB | at most 0.8 (each of 3 samples) | 1.245 | 1.214 | 1.178 | 1.118 | missed | model |
| largest INL over the model's mismatch draws (`model.inl_lsb`) | LSB | at most 1 (each of 3 samples) | 1.169 | 1.147 | 1.084 | 1.016 | missed | model |
| lowest SNDR over the model's mismatch draws, full-scale input near Nyquist at -0.5 dBFS of the nominal range (1.416 V differential peak) (`model.sndr_db`) | dB | at least 56 (each of 3 samples) | 60.26 | 59.68 | 59.83 | 59.21 | met | model |
| lowest SNDR over the model's mismatch draws, full-scale input near Nyquist at -0.5 dBFS of the nominal range (1.416 V differential peak) (`model.sndr_db`) | dB | at least 58.5 (each of 3 samples), stretch | 60.26 | 59.68 | 59.83 | 59.21 | met (stretch) | model |
| mismatches of the self-checking bench against its model (`sar_logic.failures`) |  | at most 0 | 0 | - | - | - | met | RTL |
| outputs unknown after reset, in Icarus (`sar_logic.unknown_outputs`) |  | at most 0 | 0 | - | - | - | met | RTL |
| routing and antenna violations of the routed logic (`sar_flow.violations`) |  | at most 0 | 0 | - | - | - | met | routed netlist |
| worst setup slack at the slow and the fast corner, 5% derate, 32 MHz (`sar_flow.setup_slack_ns`) | ns | at least 0 | 0.3686 | - | - | - | met | routed netlist |
| worst hold slack at the slow and the fast corner, 5% derate (`sar_flow.hold_slack_ns`) | ns | at least 0 | 0.1002 | - | - | - | met | routed netlist |
| largest voltage across two terminals of any sampler or clamp device, or from a comparator input gate to its source, drain or body, over the corner's VDD, while VDD and then VREF ramp with full-scale inputs present and while a conversion is cut short by reset (`startup.stress_ratio`) |  | at most 1.05 | 1.033 | 1.04 | 1.035 | 1.043 | met | schematic, comparator extracted |
| THD of the held differential values of both samplers on their loads, coherent -0.5 dBFS tone near Nyquist through 200 ohm, frame timing (`sampler_linearity.thd_dbc`) | dBc | at most -70 | -92.38 | -71.39 | -77.48 | -79.64 | met | schematic, comparator extracted |
| largest voltage across any two terminals of any switch device, over the corner's VDD, alternating full-scale inputs (`sampler.stress_ratio`) |  | at most 1.05 | 1.036 | 1.04 | 1.034 | 1.038 | met | schematic, comparator extracted |
| differential hold droop 300 ns after sampling, 1.5 V and 0 V inputs, top plates stepped as in a conversion (`sampler.droop_mv`) | mV | at most 0.15 | - | - | - | 0.008856 | met | schematic, comparator extracted |
| peak of either top plate while the arrays return to VREF and the input is tracked, above the higher of the old and new input (`converter.top_plate_excess_mv`) | mV | at most 10 | 3.925 | 3.934 | 3.077 | 5.302 | met | schematic, comparator extracted |
| analog power from VDD and VREF at 2 MS/s, averaged over the converter bench's conversions (`converter.analog_power_uw`) | uW | at most 75 | - | - | - | 73.54 | met | schematic, comparator extracted |
| top-plate error at the comparator's clock edge after the MSB bank falls through its own buffer chain (`cdac_settling.error_mv`) | mV | at most 0.15 | - | 0.002211 | 0.002565 | - | met | schematic, comparator extracted |
| largest voltage across two terminals of any comparator device (gate, drain, source and well), over the corner's VDD, through two decisions and their resets, loaded by the SR latch (`comparator_delay.stress_ratio`) |  | at most 1.05 | 1.026 | 1.035 | 1.025 | 1.022 | met | extracted |
| larger of the capacitance differences between DIP and DIN and between LP and LN, from the noise bench's AC run on the drawn comparator (`comparator_noise.cap_imbalance_ff`) | fF | at most 0.25 | 0.0761 | 0.0842 | 0.059 | 0.058 | met | extracted |
| offset at the common mode of decision 1 (0.75 V) less the offset at the last decision's (0.75 V / 512), one mismatch draw, by bisection (`comparator_offset.shift_1_mv`) | mV | at least -1.2 and at most 1.2 (3sigma of 30 samples) | -5.907 to 5.095 | -5.716 to 5.293 | -6.245 to 5.391 | -6.458 to 4.959 | missed | extracted |
| offset at the common mode of decision 2 (0.375 V) less the offset at the last decision's (0.75 V / 512), one mismatch draw, by bisection (`comparator_offset.shift_2_mv`) | mV | at least -1.2 and at most 1.2 (3sigma of 30 samples) | -4.319 to 3.796 | -4.381 to 4.139 | -4.545 to 4.001 | -4.491 to 3.508 | missed | extracted |
| offset at the common mode of decision 3 (0.19 V) less the offset at the last decision's (0.75 V / 512), one mismatch draw, by bisection (`comparator_offset.shift_3_mv`) | mV | at least -1.2 and at most 1.2 (3sigma of 30 samples) | -2.733 to 2.415 | -2.927 to 2.768 | -2.881 to 2.547 | -2.748 to 2.16 | missed | extracted |
| offset at the common mode of decision 5 (0.05 V) less the offset at the last decision's (0.75 V / 512), one mismatch draw, by bisection (`comparator_offset.shift_5_mv`) | mV | at least -1.2 and at most 1.2 (3sigma of 30 samples) | -0.8531 to 0.7555 | -0.9775 to 0.9228 | -0.9071 to 0.8049 | -0.8244 to 0.6467 | met | extracted |
| offset after a full-scale decision of one sign less the offset after one of the other sign, at the real frame timing (`comparator_memory.memory_mv`) | mV | at least -0.3 and at most 0.3 | 0 | 0 | 0 | 0 | met | extracted |
| pulses on the bank drives (edges beyond the one a decision calls for in a clock cycle, two to a pulse) over 24 frames of random decisions, routed netlist with its typical extracted delays (`sar_flow.drive_pulses`) |  | at most 0 | 0 | - | - | - | met | routed netlist |
<!-- figures: end -->

## Power

In the sign-off run named above the table of figures, at tt_27C_1v80 and 2 MS/s the converter
draws 95.4 uW, against the specification's 150 uW. The analog part, from VDD and VREF on
transistors with the drawn cells extracted, is 54.4 uW (VDD 41.8 uW, VREF 12.5 uW), averaged
over the converter bench's eight conversions. The logic's part is 41.0 uW, from the routed
netlist simulated at gate level with the same conversions' decisions and OpenSTA's power with
the flow's parasitics. A hot fast part (ff_125C_1v98) draws 126.5 uW, of which 53.0 uW is
logic.

The power is split by block in the converter bench itself. The comparator, its SR latch and the
clock gate take their supply from VDD_COMP, which the bench feeds from its VDD supply through a
0 V source of its own. The samplers (with the top clamp) and the bank drivers share VDD inside
`sar_adc`, so the bench adds up the drain currents of the transistors whose drain or source is on
VDD, block by block, and checks that the parts close on the total within 0.05 uW. The reference
power is the VREF source's. The logic is priced at the kit's Liberty nearest to the corner (same
process, then nearest temperature, then nearest voltage), whose name the bench prints. Its
activity comes from the typical delay file at every corner, because the flow writes no other.

<!-- power: begin -->
Made by scripts/datasheet_plots.py from the clean-clone CI run of 2026-12-20 on commit 11c3acd. Each figure is averaged over the converter bench's eight conversions at 2 MS/s.

| Corner | Comparator, latch, gate (uW) | Samplers and clamp (uW) | Bank drivers (uW) | VREF (uW) | Logic (uW) | Logic Liberty | Total (uW) |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 38.6 | 2.0 | 1.3 | 12.5 | 41.0 | sky130_fd_sc_hd__tt_025C_1v80 | 95.4 |
| ss_n40C_1v62 | 30.1 | 1.7 | 1.0 | 15.0 | 30.7 | sky130_fd_sc_hd__ss_n40C_1v60 | 78.6 |
| ss_125C_1v62 | 33.1 | 1.8 | 1.1 | 15.0 | 32.8 | sky130_fd_sc_hd__ss_100C_1v60 | 83.8 |
| ff_125C_1v98 | 58.5 | 2.8 | 1.8 | 10.5 | 53.0 | sky130_fd_sc_hd__ff_100C_1v95 | 126.5 |
<!-- power: end -->

At ff_125C_1v98 the analog part meets the project's 75 uW row by 1.5 uW (73.5 uW). The
comparator's tail stops once either side has decided, so most of its charge is the integrating
nodes' rise to the decision.

![Power by part](datasheet_power.png)

## Curves

The comparator's delay at 1 mV and its input-referred noise against common mode, at each
corner, from the extracted comparator:

![Comparator delay and noise](datasheet_comparator.png)

The model's DNL and INL for its worst draw, and its output spectrum for the draw with the lowest
SNDR:

![Model DNL and INL](datasheet_linearity.png)

![Model spectrum](datasheet_spectrum.png)

The plots and the tables of figures and of power are made by `scripts/datasheet_plots.py`, and
the timing diagram by `scripts/timing_diagram.py` (both by `make plots RUN=...`), from the
sign-off run named above the table.

## Layout

The comparator, its SR latch and the clock gate are drawn in one Magic script
(`layout/comparator.tcl`) with a common-centroid input pair and a mirror-symmetric core. They
pass the kit's DRC and LVS in `signoff/comparator.toml`, and every comparator figure above comes
from their extracted netlist. In the sign-off run of `signoff/comparator.toml` that came with
the table's run, the comparator is 2527 um2, the SR latch 120 um2 and the clock gate 62 um2. The
sampler, the clamp, the arrays and their drivers are schematics with estimated wire loads, and
the register is routed on sky130_fd_sc_hd in a 76.8 um by 76.8 um die (30% utilization, the
table's run) with no routing or antenna violation.

![Comparator layout](comparator_layout.png)

## Open items

These rows are missed and stand in `signoff/pending` with their reasons.

- The comparator's offset shift between the first decisions and the last (rows
  comparator_offset_shift_1 to _3). Its mean plus and minus three sigma over 30 seeds reaches
  -6.46 to +4.96 mV against ±1.2 mV. The latch PMOS mismatch carries it, and its effect on the
  offset near 0 V common mode is about twice that at 0.75 V. Nine attempts are recorded in the
  design failures. Kicks of the latch or integrating nodes below ground are held to 0.05 x VDD
  by the stress limit, and neither they nor the other arrangements brought the two ends of the
  range within the row.
- The model's DNL and INL (1.25 and 1.17 LSB at worst against 0.8 and 1.0), which follow from
  that shift at the major transitions. Each of the model's three samples is one comparator draw:
  the third is over at every corner, and the first two are within both rows.

The comparator noise stretch row (0.6 mV rms) is missed at ff_125C_1v98 and 0 V (0.644 mV rms),
with the same cause as the offset shift. The model's SNDR stretch row (58.5 dB) is met.
