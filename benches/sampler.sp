* Sampler: hold droop, device stress and on-resistance of bootstrap_switch

.param vdd=1.8 vref=1.5
.param tc=31.25n t0=100n tq=2.5n tr=0.2n
.csparam supply={vdd}
.include spice/cdac.spice

* supplies
vsupply vdd_source 0 pwl(0 0 20n {vdd})
rsupply vdd_source vdd 1
vreference vref_source 0 pwl(0 0 20n {vref})
rreference vref_source vref 10

* inputs
* The N input rises after the supplies, so that the floating top plates start near 0 V and frame 0
* samples 1.5 V onto a top plate at 0 V on the N side. Both inputs swap halfway through the hold
* of frame 0, so frame 1 does the same on the P side, and stay put while frame 1 holds for the droop.
vinp inp_source 0 pwl(0 0 {t0+10*tc} 0 {t0+10*tc+1n} 1.5)
vinn inn_source 0 pwl(0 0 50n 0 51n 1.5 {t0+10*tc} 1.5 {t0+10*tc+1n} 0)
rinp inp_source inp 200
rinn inn_source inn 200

* sampling in cycles 1 to 5 of every 16-cycle frame
vsample sample_source 0 pulse(0 {vdd} {t0+tc} {tr} {tr} {5*tc-tr} {16*tc})
rsample sample_source sample 50

xsp vdd 0 sample inp topp bootstrap_switch
xsn vdd 0 sample inn topn bootstrap_switch
xdacp vdd vref 0 topp dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 cdac
xdacn vdd vref 0 topn dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cdac

* top-plate clamp, released, and the comparator on the top plates, held in reset
xclamp vdd 0 vdd topp topn top_clamp
xcomparator vdd 0 0 topp topn outp outn comparator
xlatch vdd 0 outp outn q qb sr_latch

* conversion steps
* The higher side switches bank k at cycle 15-k, N in frame 0 and P in frame 1, 2.5 ns after the
* register edge, and every bank returns to VREF at the next cycle 0.
vdp8 dp8 0 pwl(0 0 {t0+23*tc+tq} 0 {t0+23*tc+tq+tr} {vdd} {t0+32*tc+tq-tr} {vdd} {t0+32*tc+tq} 0)
vdp7 dp7 0 pwl(0 0 {t0+24*tc+tq} 0 {t0+24*tc+tq+tr} {vdd} {t0+32*tc+tq-tr} {vdd} {t0+32*tc+tq} 0)
vdp6 dp6 0 pwl(0 0 {t0+25*tc+tq} 0 {t0+25*tc+tq+tr} {vdd} {t0+32*tc+tq-tr} {vdd} {t0+32*tc+tq} 0)
vdp5 dp5 0 pwl(0 0 {t0+26*tc+tq} 0 {t0+26*tc+tq+tr} {vdd} {t0+32*tc+tq-tr} {vdd} {t0+32*tc+tq} 0)
vdp4 dp4 0 pwl(0 0 {t0+27*tc+tq} 0 {t0+27*tc+tq+tr} {vdd} {t0+32*tc+tq-tr} {vdd} {t0+32*tc+tq} 0)
vdp3 dp3 0 pwl(0 0 {t0+28*tc+tq} 0 {t0+28*tc+tq+tr} {vdd} {t0+32*tc+tq-tr} {vdd} {t0+32*tc+tq} 0)
vdp2 dp2 0 pwl(0 0 {t0+29*tc+tq} 0 {t0+29*tc+tq+tr} {vdd} {t0+32*tc+tq-tr} {vdd} {t0+32*tc+tq} 0)
vdp1 dp1 0 pwl(0 0 {t0+30*tc+tq} 0 {t0+30*tc+tq+tr} {vdd} {t0+32*tc+tq-tr} {vdd} {t0+32*tc+tq} 0)
vdp0 dp0 0 pwl(0 0 {t0+31*tc+tq} 0 {t0+31*tc+tq+tr} {vdd} {t0+32*tc+tq-tr} {vdd} {t0+32*tc+tq} 0)
vdn8 dn8 0 pwl(0 0 {t0+7*tc+tq} 0 {t0+7*tc+tq+tr} {vdd} {t0+16*tc+tq-tr} {vdd} {t0+16*tc+tq} 0)
vdn7 dn7 0 pwl(0 0 {t0+8*tc+tq} 0 {t0+8*tc+tq+tr} {vdd} {t0+16*tc+tq-tr} {vdd} {t0+16*tc+tq} 0)
vdn6 dn6 0 pwl(0 0 {t0+9*tc+tq} 0 {t0+9*tc+tq+tr} {vdd} {t0+16*tc+tq-tr} {vdd} {t0+16*tc+tq} 0)
vdn5 dn5 0 pwl(0 0 {t0+10*tc+tq} 0 {t0+10*tc+tq+tr} {vdd} {t0+16*tc+tq-tr} {vdd} {t0+16*tc+tq} 0)
vdn4 dn4 0 pwl(0 0 {t0+11*tc+tq} 0 {t0+11*tc+tq+tr} {vdd} {t0+16*tc+tq-tr} {vdd} {t0+16*tc+tq} 0)
vdn3 dn3 0 pwl(0 0 {t0+12*tc+tq} 0 {t0+12*tc+tq+tr} {vdd} {t0+16*tc+tq-tr} {vdd} {t0+16*tc+tq} 0)
vdn2 dn2 0 pwl(0 0 {t0+13*tc+tq} 0 {t0+13*tc+tq+tr} {vdd} {t0+16*tc+tq-tr} {vdd} {t0+16*tc+tq} 0)
vdn1 dn1 0 pwl(0 0 {t0+14*tc+tq} 0 {t0+14*tc+tq+tr} {vdd} {t0+16*tc+tq-tr} {vdd} {t0+16*tc+tq} 0)
vdn0 dn0 0 pwl(0 0 {t0+15*tc+tq} 0 {t0+15*tc+tq+tr} {vdd} {t0+16*tc+tq-tr} {vdd} {t0+16*tc+tq} 0)

