* Comparator input-referred noise, an estimate from .noise (ngspice has no periodic noise analysis)
.param vcm=0.75

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1
btemperature temperature 0 v=temper

* clocked copy for the integration time and gain
vclock clock_source 0 pulse({vdd} 0 10n 1n 1n 14.625n 31.25n)
rclock clock_source clk 50
xgate vdd 0 clk vdd comp_clk clock_gate
vinp inp_source 0 pwl(0 'vcm+0.5m' 30n 'vcm+0.5m' 31n 'vcm-0.5m')
vinn inn_source 0 pwl(0 'vcm-0.5m' 30n 'vcm-0.5m' 31n 'vcm+0.5m')
rinp inp_source inp 200
rinn inn_source inn 200
xtopp inp 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
xtopn inn 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
xeval vdd 0 comp_clk inp inn outp outn comparator
xlatch vdd 0 outp outn q qb sr_latch

* differential input of the held copies
vdiff diff 0 dc 0 ac 1
vcommon common 0 {vcm}
epair_p pair_inp common diff 0 0.5
epair_n pair_inn common diff 0 -0.5

* integration phase, with CLK high and the integrating and latch nodes held at their reset level
* The latch nodes sit 1 mV above the integrating nodes. With all four at exactly 0 V the latch
* PMOS have no drain-source voltage, and ngspice takes each unit's source from the sign of a
* numerical residue, which moved a node's capacitance by up to 0.2 fF on the drawn comparator.
xpair vdd 0 vdd pair_inp pair_inn pair_outp pair_outn comparator
vhold_dip xpair.dip 0 0
vhold_din xpair.din 0 0
vhold_lp xpair.lp 0 1m
vhold_ln xpair.ln 0 1m
hsense_dip pair_sense_p 0 vhold_dip 1
hsense_din pair_sense_n 0 vhold_din 1

* latch at turn-on, with the integrating nodes held at their level at t_int and the latch nodes at 5% of VDD
vturn_common turn_common 0 0
vturn_diff turn_diff 0 dc 0 ac 1
vturn_latch turn_latch 0 0
eturn_dip xturn.dip turn_common turn_diff 0 0.5
eturn_din xturn.din turn_common turn_diff 0 -0.5
vturn_lp xturn.lp turn_latch 0
vturn_ln xturn.ln turn_latch 0
hsense_lp turn_sense_p 0 vturn_lp 1
hsense_ln turn_sense_n 0 vturn_ln 1
xturn vdd 0 vdd common common turn_outp turn_outn comparator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* integration time, gain and regeneration time from a transient
tran 5p 60n 0 20p
let half = v(supply)[0] / 2
let turn_on = v(supply)[0] * 0.05
let latch_common = (v(xeval.lp) + v(xeval.ln)) / 2
let latch_split = abs(v(xeval.lp) - v(xeval.ln))
let integrated = v(xeval.din) - v(xeval.dip)
let integrating_common = (v(xeval.dip) + v(xeval.din)) / 2

* t_int runs from the CLK edge at the pin until the latch nodes rise to 5% of VDD, where the latch PMOS pair conducts
meas tran clock_edge_1 when v(comp_clk)=$&half rise=1
meas tran turn_on_1 when latch_common=$&turn_on rise=1 td=$&clock_edge_1
meas tran integrated_1 find integrated at=$&turn_on_1
meas tran level_1 find integrating_common at=$&turn_on_1
meas tran split_low_1 when latch_split=0.02 rise=1 td=$&turn_on_1
meas tran split_high_1 when latch_split=0.2 rise=1 td=$&split_low_1
meas tran outp_edge when v(outp)=$&half rise=1 td=$&clock_edge_1
meas tran outn_peak_1 max v(outn) from=$&clock_edge_1 to=$&outp_edge

