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
inputs present. The comparator's tail stops once either side has decided, and its latch nodes
are tied together in reset. The comparator, its SR latch and the clock gate run from their own
supply pin (VDD_COMP), are drawn in Magic (`layout/comparator.tcl`, picture in
`doc/comparator_layout.png`) and are simulated from their extracted netlists. The other cells
are schematics.

## Results

The datasheet (`doc/datasheet.md`) holds every figure at every corner. The main ones below come
from the clean-clone CI run of 2026-12-20 on commit 11c3acd. Its `signoff/adc.toml` caught its
three planted faults and ended in SIGNOFF OPEN, with every row that failed on the pending list.
`signoff/comparator.toml` ended in SIGNOFF PASS with its layout fault caught. Worst values are over
the four locked corners (tt_27C_1v80, ss_n40C_1v62, ss_125C_1v62, ff_125C_1v98) and, for the
comparator, over common modes of 0, 0.25, 0.5 and 0.75 V. "Extracted" is a bench of the drawn
cells alone, from their extracted netlists. "Mixed" is a bench of schematic cells that also
holds the drawn comparator, SR latch and clock gate from their extracted netlists. "Model" is
the Python model fed by block runs at the same corner and mismatch sample.

| Figure | Limit | Result | Where | Source |
|---|---|---|---|---|
| Comparator delay at 1 mV | at most 8 ns | 3.97 ns | ss_n40C_1v62, 0.75 V | extracted |
| Comparator input-referred noise (an estimate from .noise) | at most 0.9 mV rms | 0.644 mV rms | ff_125C_1v98, 0 V | extracted |
| Comparator noise, stretch | at most 0.6 mV rms | 0.644 mV rms, missed at 1 of 16 points | ff_125C_1v98, 0 V | extracted |
| Comparator offset shift, decision 1 against the last, mean and 3 sigma of 30 seeds | within ±1.2 mV | -6.46 to +4.96 mV, missed | ff_125C_1v98 | extracted |
| The same at decisions 2 and 3 | within ±1.2 mV | -4.55 to +4.00 mV and -2.93 to +2.77 mV, missed | ss_125C_1v62, ss_n40C_1v62 | extracted |
| The same at decision 5 | within ±1.2 mV | -0.98 to +0.92 mV | ss_n40C_1v62 | extracted |
| Offset after a full-scale decision of one sign less the other's | within ±0.3 mV | 0 mV | every corner, 0 and 0.75 V | extracted |
| Comparator, largest voltage across a device over VDD | at most 1.05 | 1.035 | ss_n40C_1v62 | extracted |
| Capacitance difference of DIP and DIN, LP and LN | at most 0.25 fF | 0.084 fF | ss_n40C_1v62 | extracted |
| Drawn cells, DRC and LVS | zero errors, match | zero errors, match | comparator, sr_latch, clock_gate | layout |
| Converter, largest distance from the fitted line | at most 1 LSB at typical, 2 LSB | 0.43 LSB | tt_27C_1v80 | mixed |
| Converter with mismatch, three seeds | at most 2 LSB | 0.45 LSB | tt_27C_1v80 | mixed |
| Converter offset and gain error, untrimmed | reported | -0.11 to -0.06 LSB, 0.49 to 0.74% | all corners | mixed |
| Model and transistor codes on the eight levels | within 1 LSB | 0 LSB at three corners, 1 LSB at one level of eight | ff_125C_1v98 | model and mixed |
| Total power at 2 MS/s (analog and routed logic) | at most 150 uW | 95.4 uW (54.4 analog, of it 38.6 comparator, 41.0 logic) | tt_27C_1v80 | mixed and routed |
| The same at the fast hot corner, logic at ff_100C_1v95 | reported | 126.5 uW (73.5 analog, 53.0 logic) | ff_125C_1v98 | mixed and routed |
| Analog power at the fast hot corner | at most 75 uW | 73.5 uW | ff_125C_1v98 | mixed |
| Model DNL, worst of 100 draws, three seeds | at most 0.8 LSB | 1.25 LSB, missed | tt_27C_1v80, seed 3 | model |
| Model INL, the same | at most 1.0 LSB | 1.17 LSB, missed | tt_27C_1v80, seed 3 | model |
| Model SNDR, -0.5 dBFS at 0.97 MHz, worst of 100 draws | at least 56 dB (58.5 stretch) | 59.2 dB | ff_125C_1v98 | model |
| Sampler THD, -0.5 dBFS at 0.97 MHz | at most -70 dBc | -71.4 dBc | ss_n40C_1v62 | mixed |
| Array settling error at the comparator's clock edge | at most 0.15 mV | 0.0026 mV | ss_125C_1v62 | mixed |
| Sampler hold droop at 300 ns | at most 0.15 mV | 0.0089 mV | ff_125C_1v98 | mixed |
| Sampler, largest voltage across a device over VDD | at most 1.05 | 1.040 | ss_n40C_1v62 | mixed |
| Start-up and mid-conversion reset, largest device voltage over VDD | at most 1.05 | 1.043 | ff_125C_1v98 | mixed |
| Top plate above the input while the arrays reset and track | at most 10 mV | 5.3 mV | ff_125C_1v98 | mixed |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | RTL in Icarus | RTL |
| Routed logic: violations, setup and hold slack (5% derate) | 0, at least 0 ns | 0, +0.369 ns, +0.100 ns | slow and fast Liberty | routed |
| Pulses on the bank drives, routed netlist with its delays | 0 | 0 | 24 random frames | routed |

