v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1530 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1530 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1530 -540 0 0 {name=p3 lab=SAMPLE}
C {iopin.sym} -1530 -510 0 0 {name=p4 lab=VIN}
C {iopin.sym} -1530 -480 0 0 {name=p5 lab=VOUT}
T {The main switch and the devices that touch the boosted gate sit in an isolated p-well (deep n-well at VDD).} -1530 -900 0 0 0.3 0.3 {}
T {Its body is the boot capacitor's bottom plate, so the oxide never sees more than the boot voltage} -1530 -870 0 0 0.3 0.3 {}
T {and the on-resistance carries no body effect.} -1530 -840 0 0 0.3 0.3 {}
T {input buffer} -1530 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1360 -350 0 0 {name=Msample_np L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1340 -320 0 1 {name=l1 lab=sample_n}
C {lab_pin.sym} -1380 -350 0 0 {name=l2 lab=SAMPLE}
C {lab_pin.sym} -1340 -380 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -1340 -350 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1360 -250 0 0 {name=Msample_nn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1340 -280 0 1 {name=l5 lab=sample_n}
C {lab_pin.sym} -1380 -250 0 0 {name=l6 lab=SAMPLE}
C {lab_pin.sym} -1340 -220 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -1340 -250 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -1360 -100 0 0 {name=Mbuffer_p L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -1340 -70 0 1 {name=l9 lab=sample_buf}
C {lab_pin.sym} -1380 -100 0 0 {name=l10 lab=sample_n}
C {lab_pin.sym} -1340 -130 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} -1340 -100 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1360 0 0 0 {name=Mbuffer_n L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1340 -30 0 1 {name=l13 lab=sample_buf}
C {lab_pin.sym} -1380 0 0 0 {name=l14 lab=sample_n}
C {lab_pin.sym} -1340 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -1340 0 0 1 {name=l16 lab=VSS}
T {the first stage drives FO4, which keeps overshoot from the sharp SAMPLE edge small} -1258 -60 0 0 0.2 0.2 {}
T {hvt on the PMOS that are off through hold, against 200 nA per um of leakage at ff, 125 C} -1258 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1360 150 0 0 {name=Cbuffer model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} -1360 120 0 1 {name=l17 lab=sample_buf}
C {lab_pin.sym} -1360 180 0 1 {name=l18 lab=VSS}
T {10 fF load keeps the overshoot of sample_buf small} -1300 140 0 0 0.2 0.2 {}
T {delay, about 0.4 ns} -510 -420 0 0 0.3 0.3 {}
T {PMOS that are off while tracking are L = 0.18, which leaks about 1 nA per um at ff, 125 C (150 nA at L = 0.15)} -510 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -425 -350 0 0 {name=Mdelay1_p L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -405 -320 0 1 {name=l19 lab=delay}
C {lab_pin.sym} -445 -350 0 0 {name=l20 lab=sample_buf}
C {lab_pin.sym} -405 -380 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -405 -350 0 1 {name=l22 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -425 -250 0 0 {name=Mdelay1_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -405 -280 0 1 {name=l23 lab=delay}
C {lab_pin.sym} -445 -250 0 0 {name=l24 lab=sample_buf}
C {lab_pin.sym} -405 -220 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} -405 -250 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -425 -130 0 0 {name=Cdelay1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} -425 -160 0 1 {name=l27 lab=delay}
C {lab_pin.sym} -425 -100 0 1 {name=l28 lab=VSS}
T {20 fF} -365 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -425 0 0 0 {name=Mdelay2_p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -405 30 0 1 {name=l29 lab=sample_late}
C {lab_pin.sym} -445 0 0 0 {name=l30 lab=delay}
C {lab_pin.sym} -405 -30 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} -405 0 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -425 100 0 0 {name=Mdelay2_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -405 70 0 1 {name=l33 lab=sample_late}
C {lab_pin.sym} -445 100 0 0 {name=l34 lab=delay}
C {lab_pin.sym} -405 130 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} -405 100 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -425 220 0 0 {name=Cdelay2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} -425 190 0 1 {name=l37 lab=sample_late}
C {lab_pin.sym} -425 250 0 1 {name=l38 lab=VSS}
T {20 fF} -365 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -425 350 0 0 {name=Mlate_p L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -405 380 0 1 {name=l39 lab=sample_late_n}
C {lab_pin.sym} -445 350 0 0 {name=l40 lab=sample_late}
C {lab_pin.sym} -405 320 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -405 350 0 1 {name=l42 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -425 450 0 0 {name=Mlate_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -405 420 0 1 {name=l43 lab=sample_late_n}
C {lab_pin.sym} -445 450 0 0 {name=l44 lab=sample_late}
C {lab_pin.sym} -405 480 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} -405 450 0 1 {name=l46 lab=VSS}
T {discharge = sample_buf nand sample_late} 425 -420 0 0 0.3 0.3 {}
T {It rises at once when SAMPLE falls and drops only after the gate has charged.} 425 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 510 -330 0 0 {name=Mnand_ap L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 530 -300 0 1 {name=l47 lab=discharge}
C {lab_pin.sym} 490 -330 0 0 {name=l48 lab=sample_buf}
C {lab_pin.sym} 530 -360 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 530 -330 0 1 {name=l50 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 850 -330 0 0 {name=Mnand_bp L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -300 0 1 {name=l51 lab=discharge}
C {lab_pin.sym} 830 -330 0 0 {name=l52 lab=sample_late}
C {lab_pin.sym} 870 -360 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 870 -330 0 1 {name=l54 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 510 -200 0 0 {name=Mnand_an L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 530 -230 0 1 {name=l55 lab=discharge}
C {lab_pin.sym} 490 -200 0 0 {name=l56 lab=sample_late}
C {lab_pin.sym} 530 -170 0 1 {name=l57 lab=nand_mid}
C {lab_pin.sym} 530 -200 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 510 -100 0 0 {name=Mnand_bn L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 530 -130 0 1 {name=l59 lab=nand_mid}
C {lab_pin.sym} 490 -100 0 0 {name=l60 lab=sample_buf}
C {lab_pin.sym} 530 -70 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 530 -100 0 1 {name=l62 lab=VSS}
T {sample_buf on the bottom device keeps nand_mid from floating below ground} 570 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 935 -100 0 0 {name=Cdischarge model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 935 -130 0 1 {name=l63 lab=discharge}
C {lab_pin.sym} 935 -70 0 1 {name=l64 lab=VSS}
T {10 fF against overshoot, as on sample_buf} 995 -110 0 0 0.2 0.2 {}
T {boost} 1530 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1615 -300 0 0 {name=Cboot model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 1615 -330 0 1 {name=l65 lab=boost_high}
C {lab_pin.sym} 1615 -270 0 1 {name=l66 lab=boost_low}
T {0.5 pF boot capacitor} 1675 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1615 -130 0 0 {name=Mrecharge L=0.18 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1635 -100 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1595 -130 0 0 {name=l68 lab=gate}
C {lab_pin.sym} 1635 -160 0 1 {name=l69 lab=boost_high}
C {lab_pin.sym} 1635 -130 0 1 {name=l70 lab=boost_high}
T {recharges the boot capacitor to VDD in hold} 1675 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1615 30 0 0 {name=Mdischarge L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1635 0 0 1 {name=l71 lab=boost_low}
C {lab_pin.sym} 1595 30 0 0 {name=l72 lab=discharge}
C {lab_pin.sym} 1635 60 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1635 30 0 1 {name=l74 lab=VSS}
T {weak, so that the gate can follow the falling bottom plate through Mgate_down} 1675 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1615 180 0 0 {name=Mhold L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1635 150 0 1 {name=l75 lab=boost_low}
C {lab_pin.sym} 1595 180 0 0 {name=l76 lab=sample_late_n}
C {lab_pin.sym} 1635 210 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1635 180 0 1 {name=l78 lab=VSS}
T {holds the bottom plate while the gate charges, and clamps it late in hold. At 4 um the plate dips less below ground at ff as the gate draws on the boot capacitor} 1675 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2550 -300 0 0 {name=Mgate_up L=0.18 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 -270 0 1 {name=l79 lab=gate}
C {lab_pin.sym} 2530 -300 0 0 {name=l80 lab=gate_control}
C {lab_pin.sym} 2570 -330 0 1 {name=l81 lab=boost_high}
C {lab_pin.sym} 2570 -300 0 1 {name=l82 lab=boost_high}
T {regular Vt at L = 0.18: 7 nA through hold at ff, 125 C, against 2.5 uA for an lvt 4/0.35, and still VIN of drive at turn-off} 2610 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2550 -130 0 0 {name=Mgate_down L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2570 -160 0 1 {name=l83 lab=gate}
C {lab_pin.sym} 2530 -130 0 0 {name=l84 lab=gate_control}
C {lab_pin.sym} 2570 -100 0 1 {name=l85 lab=boost_low}
C {lab_pin.sym} 2570 -130 0 1 {name=l86 lab=boost_low}
T {lvt: ties the gate to the bottom plate early in turn-off} 2610 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2550 30 0 0 {name=Mcontrol_up L=0.18 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 60 0 1 {name=l87 lab=gate_control}
C {lab_pin.sym} 2530 30 0 0 {name=l88 lab=sample_buf}
C {lab_pin.sym} 2570 0 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 2570 30 0 1 {name=l90 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2550 180 0 0 {name=Mcontrol_down L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 150 0 1 {name=l91 lab=gate_control}
C {lab_pin.sym} 2530 180 0 0 {name=l92 lab=sample_buf}
C {lab_pin.sym} 2570 210 0 1 {name=l93 lab=boost_low}
C {lab_pin.sym} 2570 180 0 1 {name=l94 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2550 330 0 0 {name=Mcontrol_hold L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 300 0 1 {name=l95 lab=gate_control}
C {lab_pin.sym} 2530 330 0 0 {name=l96 lab=gate}
C {lab_pin.sym} 2570 360 0 1 {name=l97 lab=boost_low}
C {lab_pin.sym} 2570 330 0 1 {name=l98 lab=boost_low}
T {weak: only holds gate_control on the bottom plate in track} 2610 320 0 0 0.2 0.2 {}
T {switch} 3570 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3655 -300 0 0 {name=Minput L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3675 -330 0 1 {name=l99 lab=VIN}
C {lab_pin.sym} 3635 -300 0 0 {name=l100 lab=gate}
C {lab_pin.sym} 3675 -270 0 1 {name=l101 lab=boost_low}
C {lab_pin.sym} 3675 -300 0 1 {name=l102 lab=boost_low}
T {L = 2 limits the bottom-plate ramp, and the gate rises over about 5 ns with the top plate following} 3715 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3655 -130 0 0 {name=Mswitch L=0.18 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3675 -160 0 1 {name=l103 lab=VOUT}
C {lab_pin.sym} 3635 -130 0 0 {name=l104 lab=gate}
C {lab_pin.sym} 3675 -100 0 1 {name=l105 lab=VIN}
C {lab_pin.sym} 3675 -130 0 1 {name=l106 lab=boost_low}
T {L = 0.18: a tenth of the L = 0.15 leakage at 125 C, 110 ohm at tt} 3715 -140 0 0 0.2 0.2 {}
C {capa.sym} 3655 30 0 0 {name=Cwell m=1 value=40f}
C {lab_pin.sym} 3655 0 0 1 {name=l107 lab=boost_low}
C {lab_pin.sym} 3655 60 0 1 {name=l108 lab=VDD}
T {estimated p-well to deep n-well junction} 3695 20 0 0 0.2 0.2 {}
T {The kit's pw2dn diode gives quantized currents in a transient, so the junction is a plain estimate.} 3723 60 0 0 0.2 0.2 {}
C {capa.sym} 3655 180 0 0 {name=Cwire_gate m=1 value=2f}
C {lab_pin.sym} 3655 150 0 1 {name=l109 lab=gate}
C {lab_pin.sym} 3655 210 0 1 {name=l110 lab=VSS}
C {capa.sym} 3995 180 0 0 {name=Cwire_high m=1 value=2f}
C {lab_pin.sym} 3995 150 0 1 {name=l111 lab=boost_high}
C {lab_pin.sym} 3995 210 0 1 {name=l112 lab=VSS}
C {capa.sym} 4335 180 0 0 {name=Cwire_low m=1 value=2f}
C {lab_pin.sym} 4335 150 0 1 {name=l113 lab=boost_low}
C {lab_pin.sym} 4335 210 0 1 {name=l114 lab=VSS}
C {capa.sym} 4675 180 0 0 {name=Cwire_control m=1 value=1f}
C {lab_pin.sym} 4675 150 0 1 {name=l115 lab=gate_control}
C {lab_pin.sym} 4675 210 0 1 {name=l116 lab=VSS}
