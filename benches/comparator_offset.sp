* Comparator offset at the common modes of decisions 1, 2, 3 and 5 and of the last decision, one mismatch draw

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1

* one evaluation edge through the clock gate, 2 ns after the start
vclock clock_source 0 pulse({vdd} 0 2n 0.5n 0.5n 100n 200n)
rclock clock_source clk 50
xgate vdd 0 clk vdd comp_clk clock_gate

* common mode plus half the differential input on each side
vcommon common 0 0.75
vhalf_p inp_source common dc 0
vhalf_n common inn_source dc 0
rinp inp_source inp 200
rinn inn_source inn 200

* each input carries the top plate of one array (about 5 pF)
xtopp inp 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
xtopn inn 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1

xdut vdd 0 comp_clk inp inn outp outn comparator
xlatch vdd 0 outp outn q qb sr_latch

.control
set num_threads=1
save v(outp) v(outn)

* The bisection runs over +-40 mV in 13 steps (0.01 mV) at each common mode in turn: decisions
* 1, 2, 3 and 5, then the last decision's (0.75 V / 512). Each step is one evaluation from the
* reset state. Its state lives in the const plot, because each transient's plot is destroyed
* after its step. A 50 ps step limit over 9 ns gave the same shift within one bisection step
* (0.01 mV) as 20 ps over 10 ns, at tt_27C_1v80 and at ss_n40C_1v62 and 0.75 V, in a third of the time.
compose modes values 0.75 0.375 0.19 0.05 1.4648e-3
let offsets = vector(5)
let point = 0
while point < 5
  let mode = modes[point]
  alter vcommon dc = $&mode
  let low = -40e-3
  let high = 40e-3
  repeat 13
    let middle = (low + high) / 2
    let half_input = middle / 2
    alter vhalf_p dc = $&half_input
    alter vhalf_n dc = $&half_input
    tran 10p 9n 0 50p
    let last = length(v(outp)) - 1
    let decision = v(outp)[last] - v(outn)[last]
    set outcome = "$&decision"
    setplot const
    destroy all
    if $outcome > 0
      let high = middle
    else
      let low = middle
    end
  end
  let offsets[point] = (low + high) / 2
  let point = point + 1
end

* an offset at the end of the range means the search did not bracket it
let offset_1_mv = offsets[0] * 1e3
let offset_2_mv = offsets[1] * 1e3
let offset_3_mv = offsets[2] * 1e3
let offset_5_mv = offsets[3] * 1e3
let offset_last_mv = offsets[4] * 1e3
if vecmax(abs(offsets)) < 39.9e-3
  let shift_1_mv = offset_1_mv - offset_last_mv
  let shift_2_mv = offset_2_mv - offset_last_mv
  let shift_3_mv = offset_3_mv - offset_last_mv
  let shift_5_mv = offset_5_mv - offset_last_mv
  print offset_1_mv offset_2_mv offset_3_mv offset_5_mv offset_last_mv
  print shift_1_mv shift_2_mv shift_3_mv shift_5_mv
else
  echo "offset outside the search range at one of the common modes"
end
.endc
.end
