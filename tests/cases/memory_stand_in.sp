* Behavioural stand-ins for the memory bench's cells, with a known threshold and memory

.param vdd=1.8
.param vref=1.5
.param stand_in_offset=0
.param stand_in_memory=0
.param stand_in_gain=1e7

.subckt sky130_fd_pr__cap_mim_m3_1 top bottom W=1 L=1 MF=1
ctop top bottom {2f * W * L * MF}
.ends

* evaluates while CLK is low, as the drawn gate does with EN high
.subckt clock_gate VDD VSS CLK EN OUT
bout OUT VSS v = v(VDD, CLK)
.ends

.subckt sr_latch VDD VSS S R Q QB
cs S VSS 5f
cr R VSS 5f
.ends

* The threshold is the offset plus the memory times the previous decision (+1 or -1). The
* master follows the decision while fully evaluating and the previous decision follows the
* master while fully in reset. Neither follows on the clock's edges, where the bench moves the
* inputs, so the test evaluation sees exactly the decision before it.
.subckt comparator VDD VSS CLK INP INN OUTP OUTN
beval eval VSS v = v(CLK, VSS) / v(VDD, VSS)
bthreshold threshold VSS v = stand_in_offset + stand_in_memory * v(previous, VSS)
bdecide decide VSS v = tanh(stand_in_gain * (v(INP, INN) - v(threshold, VSS)))
boutp OUTP VSS v = v(VDD, VSS) * v(eval, VSS) * (1 + v(decide, VSS)) / 2
boutn OUTN VSS v = v(VDD, VSS) * v(eval, VSS) * (1 - v(decide, VSS)) / 2

bmaster VSS master i = 10m * max(v(eval, VSS) - 0.9, 0) * v(decide, master)
cmaster master VSS 1p
rmaster master VSS 1T
bprevious VSS previous i = 10m * max(0.1 - v(eval, VSS), 0) * v(master, previous)
cprevious previous VSS 1p
rprevious previous VSS 1T
.ends
