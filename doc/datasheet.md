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
0.7% under the nominal range (the array is 5.18 pF and its top-plate parasitic 38 fF at
tt_27C_1v80, from the model's block run). The SNDR test tone is therefore -0.5 dBFS of the
nominal range (1.416 V differential peak).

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

## Performance

Every row below is a row of the specification or of the project. Each figure names its source:
"model" is the Python model fed by block simulations at the same corner and mismatch sample,
"extracted" is a bench of the drawn comparator, SR latch and clock gate alone from their
extracted netlists, and "schematic, comparator extracted" is a bench of schematic cells that
also holds the drawn cells as extracted. The worst value over each row's common modes and
mismatch samples is given at each corner.

<!-- figures: begin -->
<!-- figures: end -->

## Power

## Curves

## Layout

The comparator, its SR latch and the clock gate are drawn in one Magic script
(`layout/comparator.tcl`) with a common-centroid input pair and a mirror-symmetric core. They
pass the kit's DRC and LVS in `signoff/comparator.toml`, and every comparator figure above
comes from their extracted netlist.

![Comparator layout](comparator_layout.png)

## Open items
