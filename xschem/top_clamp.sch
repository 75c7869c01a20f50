v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -560 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -560 -530 0 0 {name=p2 lab=VSS}
C {ipin.sym} -560 -500 0 0 {name=p3 lab=RST_N}
C {iopin.sym} -560 -470 0 0 {name=p4 lab=TOP_P}
C {iopin.sym} -560 -440 0 0 {name=p5 lab=TOP_N}
T {reset inverter} -200 -420 0 0 0.3 0.3 {}
T {PMOS at L = 0.18, as it is off whenever the converter runs} -200 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -340 0 0 {name=Mreset_p L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -310 0 1 {name=l1 lab=clamp}
C {lab_pin.sym} -120 -340 0 0 {name=l2 lab=RST_N}
C {lab_pin.sym} -80 -370 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -80 -340 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 -220 0 0 {name=Mreset_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -250 0 1 {name=l5 lab=clamp}
C {lab_pin.sym} -120 -220 0 0 {name=l6 lab=RST_N}
C {lab_pin.sym} -80 -190 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -80 -220 0 1 {name=l8 lab=VSS}
T {clamps, on while RST_N is low} 400 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=Mclamp_p L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l9 lab=TOP_P}
C {lab_pin.sym} 480 -300 0 0 {name=l10 lab=clamp}
C {lab_pin.sym} 520 -270 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 520 -300 0 1 {name=l12 lab=VSS}
T {L = 0.5: 40 pA off at ff, 125 C against 2.7 kohm on, which empties 5.3 pF in well under 100 ns} 560 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -160 0 0 {name=Mclamp_n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -190 0 1 {name=l13 lab=TOP_N}
C {lab_pin.sym} 480 -160 0 0 {name=l14 lab=clamp}
C {lab_pin.sym} 520 -130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 520 -160 0 1 {name=l16 lab=VSS}
T {estimated wire load of the gate line. The drains sit at the array edge, inside the top plate's own estimate} 900 -420 0 0 0.2 0.2 {}
C {capa.sym} 920 -300 0 0 {name=Cwire_clamp m=1 value=3f}
C {lab_pin.sym} 920 -330 0 1 {name=l17 lab=clamp}
C {lab_pin.sym} 920 -270 0 1 {name=l18 lab=VSS}
