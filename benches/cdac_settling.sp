* Array settling: top-plate error at the comparator's clock edge after the MSB bank falls

.param vdd=1.8 vref=1.5
.param tc=31.25n t0=100n tq=2.5n tr=0.2n
.param edge='t0+7*tc'
.include spice/cdac.spice

* supplies
vsupply vdd_source 0 pwl(0 0 20n {vdd})
rsupply vdd_source vdd 1
vreference vref_source 0 pwl(0 0 20n {vref})
rreference vref_source vref 10

* inputs, 0.9 V differential, rising after the supplies so that the top plates start near 0 V
vinp inp_source 0 pwl(0 0 50n 0 51n 1.2)
vinn inn_source 0 pwl(0 0 50n 0 51n 0.3)
rinp inp_source inp 200
rinn inn_source inn 200

* sampling in cycles 1 to 5, both top plates float from cycle 6
vsample sample_source 0 pwl(0 0 {t0+tc} 0 {t0+tc+tr} {vdd} {t0+6*tc} {vdd} {t0+6*tc+tr} 0)
rsample sample_source sample 50

xsp vdd 0 sample inp topp bootstrap_switch
xsn vdd 0 sample inn topn bootstrap_switch
xdacp vdd vref 0 topp msb 0 0 0 0 0 0 0 0 cdac
xdacn vdd vref 0 topn 0 0 0 0 0 0 0 0 0 cdac

* top-plate clamp, released, and the comparator on the top plates, in reset while the banks settle
xclamp vdd 0 vdd topp topn top_clamp
xcomparator vdd 0 0 topp topn outp outn comparator
xlatch vdd 0 outp outn q qb sr_latch

* MSB decision
* The register edge of cycle 7 switches bank 8 of the P side. D8 follows 2.5 ns later with a
* 0.2 ns edge, for the register's clock-to-output and the logic's output stage.
vmsb msb 0 pwl(0 0 {edge+tq} 0 {edge+tq+tr} {vdd})

* capacitance of one top plate at 0.75 V: array, wiring, a sampler in hold, a released clamp and a
* comparator in reset
vfixture vdd_fixture 0 {vdd}
vref_fixture vref_fixture 0 {vref}
vfixture_input input_fixture 0 0.75
xarray_fixture vdd_fixture vref_fixture 0 top_fixture 0 0 0 0 0 0 0 0 0 cdac
xsampler_fixture vdd_fixture 0 0 input_fixture top_fixture bootstrap_switch
xclamp_fixture vdd_fixture 0 vdd_fixture top_fixture input_fixture top_clamp
xcomparator_fixture vdd_fixture 0 0 top_fixture input_fixture outp_fixture outn_fixture comparator
vtop_fixture top_fixture 0 dc 0.75 ac 1
xunit unit_fixture 0 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
vunit unit_fixture 0 dc 0 ac 1

.control
set num_threads=1
save topp topn i(vtop_fixture) i(vunit)
tran 0.05n 560n

* error at the comparator's clock edge, single-ended and differential
* The clock edge comes half a cycle after the register edge (334.375 ns), and the settled value is
* read 200 ns after the register edge. The coarse value is taken off first, because a measure
* keeps only seven digits.
meas tran top_coarse find v(topp) at=518.75n
let top = 1000*(v(topp) - top_coarse)
meas tran top_clock find top at=334.375n
meas tran top_settled find top at=518.75n
let difference = v(topp) - v(topn)
meas tran difference_coarse find difference at=518.75n
let difference = 1000*(difference - difference_coarse)
meas tran difference_clock find difference at=334.375n
meas tran difference_settled find difference at=518.75n
let single = abs(top_clock - top_settled)
let differential = abs(difference_clock - difference_settled)
let error_mv = (single + differential + abs(single - differential))/2
print error_mv

* top-plate capacitance
ac lin 1 1meg 1meg
let c_top_ff = abs(imag(i(vtop_fixture)))/(2*pi*1e6)*1e15
let c_array_ff = 512*abs(imag(i(vunit)))/(2*pi*1e6)*1e15
let cp_ff = c_top_ff - c_array_ff
print c_top_ff c_array_ff cp_ff
.endc

.end