meas tran clock_edge_2 when v(comp_clk)=$&half rise=2
meas tran turn_on_2 when latch_common=$&turn_on rise=1 td=$&clock_edge_2
meas tran integrated_2 find integrated at=$&turn_on_2
meas tran level_2 find integrating_common at=$&turn_on_2
meas tran split_low_2 when latch_split=0.02 rise=1 td=$&turn_on_2
meas tran split_high_2 when latch_split=0.2 rise=1 td=$&split_low_2
meas tran outn_edge when v(outn)=$&half rise=1 td=$&clock_edge_2
meas tran outp_peak_2 max v(outp) from=$&clock_edge_2 to=$&outn_edge

* a wrong decision leaves every figure below undefined
if (outn_peak_1 < half) & (outp_peak_2 < half)
  let decided = 1
end
let t_int = (turn_on_1 - clock_edge_1 + turn_on_2 - clock_edge_2) / 2 * decided
let gain_int = (integrated_1 - integrated_2) / 2e-3 * decided
* The latch devices' noise counts over 1/(2 t_regen), where t_regen is the e-folding time of the
* latch split between 20 mV and 200 mV. It and the kT/C of the released nodes are referred to the
* input through gain_int, the integrating-node difference at t_int per volt of input.
let t_regen = min(split_high_1 - split_low_1, split_high_2 - split_low_2) / ln(10)
let turn_level = (level_1 + level_2) / 2
let kelvin = v(temperature)[0] + 273.15
set t_int = "$&t_int"
set gain_int = "$&gain_int"
set t_regen = "$&t_regen"
set turn_level = "$&turn_level"
set turn_on = "$&turn_on"
set kelvin = "$&kelvin"

* capacitance of each released node, the other held nodes at AC ground
alter vdiff acmag = 0
alter vturn_diff acmag = 0
set inverse = 0
foreach node dip din lp ln
  alter vhold_$node acmag = 1
  ac lin 1 10meg 10meg
  let cap_{$node}_ff = abs(imag(i(vhold_$node))) / (2 * pi * 10e6) * 1e15
  let inverse = $inverse + 1e15 / cap_{$node}_ff
  set inverse = "$&inverse"
  print cap_{$node}_ff
  let node_cap = cap_{$node}_ff
  set cap_$node = "$&node_cap"
  alter vhold_$node acmag = 0
end

* larger imbalance of the two node pairs
let integrating_imbalance = abs($cap_dip - $cap_din)
let latch_imbalance = abs($cap_lp - $cap_ln)
let cap_imbalance_ff = integrating_imbalance
if latch_imbalance > integrating_imbalance
  let cap_imbalance_ff = latch_imbalance
end
print cap_imbalance_ff

* integration phase, checked for a pair that carries balanced current
alter vdiff acmag = 1
op
let pair_p = abs(i(vhold_dip))
let pair_n = abs(i(vhold_din))
if (pair_p + pair_n > 2e-6) & (abs(pair_p - pair_n) < 0.05 * (pair_p + pair_n))
  set held = 1
end
noise v(pair_sense_p, pair_sense_n) vdiff dec 20 1k 100g
setplot previous
wrdata pair_density.txt inoise_spectrum

* latch devices at turn-on, referred to the integrating nodes
alter vdiff acmag = 0
alter vturn_diff acmag = 1
alter vturn_common dc = $turn_level
alter vturn_latch dc = $turn_on
noise v(turn_sense_p, turn_sense_n) vturn_diff dec 20 1k 100g
setplot previous
wrdata latch_density.txt inoise_spectrum

* integration terms for the post script
let t_int_ns = $t_int * 1e9 * $held
let t_regen_ns = $t_regen * 1e9
let gain_int = $gain_int * $held
let noise_reset_mv = sqrt(1.380649e-23 * $kelvin * $inverse) / gain_int * 1e3
echo "t_int $t_int" > noise_terms.txt
echo "t_regen $t_regen" >> noise_terms.txt
echo "gain_int $&gain_int" >> noise_terms.txt
echo "noise_reset_mv $&noise_reset_mv" >> noise_terms.txt
print t_int_ns t_regen_ns gain_int noise_reset_mv
.endc
.end
