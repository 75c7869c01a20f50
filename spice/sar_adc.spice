* sar_adc: analog core of the 10-bit SAR ADC
* Leaf cells (bootstrap_switch, top_clamp, comparator, sr_latch, clock_gate, and the
* dac_switch and buffer_chain inside cdac) come from the xschem netlists.

.subckt sar_adc VDD VDD_COMP VSS VREF INP INN CLK RST_N SAMPLE COMPARE
+ DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 Q QB

* samplers
xsample_p VDD VSS SAMPLE INP TOP_P bootstrap_switch
xsample_n VDD VSS SAMPLE INN TOP_N bootstrap_switch

* arrays
xarray_p VDD VREF VSS TOP_P DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 cdac
xarray_n VDD VREF VSS TOP_N DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 cdac

* top plates held at VSS in reset
* RST_N is the converter's own reset input, not the register's released copy, so the clamp
* is on from the first moment of a reset and through the supply and reference ramps.
xclamp VDD VSS RST_N TOP_P TOP_N top_clamp

* comparator and decision latch, on their own supply pin
* VDD_COMP is kept apart from VDD so that the comparator's supply can be routed and decoupled
* away from the bank drivers' edges. Both pins must be at the same voltage.
xgate VDD_COMP VSS CLK COMPARE COMP_CLK clock_gate
xcomparator VDD_COMP VSS COMP_CLK TOP_P TOP_N OUT_P OUT_N comparator
xlatch VDD_COMP VSS OUT_P OUT_N Q QB sr_latch

* wiring from the gate to the comparator and from the comparator to the latch
cwire_clk COMP_CLK VSS 5f
cwire_outp OUT_P VSS 2f
cwire_outn OUT_N VSS 2f
.ends sar_adc
