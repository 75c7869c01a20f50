# sundial-sar

sundial-sar is a 10-bit, 2 MS/s fully differential SAR ADC on SKY130, the shared conversion
block of our industrial sensor-interface chips. It runs from 1.62 to 1.98 V over -40 to 125 C
with a 1.5 V reference and a 32 MHz bench clock, and converts a differential input of ±1.5 V
about a 0.75 V common mode (one LSB is 2.93 mV). It uses monotonic capacitor switching: both
arrays sample on their top plates with every bottom plate at VREF, the MSB is decided with no
switching, and after each later decision exactly one capacitor steps down on the side that was
higher. The comparator is therefore a PMOS-input StrongArm latch, whose common mode walks from
0.75 V to near ground in every conversion.

```
 INP -200R-> bootstrap_switch --+-- TOP_P --> comparator --> sr_latch --Q/QB--> sar_logic --> DATA[9:0], VALID
                                 |   cdac (512 Cu)   ^ COMP_CLK      ^               |  SAMPLE, COMPARE
 INN -200R-> bootstrap_switch --+-- TOP_N -----------+          clock_gate <-- CLK --+  DP[8:0], DN[8:0]
                                 |   cdac (512 Cu)                                     (buffer_chain -> dac_switch)
                       RST_N --> top_clamp (both top plates to VSS while in reset)
```

RST_N is asynchronous. While it is low the logic holds SAMPLE low and every bank at VREF, and
`top_clamp` holds both top plates at VSS, so the supplies and the reference can ramp with the
inputs present. The comparator, its SR latch and the clock gate are drawn in Magic
(`layout/comparator.tcl`, picture in `doc/comparator_layout.png`) and simulated from their
extracted netlists. The other cells are schematics.

## Results

The figures below come from the sign-off run `make check` of 2026-12-20 on this tree
(build/signoff/adc/spec/table.md and build/signoff/comparator/spec/table.md), which ended in
SIGNOFF OPEN for `signoff/adc.toml` and SIGNOFF PASS for `signoff/comparator.toml`, unless a
row names another run. Worst values are over the four locked corners (tt_27C_1v80,
ss_n40C_1v62, ss_125C_1v62, ff_125C_1v98) and, for the comparator, over common modes of 0,
0.25, 0.5 and 0.75 V. "Extracted" is a bench of the drawn cells alone, simulated from their
extracted netlists. "Mixed" is a bench of schematic cells that also holds the drawn comparator,
SR latch or clock gate, simulated from their extracted netlists, as sign-off reports it "on the
schematic".

| Figure | Limit | Result | Where | Source |
|---|---|---|---|---|
| Comparator delay at 1 mV | at most 8 ns | 4.72 ns | ss_n40C_1v62, 0.75 V | extracted |
| Comparator input-referred noise (an estimate from .noise) | at most 0.9 mV rms | 0.679 mV rms | ff_125C_1v98, 0 V | extracted |
| Comparator noise, stretch | at most 0.6 mV rms | 0.679 mV rms, missed at 2 of 16 points | ff_125C_1v98, 0 V | extracted |
| Comparator offset shift from the last decision, mean and 3 sigma of 30 seeds | within ±1.2 mV | -4.84 to +4.56 mV, missed | tt_27C_1v80, 0.75 V | extracted |
| Comparator offset shift at the other three corners (`signoff sim signoff/adc.toml comparator_offset --samples 30`, 2026-12-20) | within ±1.2 mV | -5.32 to +5.03 mV, missed; -0.78 to +0.77 mV at 0.05 V | ss_125C_1v62, 0.75 V | extracted |
| Capacitance difference of DIP and DIN, LP and LN | at most 0.25 fF | 0.084 fF | every corner | extracted |
| Drawn cells, DRC and LVS | zero errors, match | zero errors, match | comparator, sr_latch, clock_gate | layout |
| Converter, largest distance from the fitted line | at most 1 LSB | 0.43 LSB | tt_27C_1v80 | mixed |
| Converter, largest distance from the fitted line | at most 2 LSB | 0.43 LSB | tt_27C_1v80 | mixed |
| Converter with mismatch, three seeds | at most 2 LSB | 0.49 LSB | tt_27C_1v80, sample 1 | mixed |
| Converter offset, untrimmed | reported | -0.11 to -0.06 LSB | all corners | mixed |
| Converter gain error, untrimmed | reported | 0.49 to 0.74% | all corners | mixed |
| Analog power at 2 MS/s (supply and reference) | part of 150 uW | 66.4 uW | tt_27C_1v80 | mixed |
| Analog power at the fast hot corner | at most 75 uW | 95.0 uW, missed | ff_125C_1v98 | mixed |
| Array settling error at the comparator's clock edge | at most 0.15 mV | 0.0037 mV | ss_125C_1v62 | mixed |
| Sampler hold droop at 300 ns | at most 0.15 mV | 0.0057 mV | ff_125C_1v98 | mixed |
| Sampler, largest voltage across a device over VDD | at most 1.05 | 1.040 | ss_n40C_1v62 | mixed |
| Start-up and mid-conversion reset, largest voltage across a sampler or comparator-input device over VDD | at most 1.05 | 1.043 | ff_125C_1v98 | mixed |
| Top plate above the input while the arrays reset and track | at most 10 mV | 5.3 mV | ff_125C_1v98 | mixed |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | RTL in Icarus | RTL |

