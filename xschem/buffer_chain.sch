v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname size=@size"
template="name=x1 size=1"
}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=IN}
C {opin.sym} -400 -110 0 0 {name=p4 lab=OUT}
T {Two stages keep the polarity, and D = 1 pulls the bank's bottom plate to VSS through the inverting bank switch} -400 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -100 0 0 {name=Minput_p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l1 lab=middle}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -130 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
T {logic-sized input} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Minput_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=middle}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -100 0 0 {name=Moutput_p L=0.15 W='1*size' nf='size' mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} 380 -100 0 0 {name=l10 lab=middle}
C {lab_pin.sym} 420 -130 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 -100 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=Moutput_n L=0.15 W='0.5*size' nf='size' mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 380 100 0 0 {name=l14 lab=middle}
C {lab_pin.sym} 420 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l16 lab=VSS}
C {capa.sym} 200 300 0 0 {name=Cwire_middle m=1 value=1f}
C {lab_pin.sym} 200 270 0 1 {name=l17 lab=middle}
C {lab_pin.sym} 200 330 0 1 {name=l18 lab=VSS}
C {capa.sym} 600 300 0 0 {name=Cwire_out m=1 value=2f}
C {lab_pin.sym} 600 270 0 1 {name=l19 lab=OUT}
C {lab_pin.sym} 600 330 0 1 {name=l20 lab=VSS}
T {PMOS in hvt: at ff, 125 C a regular one leaks about 200 nA per um while its stage is idle} -400 -290 0 0 0.2 0.2 {}
