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
                                     cdac (512 Cu)                                     (buffer_chain -> dac_switch)
```

## Results

Every figure below is from the schematic (no block is drawn yet) and comes from the sign-off run
`signoff run signoff/adc.toml` of 2026-12-19 (build/signoff/adc/spec/table.md), which ended in
SIGNOFF OPEN. Worst values are over the four corners (tt_27C_1v80, ss_n40C_1v62, ss_125C_1v62,
ff_125C_1v98) and, for the comparator, over common modes of 0, 0.25, 0.5 and 0.75 V.

| Figure | Limit | Result | Where | Source |
|---|---|---|---|---|
| Comparator delay at 1 mV | at most 8 ns | 2.85 ns | ss_n40C_1v62, 0.75 V | schematic |
| Comparator input-referred noise (an estimate from .noise) | at most 0.9 mV rms | 0.69 mV rms | ff_125C_1v98, 0 V | schematic |
| Comparator noise, stretch | at most 0.6 mV rms | 0.69 mV rms, missed at 2 of 16 points | ff_125C_1v98, 0 and 0.25 V | schematic |
| Converter, largest distance from the fitted line | at most 1 LSB | 0.15 LSB | tt_27C_1v80 | schematic |
| Converter, largest distance from the fitted line | at most 2 LSB | 0.32 LSB | ff_125C_1v98 | schematic |
| Converter with mismatch, three seeds | at most 2 LSB | 0.51 LSB | tt_27C_1v80, sample 3 | schematic |
| Converter offset, untrimmed | reported | -0.06 to 0.005 LSB | all corners | schematic |
| Converter gain error, untrimmed | reported | 0.36 to 0.49% | all corners | schematic |
| Analog power at 2 MS/s (supply and reference) | part of 150 uW | 56.9 uW | tt_27C_1v80 | schematic |
| Array settling error at the comparator's clock edge | at most 0.15 mV | 0.001 mV | ss_125C_1v62 | schematic |
| Sampler hold droop at 300 ns | at most 0.15 mV | 0.011 mV | ff_125C_1v98 | schematic |
| Sampler, largest voltage across a device over VDD | at most 1.05 | 1.035 | ss_n40C_1v62 | schematic |
| Top plate above the input while the arrays reset and track | at most 10 mV | 3.9 mV | ss_n40C_1v62 | schematic |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | RTL in Icarus | RTL |

Not yet met or not yet built, and listed in `signoff/pending`: the total power with the routed
logic, the model's DNL, INL and SNDR and its agreement with the transistors, the OpenROAD flow of
the logic, the drawn comparator and latch, the planted faults and the datasheet.

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, netlisted into `build/xschem/` by the build |
| `spice/` | the array (`cdac.spice`) and the analog core (`sar_adc.spice`), hand-written SPICE |
| `rtl/` | the SAR register (`sar_logic.sv`), its co-simulation top and its testbench |
| `benches/` | ngspice decks and bench commands, run by `signoff` |
| `sundial/` | Python measurement code: the converter bench, line fit, noise integration |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures |

## Running

The project needs the `signoff` command, ngspice 45 with XSPICE and d_cosim, xschem, Verilator,
Icarus Verilog and the SKY130 PDK under `$PDK_ROOT`, and Python 3.11 with the packages in
`requirements.txt`. Only a run whose last line is SIGNOFF PASS is signed off. While items stand
in `signoff/pending` the verdict is SIGNOFF OPEN.

Build the netlists and the co-simulation library, then run the converter at typical:

    make all
    make sim BENCH=converter CORNER=tt_27C_1v80

Run the tests:

    make test

`make check` runs the whole sign-off (`signoff run signoff/adc.toml`), as CI does in `.ci/run`.
