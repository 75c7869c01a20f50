v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname fingers=@fingers"
template="name=x1 fingers=1"
}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VREF}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=IN}
C {opin.sym} -400 -80 0 0 {name=p5 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=Mpull_up L=0.15 W='2*fingers' nf='fingers' mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l1 lab=OUT}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -130 0 1 {name=l3 lab=VREF}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VREF}
T {4 times the NMOS, since it has only VREF of drive and carries the return current of every other bank} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Mpull_down L=0.15 W='0.5*fingers' nf='fingers' mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
T {n-well on VREF: with VREF down, a VDD ramp would otherwise lift the floating bottom plates and the top plates with them. IN at VDD still turns the PMOS off hard} -400 250 0 0 0.2 0.2 {}
