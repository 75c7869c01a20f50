* Sampler: hold droop, device stress and on-resistance of bootstrap_switch

.param vdd=1.8 vref=1.5
.param tc=31.25n t0=100n tq=2n tr=0.2n
.csparam supply={vdd}
.include spice/cdac.spice

* supplies
vsupply vdd_source 0 pwl(0 0 20n {vdd})
rsupply vdd_source vdd 1
vreference vref_source 0 pwl(0 0 20n {vref})
rreference vref_source vref 10

* inputs
* The N input rises after the supplies, so that the floating top plates start near 0 V. Both
* swap halfway through the hold of frames 0 to 2 and stay put through frame 3.
vinp inp_source 0 pwl(0 0 {t0+10*tc} 0 {t0+10*tc+1n} 1.5 {t0+26*tc} 1.5 {t0+26*tc+1n} 0 {t0+42*tc} 0 {t0+42*tc+1n} 1.5)
vinn inn_source 0 pwl(0 0 50n 0 51n 1.5 {t0+10*tc} 1.5 {t0+10*tc+1n} 0 {t0+26*tc} 0 {t0+26*tc+1n} 1.5 {t0+42*tc} 1.5 {t0+42*tc+1n} 0)
rinp inp_source inp 200
rinn inn_source inn 200

* sampling in cycles 1 to 5 of every 16-cycle frame
vsample sample_source 0 pulse(0 {vdd} {t0+tc} {tr} {tr} {5*tc-tr} {16*tc})
rsample sample_source sample 50

xsp vdd 0 sample inp topp bootstrap_switch
xsn vdd 0 sample inn topn bootstrap_switch
xdacp vdd vref 0 topp dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 cdac
xdacn vdd vref 0 topn dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cdac

* comparator on the top plates, held in reset
xcomparator vdd 0 0 topp topn outp outn comparator
xlatch vdd 0 outp outn q qb sr_latch

* conversion steps
* The higher side switches bank k at cycle 15-k of frames 1 and 3 (P) or 0 and 2 (N),
* 2 ns after the register edge, and every bank returns to VREF at the next cycle 0.
vdp8 dp8 0 pulse(0 {vdd} {t0+23*tc+tq} {tr} {tr} {9*tc-tr} {32*tc})
vdp7 dp7 0 pulse(0 {vdd} {t0+24*tc+tq} {tr} {tr} {8*tc-tr} {32*tc})
vdp6 dp6 0 pulse(0 {vdd} {t0+25*tc+tq} {tr} {tr} {7*tc-tr} {32*tc})
vdp5 dp5 0 pulse(0 {vdd} {t0+26*tc+tq} {tr} {tr} {6*tc-tr} {32*tc})
vdp4 dp4 0 pulse(0 {vdd} {t0+27*tc+tq} {tr} {tr} {5*tc-tr} {32*tc})
vdp3 dp3 0 pulse(0 {vdd} {t0+28*tc+tq} {tr} {tr} {4*tc-tr} {32*tc})
vdp2 dp2 0 pulse(0 {vdd} {t0+29*tc+tq} {tr} {tr} {3*tc-tr} {32*tc})
vdp1 dp1 0 pulse(0 {vdd} {t0+30*tc+tq} {tr} {tr} {2*tc-tr} {32*tc})
vdp0 dp0 0 pulse(0 {vdd} {t0+31*tc+tq} {tr} {tr} {1*tc-tr} {32*tc})
vdn8 dn8 0 pulse(0 {vdd} {t0+7*tc+tq} {tr} {tr} {9*tc-tr} {32*tc})
vdn7 dn7 0 pulse(0 {vdd} {t0+8*tc+tq} {tr} {tr} {8*tc-tr} {32*tc})
vdn6 dn6 0 pulse(0 {vdd} {t0+9*tc+tq} {tr} {tr} {7*tc-tr} {32*tc})
vdn5 dn5 0 pulse(0 {vdd} {t0+10*tc+tq} {tr} {tr} {6*tc-tr} {32*tc})
vdn4 dn4 0 pulse(0 {vdd} {t0+11*tc+tq} {tr} {tr} {5*tc-tr} {32*tc})
vdn3 dn3 0 pulse(0 {vdd} {t0+12*tc+tq} {tr} {tr} {4*tc-tr} {32*tc})
vdn2 dn2 0 pulse(0 {vdd} {t0+13*tc+tq} {tr} {tr} {3*tc-tr} {32*tc})
vdn1 dn1 0 pulse(0 {vdd} {t0+14*tc+tq} {tr} {tr} {2*tc-tr} {32*tc})
vdn0 dn0 0 pulse(0 {vdd} {t0+15*tc+tq} {tr} {tr} {1*tc-tr} {32*tc})

* on-resistance at five input levels, each switch tracking with 10 mV across its own load source
.subckt ron_fixture vdd sample level=0
vinput input_source 0 {level}
rinput input_source in 200
xswitch vdd 0 sample in out bootstrap_switch
voutput out 0 {level+0.01}
.ends
vsample_ron sample_ron_source 0 pwl(0 0 40n 0 {40n+tr} {vdd})
rsample_ron sample_ron_source sample_ron 50
x0 vdd sample_ron ron_fixture level=0
x1 vdd sample_ron ron_fixture level=0.375
x2 vdd sample_ron ron_fixture level=0.75
x3 vdd sample_ron ron_fixture level=1.125
x4 vdd sample_ron ron_fixture level=1.5

.control
set num_threads=1
save inn inp sample topn topp vdd xsn.boost_high xsn.boost_low xsn.delay xsn.discharge xsn.gate xsn.gate_control xsn.nand_mid xsn.sample_buf xsn.sample_late xsn.sample_late_n xsn.sample_n xsp.boost_high xsp.boost_low xsp.delay xsp.discharge xsp.gate xsp.gate_control xsp.nand_mid xsp.sample_buf xsp.sample_late xsp.sample_late_n xsp.sample_n x0.in x0.out x1.in x1.out x2.in x2.out x3.in x3.out x4.in x4.out i(v.x0.voutput) i(v.x1.voutput) i(v.x2.voutput) i(v.x3.voutput) i(v.x4.voutput)
tran 0.05n 2120n

* droop of frame 3
* The held value is taken once the sampling edge has settled and before the first bank step,
* while the top plate still sits at its input and leaks nothing. It is compared with the value
* 13 ns after the arrays return to VREF. The coarse value is taken off first, because a measure
* keeps only seven digits.
let difference = v(topp) - v(topn)
meas tran held_coarse find difference at=1815n
let residual = 1000*(difference - held_coarse)
meas tran held find residual at=1815n
meas tran returned find residual at=2115n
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
foreach level 0 1 2 3 4
  let resistance = (v(x{$level}.out) - v(x{$level}.in))/(-i(v.x{$level}.voutput))
  meas tran ron_ohm find resistance at=1000n
end
.endc

.end