* on-resistance at five input levels
* One switch with 10 mV across it samples each level in turn, for 156 ns as in a conversion, and
* is read at the end of each track. The level steps while the switch is off.
vsample_ron sample_ron_source 0 pulse(0 {vdd} 40n {tr} {tr} {156n-tr} 200n)
rsample_ron sample_ron_source sample_ron 50
vron_input ron_input_source 0 pwl(0 0 210n 0 211n 0.375 410n 0.375 411n 0.75 610n 0.75 611n 1.125 810n 1.125 811n 1.5)
rron_input ron_input_source ron_in 200
xron vdd 0 sample_ron ron_in ron_out bootstrap_switch
vron_output ron_out 0 pwl(0 0.01 210n 0.01 211n 0.385 410n 0.385 411n 0.76 610n 0.76 611n 1.135 810n 1.135 811n 1.51)

* Tight truncation and Newton tolerances let the step grow to 0.5 ns where nothing moves. The
* droop is a few microvolts read after nine bank steps and the return, and with the default
* tolerances it moved by tens of microvolts with the step limit.
.options trtol=1 reltol=1e-4

.control
set num_threads=1
save inn inp sample topn topp vdd xsn.boost_high xsn.boost_low xsn.delay xsn.discharge xsn.gate xsn.gate_control xsn.nand_mid xsn.sample_buf xsn.sample_late xsn.sample_late_n xsn.sample_n xsp.boost_high xsp.boost_low xsp.delay xsp.discharge xsp.gate xsp.gate_control xsp.nand_mid xsp.sample_buf xsp.sample_late xsp.sample_late_n xsp.sample_n ron_in ron_out i(vron_output)
tran 0.05n 1120n 0 0.5n

* droop of frame 1
* The held value is taken once the sampling edge has settled and before the first bank step,
* while the top plate still sits at its input and leaks nothing. It is compared with the value
* 13 ns after the arrays return to VREF. The coarse value is taken off first, because a measure
* keeps only seven digits.
let difference = v(topp) - v(topn)
meas tran held_coarse find difference at=815n
let residual = 1000*(difference - held_coarse)
meas tran held find residual at=815n
meas tran returned find residual at=1115n
let droop_mv = abs(held - returned)
print droop_mv

* largest voltage across two terminals of any device of either sampler
let worst = 0
foreach side p n
  let pair = vecmax(abs(v(sample) - v(vdd)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(sample) - v(xs{$side}.sample_n)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(vdd) - v(xs{$side}.sample_n)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(sample)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(xs{$side}.sample_n)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(vdd) - v(xs{$side}.sample_buf)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(xs{$side}.sample_buf) - v(xs{$side}.sample_n)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(xs{$side}.sample_buf)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(vdd) - v(xs{$side}.delay)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(xs{$side}.delay) - v(xs{$side}.sample_buf)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(xs{$side}.delay)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(vdd) - v(xs{$side}.sample_late)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(xs{$side}.delay) - v(xs{$side}.sample_late)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(xs{$side}.sample_late)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(vdd) - v(xs{$side}.sample_late_n)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(xs{$side}.sample_late) - v(xs{$side}.sample_late_n)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(xs{$side}.sample_late_n)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(vdd) - v(xs{$side}.discharge)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(xs{$side}.discharge) - v(xs{$side}.sample_buf)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(xs{$side}.discharge) - v(xs{$side}.sample_late)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(xs{$side}.discharge)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(xs{$side}.nand_mid)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(xs{$side}.discharge) - v(xs{$side}.nand_mid)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(xs{$side}.nand_mid) - v(xs{$side}.sample_late)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(xs{$side}.nand_mid) - v(xs{$side}.sample_buf)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(xs{$side}.boost_high) - v(xs{$side}.boost_low)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(vdd) - v(xs{$side}.boost_high)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(vdd) - v(xs{$side}.gate)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(xs{$side}.boost_high) - v(xs{$side}.gate)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(xs{$side}.boost_low)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(xs{$side}.boost_low) - v(xs{$side}.discharge)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(xs{$side}.boost_low) - v(xs{$side}.sample_late_n)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(xs{$side}.boost_high) - v(xs{$side}.gate_control)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(xs{$side}.gate) - v(xs{$side}.gate_control)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(xs{$side}.boost_low) - v(xs{$side}.gate)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(xs{$side}.boost_low) - v(xs{$side}.gate_control)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(vdd) - v(xs{$side}.gate_control)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(xs{$side}.gate_control) - v(xs{$side}.sample_buf)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(xs{$side}.gate_control)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(xs{$side}.boost_low) - v(xs{$side}.sample_buf)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(in{$side}) - v(xs{$side}.boost_low)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(in{$side}) - v(xs{$side}.gate)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(in{$side}) - v(top{$side})))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(top{$side}) - v(xs{$side}.boost_low)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(top{$side}) - v(xs{$side}.gate)))
  let worst = (worst + pair + abs(worst - pair))/2
  let pair = vecmax(abs(v(vdd) - v(xs{$side}.boost_low)))
  let worst = (worst + pair + abs(worst - pair))/2
end
let stress_ratio = worst/supply
print stress_ratio

* on-resistance at 0, 0.375, 0.75, 1.125 and 1.5 V
let resistance = (v(ron_out) - v(ron_in))/(-i(vron_output))
foreach time 195n 395n 595n 795n 995n
  meas tran ron_ohm find resistance at=$time
end
.endc

.end
