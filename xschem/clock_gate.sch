v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -560 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -560 -530 0 0 {name=p2 lab=VSS}
C {ipin.sym} -560 -500 0 0 {name=p3 lab=CLK}
C {ipin.sym} -560 -470 0 0 {name=p4 lab=EN}
C {opin.sym} -560 -440 0 0 {name=p5 lab=OUT}
T {enable inverter} -200 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -100 -340 0 0 {name=Menp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -80 -370 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -120 -340 0 0 {name=l2 lab=EN}
C {lab_pin.sym} -80 -310 0 0 {name=l3 lab=ENB}
C {lab_pin.sym} -80 -340 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 -220 0 0 {name=Menn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -250 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} -120 -220 0 0 {name=l6 lab=EN}
C {lab_pin.sym} -80 -190 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -80 -220 0 0 {name=l8 lab=VSS}
T {OUT = NOR(CLK, ENB)} 400 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -340 0 0 {name=Mgatepa L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 520 -370 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 480 -340 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 520 -310 0 0 {name=l11 lab=GATEM}
C {lab_pin.sym} 520 -340 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -220 0 0 {name=Mgatepb L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 520 -250 0 0 {name=l13 lab=GATEM}
C {lab_pin.sym} 480 -220 0 0 {name=l14 lab=CLK}
C {lab_pin.sym} 520 -190 0 0 {name=l15 lab=OUT}
C {lab_pin.sym} 520 -220 0 0 {name=l16 lab=VDD}
T {CLK on the inner pull-up, next to OUT} 560 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 -80 0 0 {name=Mgatena L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -110 0 0 {name=l17 lab=OUT}
C {lab_pin.sym} 360 -80 0 0 {name=l18 lab=ENB}
C {lab_pin.sym} 400 -50 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 400 -80 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 -80 0 0 {name=Mgatenb L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -110 0 0 {name=l21 lab=OUT}
C {lab_pin.sym} 600 -80 0 0 {name=l22 lab=CLK}
C {lab_pin.sym} 640 -50 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 640 -80 0 0 {name=l24 lab=VSS}
T {PMOS in hvt, against 200 nA per um of leakage at ff, 125 C} -560 -380 0 0 0.2 0.2 {}
