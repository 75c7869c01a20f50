* Comparator decisions against input offset with a seeded input noise, for the S-curve check
.param vcm=0
.param offset=0
.param noise_rms=1m
.param noise_step=10p

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1

* 300 cycles of 10 ns, evaluation from 4 ns to 9 ns of each
vclock clock_source 0 pulse({vdd} 0 4n 0.5n 0.5n 4.5n 10n)
rclock clock_source clk 50
xgate vdd 0 clk vdd comp_clk clock_gate

* inputs with the offset, through the source resistance and top plates
vinp inp_source 0 {vcm + offset / 2}
vinn inn_source 0 {vcm - offset / 2}
rinp inp_source inp 200
rinn inn_source inn 200
xtopp inp 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
xtopn inn 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1

* The noise sits between the top plate and the gate, so that the source resistance and
* top plate do not filter it. It is Gaussian and held for noise_step, seeded by the run.
vnoise inp gate_p dc 0 trrandom(2 {noise_step} 0 {noise_rms} 0)

xdut vdd 0 comp_clk gate_p inn outp outn comparator
xlatch vdd 0 outp outn q qb sr_latch

.control
set num_threads=1
save v(q)

* Q holds each decision through the reset half, and is read at every multiple of 10 ns.
tran 10n 3001n 0 10p
linearize v(q)
wrdata decisions.txt v(q)
.endc
.end