Each block's short bench was also run at eleven crossed corners (`make crossed`), recorded in
`doc/crossed_corners.md`, before the model and the routed logic were added. The transient S-curve
check of the noise estimate (`make scurve`) is recorded in `doc/comparator_scurve.md`.

Not met, and listed in `signoff/pending` with the reasons: the comparator's offset shift across
common mode at decisions 1 to 3, and with it the model's DNL and INL. The shift was missed after nine
recorded attempts (`doc/failures.md`). Near 0 V common mode the comparator's input pair leaves
saturation before its latch has regenerated, so the latch PMOS mismatch moves the offset about
twice as much there as at 0.75 V. A kick of the latch or integrating nodes below ground is held
to 0.05 x VDD by the stress limit, and neither it nor the other arrangements tried closed the
gap. Each of the model's three samples is one comparator draw, so its DNL and INL rows count as
met only once the shift rows are.

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, netlisted into `build/xschem/` by the build |
| `spice/` | the array (`cdac.spice`) and the analog core (`sar_adc.spice`), hand-written SPICE |
| `rtl/` | the SAR register (`sar_logic.sv`), its co-simulation top and its testbench |
| `benches/` | ngspice decks and bench commands, run by `signoff` |
| `layout/` | the Magic script that draws the comparator, SR latch and clock gate |
| `sundial/` | Python product code: the ngspice runner, run settings and frame timing (`simulation.py`), the converter's model (`model.py`) and its block runs (`blocks.py`), the converter, start-up and sampler-linearity benches, the routed logic's power at the corner's Liberty, and the reduction of codes to line fit, DNL, INL, SNDR, SFDR and THD (`linearity.py`) |
| `flow/` | the OpenROAD flow's settings, constraints and gate-level testbench for the SAR register |
| `scripts/` | netlisting, the co-simulation build, the flow, the crossed-corner table and the datasheet's plots |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests, their cases and the planted faults |
| `doc/` | datasheet, design review, design failures, crossed corners, the noise S-curve check, plots |

## Running

The project needs the `signoff` command, ngspice 45 with XSPICE and d_cosim, xschem, Magic,
netgen, KLayout, Verilator, Icarus Verilog, Yosys, OpenROAD and OpenSTA with the stock
OpenROAD flow under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, and Python 3.11 with the
packages in `requirements.txt`. Only a run whose last line is SIGNOFF PASS is signed off. While items stand
in `signoff/pending` the verdict is SIGNOFF OPEN.

Build the netlists, the co-simulation library, the layout and the routed logic (`make flow`, a
few minutes), then run the converter at typical:

    make all
    make sim BENCH=converter CORNER=tt_27C_1v80

Run the tests:

    make test

`make check` runs the whole sign-off on every configuration in `signoff/` (`signoff/adc.toml`
and `signoff/comparator.toml`), as CI does in `.ci/run`. `make plots RUN="..."` then writes the
datasheet's plots, its timing diagram and its tables of figures and of power from that run. `make crossed`, `make scurve` and
`make layout-png` are longer runs or generators kept outside CI.
