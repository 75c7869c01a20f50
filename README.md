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

RESULTS_TABLE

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