The analog power is 57.2 uW at ss_n40C_1v62, 62.1 uW at ss_125C_1v62, 66.4 uW at tt_27C_1v80
and 95.0 uW at ff_125C_1v98. Most of it is the comparator, whose integrating nodes charge on
towards VDD after each decision (76.6 uW at ff_125C_1v98, from a block-by-block split recorded
in `doc/failures.md`).

Each block's short bench was also run at eleven crossed corners (`make crossed`), recorded in
`doc/crossed_corners.md`. Every binding row holds there. The transient S-curve check of the noise
estimate (`make scurve`) is recorded in `doc/comparator_scurve.md`.

Not yet met, or not yet built, and listed in `signoff/pending` with the reasons: the comparator's
offset shift across common mode and the analog power at ff_125C_1v98, each missed after three
recorded attempts (`doc/failures.md`), because the comparator integrates with a gain of about 1
near 0 V common mode and charges its integrating nodes to VDD; the total power with the routed
logic; the model's DNL, INL and SNDR and its agreement with the transistors; the OpenROAD flow of
the logic; the sampler's dynamic linearity bench; the bank-drive pulse check on the routed logic;
the planted faults in the logic and in a circuit that moves a figure of the model; and the
datasheet.

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, netlisted into `build/xschem/` by the build |
| `spice/` | the array (`cdac.spice`) and the analog core (`sar_adc.spice`), hand-written SPICE |
| `rtl/` | the SAR register (`sar_logic.sv`), its co-simulation top and its testbench |
| `benches/` | ngspice decks and bench commands, run by `signoff` |
| `layout/` | the Magic script that draws the comparator, SR latch and clock gate |
| `sundial/` | Python measurement code: the converter and start-up benches, line fit, noise integration, S-curve fit |
| `scripts/` | netlisting, the co-simulation build and the crossed-corner table |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests, their cases and the planted faults |
| `doc/` | design review, design failures, crossed corners, the noise S-curve check, the layout picture |

## Running

The project needs the `signoff` command, ngspice 45 with XSPICE and d_cosim, xschem, Magic,
netgen, KLayout, Verilator, Icarus Verilog and the SKY130 PDK under `$PDK_ROOT`, and Python 3.11
with the packages in `requirements.txt`. Only a run whose last line is SIGNOFF PASS is signed off. While items stand
in `signoff/pending` the verdict is SIGNOFF OPEN.

Build the netlists, the co-simulation library and the layout, then run the converter at typical:

    make all
    make sim BENCH=converter CORNER=tt_27C_1v80

Run the tests:

    make test

`make check` runs the whole sign-off on every configuration in `signoff/` (`signoff/adc.toml`
and `signoff/comparator.toml`), as CI does in `.ci/run`. `make crossed`, `make scurve` and
`make layout-png` are longer runs or generators kept outside CI.
