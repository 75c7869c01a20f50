v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -560 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -560 -530 0 0 {name=p2 lab=VSS}
C {ipin.sym} -560 -500 0 0 {name=p3 lab=S}
C {ipin.sym} -560 -470 0 0 {name=p4 lab=R}
C {opin.sym} -560 -440 0 0 {name=p5 lab=Q}
C {opin.sym} -560 -410 0 0 {name=p6 lab=QB}
T {set side} -200 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -340 0 0 {name=Msetpa L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -370 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -120 -340 0 0 {name=l2 lab=S}
C {lab_pin.sym} -80 -310 0 0 {name=l3 lab=SETM}
C {lab_pin.sym} -80 -340 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -100 -220 0 0 {name=Msetpb L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -250 0 0 {name=l5 lab=SETM}
C {lab_pin.sym} -120 -220 0 0 {name=l6 lab=QI}
C {lab_pin.sym} -80 -190 0 0 {name=l7 lab=QBI}
C {lab_pin.sym} -80 -220 0 0 {name=l8 lab=VDD}
T {series pull-up at four times the pull-down width} -40 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -220 -80 0 0 {name=Msetna L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -200 -110 0 0 {name=l9 lab=QBI}
C {lab_pin.sym} -240 -80 0 0 {name=l10 lab=S}
C {lab_pin.sym} -200 -50 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} -200 -80 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 20 -80 0 0 {name=Msetnb L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -110 0 0 {name=l13 lab=QBI}
C {lab_pin.sym} 0 -80 0 0 {name=l14 lab=QI}
C {lab_pin.sym} 40 -50 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 40 -80 0 0 {name=l16 lab=VSS}
T {reset side} 400 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -340 0 0 {name=Mrstpa L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -370 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 480 -340 0 0 {name=l18 lab=R}
C {lab_pin.sym} 520 -310 0 0 {name=l19 lab=RSTM}
C {lab_pin.sym} 520 -340 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -220 0 0 {name=Mrstpb L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -250 0 0 {name=l21 lab=RSTM}
C {lab_pin.sym} 480 -220 0 0 {name=l22 lab=QBI}
C {lab_pin.sym} 520 -190 0 0 {name=l23 lab=QI}
C {lab_pin.sym} 520 -220 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 380 -80 0 0 {name=Mrstna L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -110 0 0 {name=l25 lab=QI}
C {lab_pin.sym} 360 -80 0 0 {name=l26 lab=R}
C {lab_pin.sym} 400 -50 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 400 -80 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 -80 0 0 {name=Mrstnb L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -110 0 0 {name=l29 lab=QI}
C {lab_pin.sym} 600 -80 0 0 {name=l30 lab=QBI}
C {lab_pin.sym} 640 -50 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 640 -80 0 0 {name=l32 lab=VSS}
T {outputs} -200 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 200 0 0 {name=Mqp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 170 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -120 200 0 0 {name=l34 lab=QBI}
C {lab_pin.sym} -80 230 0 0 {name=l35 lab=Q}
C {lab_pin.sym} -80 200 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 320 0 0 {name=Mqn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 290 0 0 {name=l37 lab=Q}
C {lab_pin.sym} -120 320 0 0 {name=l38 lab=QBI}
C {lab_pin.sym} -80 350 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} -80 320 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=Mqbp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 480 200 0 0 {name=l42 lab=QI}
C {lab_pin.sym} 520 230 0 0 {name=l43 lab=QB}
C {lab_pin.sym} 520 200 0 0 {name=l44 lab=VDD}
T {each output taken from the opposite node, so Q follows S} 560 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 320 0 0 {name=Mqbn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 290 0 0 {name=l45 lab=QB}
C {lab_pin.sym} 480 320 0 0 {name=l46 lab=QI}
C {lab_pin.sym} 520 350 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 520 320 0 0 {name=l48 lab=VSS}
