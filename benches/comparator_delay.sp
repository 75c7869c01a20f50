* Comparator delay at 1 mV differential input, loaded by the SR latch
.param vcm=0.75

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1

* bench clock into the clock gate
vclock clock_source 0 pulse({vdd} 0 10n 1n 1n 14.625n 31.25n)
rclock clock_source clk 50
xgate vdd 0 clk vdd comp_clk clock_gate

* inputs, flipped from +1 mV to -1 mV during the reset half
vinp inp_source 0 pwl(0 'vcm+0.5m' 30n 'vcm+0.5m' 31n 'vcm-0.5m')
vinn inn_source 0 pwl(0 'vcm-0.5m' 30n 'vcm-0.5m' 31n 'vcm+0.5m')
rinp inp_source inp 200
rinn inn_source inn 200

* each input carries the top plate of one array (about 5 pF)
xtopp inp 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
xtopn inn 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1

* the comparator's own supply current is sensed apart from the latch and clock gate
vsense vdd vdd_comparator 0
xdut vdd_comparator 0 comp_clk inp inn outp outn comparator
xlatch vdd 0 outp outn q qb sr_latch

* wiring between the cells, the analog core's estimates
cwire_clk comp_clk 0 5f
cwire_outp outp 0 2f
cwire_outn outn 0 2f

.control
set num_threads=1
tran 5p 60n 0 20p
let half = v(supply)[0] / 2

* OUTP must decide +1 mV and set Q
meas tran clock_edge_1 when v(comp_clk)=$&half rise=1
meas tran outp_edge when v(outp)=$&half rise=1 td=$&clock_edge_1
meas tran outn_peak_1 max v(outn) from=$&clock_edge_1 to=$&outp_edge
meas tran q_after_1 find v(q) at=40n
if (outn_peak_1 < half) & (q_after_1 > half)
  let delay_1 = (outp_edge - clock_edge_1) * 1e9
end

* OUTN must decide -1 mV and clear Q
meas tran clock_edge_2 when v(comp_clk)=$&half rise=2
meas tran outn_edge when v(outn)=$&half rise=1 td=$&clock_edge_2
meas tran outp_peak_2 max v(outp) from=$&clock_edge_2 to=$&outn_edge
meas tran q_after_2 find v(q) at=60n
if (outp_peak_2 < half) & (q_after_2 < half)
  let delay_2 = (outn_edge - clock_edge_2) * 1e9
end

* supply current over the cycle of the first decision
meas tran supply_current avg i(vsupply) from=9.5n to=40.75n
let supply_ua = -supply_current * 1e6

* comparator alone in the reset half between the two decisions (CLK low from 27 ns to 41 ns)
meas tran reset_current avg i(vsense) from=32n to=40n
let reset_current_ua = reset_current * 1e6

* largest voltage across two terminals of any comparator device, over the corner's VDD
* One line for each pair of nets that share a device. tests/test_comparator_stress_pairs.py
* fails when a device of the comparator's netlist has a pair missing here.
let worst = 0
let pair = vecmax(abs(v(xdut.bn)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.bp)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.clkb)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(comp_clk)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.din)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.dip)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.done)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.dstack)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.ln)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.lp)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(outn)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(outp)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(vdd_comparator)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.bn) - v(xdut.done)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.bn) - v(xdut.dstack)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.bn) - v(xdut.ln)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.bn) - v(outn)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.bn) - v(vdd_comparator)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.bp) - v(xdut.done)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.bp) - v(xdut.dstack)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.bp) - v(xdut.lp)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.bp) - v(outp)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.bp) - v(vdd_comparator)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.clkb) - v(comp_clk)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.clkb) - v(xdut.din)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.clkb) - v(xdut.dip)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.clkb) - v(xdut.ln)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.clkb) - v(xdut.lp)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.clkb) - v(xdut.tailtop)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.clkb) - v(vdd_comparator)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(comp_clk) - v(vdd_comparator)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.din) - v(inn)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.din) - v(xdut.ln)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.din) - v(xdut.lp)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.din) - v(xdut.tail)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.din) - v(vdd_comparator)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.dip) - v(inp)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.dip) - v(xdut.ln)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.dip) - v(xdut.lp)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.dip) - v(xdut.tail)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.dip) - v(vdd_comparator)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.done) - v(xdut.dstack)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.done) - v(xdut.tail)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.done) - v(xdut.tailtop)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.done) - v(vdd_comparator)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(inn) - v(xdut.tail)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(inn) - v(vdd_comparator)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(inp) - v(xdut.tail)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(inp) - v(vdd_comparator)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.ln) - v(xdut.lp)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.ln) - v(vdd_comparator)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.lp) - v(vdd_comparator)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(outn) - v(vdd_comparator)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(outp) - v(vdd_comparator)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.tail) - v(xdut.tailtop)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.tail) - v(vdd_comparator)))
let worst = (worst + pair + abs(worst - pair)) / 2
let pair = vecmax(abs(v(xdut.tailtop) - v(vdd_comparator)))
let worst = (worst + pair + abs(worst - pair)) / 2
let stress_ratio = worst / v(supply)[0]

let delay_ns = delay_1
print delay_ns
let delay_ns = delay_2
print delay_ns
print supply_ua
print reset_current_ua
print stress_ratio
.endc
.end
