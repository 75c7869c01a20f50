* Comparator memory: offset right after a full-scale decision of each sign, at the frame timing
.param vcm=0.75

* The full-scale decision takes the converter's input range (0 V to VREF) as far as the common
* mode allows, so at 0 V it is 0.75 V and 0 V rather than a pair centred on vcm.
.csparam common_mode = {vcm}
.csparam full_high = {min(vcm + 0.75, vref)}
.csparam full_low = {max(vcm - 0.75, 0)}
.csparam supply_level = {vdd}

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1

* bench clock into the clock gate, evaluation edges at 2.5 ns and 33.75 ns
vclock clock_source 0 pulse({vdd} 0 2n 1n 1n 14.625n 31.25n)
rclock clock_source clk 50
xgate vdd 0 clk vdd comp_clk clock_gate

* common mode, the test input, and the full-scale step that ends at the clock's rising edge
vcommon common 0 {vcm}
vhalf_p inp_test common dc 0
vhalf_n common inn_test dc 0
vfull_p inp_source inp_test pwl(0 0 1 0)
vfull_n inn_source inn_test pwl(0 0 1 0)
rinp inp_source inp 200
rinn inn_source inn 200

* each input carries the top plate of one array (about 5 pF)
xtopp inp 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
xtopn inn 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1

xdut vdd 0 comp_clk inp inn outp outn comparator
xlatch vdd 0 outp outn q qb sr_latch

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn)

* Each bisection step is one transient of 48.5 ns: the full-scale decision in the first low half
* of the clock, the reset half, in which the inputs step to the test input and settle for about
* 14 RC, and the test decision, read just before the clock rises again. The range (+-40 mV in 13
* steps of 0.01 mV) and the 50 ps step limit are the offset bench's. A step whose full-scale
* decision went the wrong way, or whose test decision did not resolve, voids the result.
* Results cross to the const plot as strings, because each transient's plot is destroyed after
* its step.
let offsets = vector(2)
let residues = vector(2)
let faults = 0
let half_supply = supply_level / 2
let sign = 0
while sign < 2
  if sign = 0
    let level_p = full_high
    let level_n = full_low
  else
    let level_p = full_low
    let level_n = full_high
  end
  let low = -40e-3
  let high = 40e-3
  repeat 13
    let middle = (low + high) / 2
    let half_input = middle / 2
    let step_p = level_p - common_mode - half_input
    let step_n = level_n - common_mode + half_input
    alter vhalf_p dc = $&half_input
    alter vhalf_n dc = $&half_input
    alter @vfull_p[pwl] = [ 0 $&step_p 18.125n $&step_p 19.125n 0 ]
    alter @vfull_n[pwl] = [ 0 $&step_n 18.125n $&step_n 19.125n 0 ]
    tran 10p 48.5n 0 50p

    meas tran full_scale_p find v(outp) at=17.5n
    meas tran full_scale_n find v(outn) at=17.5n
    meas tran input_p find v(inp) at=33.25n
    meas tran input_n find v(inn) at=33.25n
    let first = full_scale_p - full_scale_n
    let residue = input_p - input_n - middle
    let last = length(v(outp)) - 1
    let decision = v(outp)[last] - v(outn)[last]
    set first_outcome = "$&first"
    set outcome = "$&decision"
    set input_residue = "$&residue"
    setplot const
    destroy all

    let first = $first_outcome
    let decision = $outcome
    let residues[sign] = $input_residue
    if (abs(first) < half_supply) | (abs(decision) < half_supply)
      let faults = faults + 1
    end
    if ((sign = 0) & (first < 0)) | ((sign = 1) & (first > 0))
      let faults = faults + 1
    end
    if decision > 0
      let high = middle
    else
      let low = middle
    end
  end
  let offsets[sign] = (low + high) / 2
  let sign = sign + 1
end

* The residues are the differential input as the clock starts to fall less the test input, in the
* last step of each search. Their difference is the part of memory_mv that is the bench's own
* settling.
let offset_after_positive_mv = offsets[0] * 1e3
let offset_after_negative_mv = offsets[1] * 1e3
let residue_positive_uv = residues[0] * 1e6
let residue_negative_uv = residues[1] * 1e6
print offset_after_positive_mv offset_after_negative_mv
print residue_positive_uv residue_negative_uv

* an offset at the end of the range means the search did not bracket it
if faults > 0
  echo "a full-scale decision went the wrong way or a test decision did not resolve"
else
  if vecmax(abs(offsets)) < 39.9e-3
    let memory_mv = offset_after_positive_mv - offset_after_negative_mv
    print memory_mv
  else
    echo "offset outside the search range after one of the full-scale decisions"
  end
end
.endc
.end
