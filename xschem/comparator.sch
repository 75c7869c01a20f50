v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -560 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -560 -530 0 0 {name=p2 lab=VSS}
C {ipin.sym} -560 -500 0 0 {name=p3 lab=CLK}
C {ipin.sym} -560 -470 0 0 {name=p4 lab=INP}
C {ipin.sym} -560 -440 0 0 {name=p5 lab=INN}
C {opin.sym} -560 -410 0 0 {name=p6 lab=OUTP}
C {opin.sym} -560 -380 0 0 {name=p7 lab=OUTN}
T {clock inverter} -560 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -220 0 0 {name=Mclkp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -250 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -520 -220 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} -480 -190 0 0 {name=l3 lab=CLKB}
C {lab_pin.sym} -480 -220 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -500 -100 0 0 {name=Mclkn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -130 0 0 {name=l5 lab=CLKB}
C {lab_pin.sym} -520 -100 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} -480 -70 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -480 -100 0 0 {name=l8 lab=VSS}
T {drives the tail switch, the four reset switches and the equalizer} -440 -120 0 0 0.2 0.2 {}
T {tail and input pair} -40 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -540 0 0 {name=Mtailsw L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -570 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} -220 -540 0 0 {name=l110 lab=CLKB}
C {lab_pin.sym} -180 -510 0 0 {name=l111 lab=TAILTOP}
C {lab_pin.sym} -180 -540 0 0 {name=l112 lab=VDD}
T {regular-Vt switch in series with the tail. Alone, the lvt tail leaked
about 10 uA through the pair and reset devices in reset at ff_125C_1v98} -440 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -540 0 0 {name=Mtail L=0.35 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -570 0 0 {name=l9 lab=TAILTOP}
C {lab_pin.sym} -20 -540 0 0 {name=l10 lab=DONE}
C {lab_pin.sym} 20 -510 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 20 -540 0 0 {name=l12 lab=VDD}
T {wide, for headroom at 0.75 V common mode and ss_n40C_1v62,
for the pair swing near 0 V, and for noise at ff_125C_1v98 (4 um gave 1.01 mV)} 60 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -400 0 0 {name=Minp L=0.35 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -430 0 0 {name=l13 lab=TAIL}
C {lab_pin.sym} -120 -400 0 0 {name=l14 lab=INP}
C {lab_pin.sym} -80 -370 0 0 {name=l15 lab=DIP}
C {lab_pin.sym} -80 -400 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -400 0 0 {name=Minn L=0.35 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -430 0 0 {name=l17 lab=TAIL}
C {lab_pin.sym} 80 -400 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 120 -370 0 0 {name=l19 lab=DIN}
C {lab_pin.sym} 120 -400 0 0 {name=l20 lab=VDD}
T {5.6 um2 per device for 20 mV offset at 3 sigma. Well at VDD: the body effect keeps the pair saturated longer near 0 V common mode} 160 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -280 0 0 {name=Cintp model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 -310 0 0 {name=l21 lab=DIP}
C {lab_pin.sym} -300 -250 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -280 0 0 {name=Cintn model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -310 0 0 {name=l23 lab=DIN}
C {lab_pin.sym} 300 -250 0 0 {name=l24 lab=VSS}
T {75 fF of MIM, about 120 fF with the drawn wiring. Once the tail stops at the decision, the
150 fF of the first cut gave no more gain at 0 V, and the noise at 0 V is 0.64 mV at ff_125C_1v98} 340 -300 0 0 0.2 0.2 {}
T {latch} -40 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -140 0 0 {name=Mlatpp L=0.35 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -170 0 0 {name=l25 lab=DIN}
C {lab_pin.sym} -120 -140 0 0 {name=l26 lab=LN}
C {lab_pin.sym} -80 -110 0 0 {name=l27 lab=LP}
C {lab_pin.sym} -80 -140 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -140 0 0 {name=Mlatpn L=0.35 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -170 0 0 {name=l29 lab=DIP}
C {lab_pin.sym} 80 -140 0 0 {name=l30 lab=LP}
C {lab_pin.sym} 120 -110 0 0 {name=l31 lab=LN}
C {lab_pin.sym} 120 -140 0 0 {name=l32 lab=VDD}
T {lvt with the well at VDD, so they conduct as the pair leaves saturation near 0 V.
11 um2 each, because their mismatch over the pair gain sets the offset shift across common mode.} 160 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=Mlatnp L=0.3 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -30 0 0 {name=l33 lab=LP}
C {lab_pin.sym} -120 0 0 0 {name=l34 lab=LN}
C {lab_pin.sym} -80 30 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} -80 0 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=Mlatnn L=0.3 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l37 lab=LN}
C {lab_pin.sym} 80 0 0 0 {name=l38 lab=LP}
C {lab_pin.sym} 120 30 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 120 0 0 0 {name=l40 lab=VSS}
T {keeps the common-mode rise of LP and LN below the buffer threshold at ff_125C_1v98} 160 -20 0 0 0.2 0.2 {}
T {reset} -40 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -260 160 0 0 {name=Mrstdp L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -240 130 0 0 {name=l41 lab=DIP}
C {lab_pin.sym} -280 160 0 0 {name=l42 lab=CLKB}
C {lab_pin.sym} -240 190 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} -240 160 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 160 0 0 {name=Mrstlp L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 130 0 0 {name=l45 lab=LP}
C {lab_pin.sym} -120 160 0 0 {name=l46 lab=CLKB}
C {lab_pin.sym} -80 190 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} -80 160 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 160 0 0 {name=Mrstln L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 130 0 0 {name=l49 lab=LN}
C {lab_pin.sym} 80 160 0 0 {name=l50 lab=CLKB}
C {lab_pin.sym} 120 190 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 120 160 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 160 0 0 {name=Mrstdn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 130 0 0 {name=l53 lab=DIN}
C {lab_pin.sym} 240 160 0 0 {name=l54 lab=CLKB}
C {lab_pin.sym} 280 190 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 280 160 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Meq L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l130 lab=LP}
C {lab_pin.sym} -20 300 0 0 {name=l131 lab=CLKB}
C {lab_pin.sym} 20 330 0 0 {name=l132 lab=LN}
C {lab_pin.sym} 20 300 0 0 {name=l133 lab=VSS}
T {LP to LN in reset. Without it the losing latch node was pulled 0.16 V below ground as
the winner reset, which put the latch and buffer PMOS over VDD plus 5% from gate to well} 60 290 0 0 0.2 0.2 {}
T {output buffers} 1440 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -540 0 0 {name=Mbuf1pp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -570 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1480 -540 0 0 {name=l58 lab=LP}
C {lab_pin.sym} 1520 -510 0 0 {name=l59 lab=BP}
C {lab_pin.sym} 1520 -540 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -420 0 0 {name=Mbuf1pn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -450 0 0 {name=l61 lab=BP}
C {lab_pin.sym} 1480 -420 0 0 {name=l62 lab=LP}
C {lab_pin.sym} 1520 -390 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1520 -420 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=Mbuf2pp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1480 -300 0 0 {name=l66 lab=BP}
C {lab_pin.sym} 1520 -270 0 0 {name=l67 lab=OUTP}
C {lab_pin.sym} 1520 -300 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -180 0 0 {name=Mbuf2pn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -210 0 0 {name=l69 lab=OUTP}
C {lab_pin.sym} 1480 -180 0 0 {name=l70 lab=BP}
C {lab_pin.sym} 1520 -150 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1520 -180 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -540 0 0 {name=Mbuf1np L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -570 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1780 -540 0 0 {name=l74 lab=LN}
C {lab_pin.sym} 1820 -510 0 0 {name=l75 lab=BN}
C {lab_pin.sym} 1820 -540 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -420 0 0 {name=Mbuf1nn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -450 0 0 {name=l77 lab=BN}
C {lab_pin.sym} 1780 -420 0 0 {name=l78 lab=LN}
C {lab_pin.sym} 1820 -390 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1820 -420 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=Mbuf2np L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1780 -300 0 0 {name=l82 lab=BN}
C {lab_pin.sym} 1820 -270 0 0 {name=l83 lab=OUTN}
C {lab_pin.sym} 1820 -300 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -180 0 0 {name=Mbuf2nn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -210 0 0 {name=l85 lab=OUTN}
C {lab_pin.sym} 1780 -180 0 0 {name=l86 lab=BN}
C {lab_pin.sym} 1820 -150 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1820 -180 0 0 {name=l88 lab=VSS}
T {buffers keep the SR latch state off the latch nodes. The output PMOS is 1 um because at 2 um
the output rose 0.1 V over VDD at ss_n40C_1v62 as the latch reset} 1500 -100 0 0 0.2 0.2 {}
T {tail stop, 0.6 um: a 1.5 um NAND loaded BP and BN and drew 1 uW more at ff_125C_1v98} -1060 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -600 0 0 {name=Mdonep1 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -630 0 0 {name=l301 lab=VDD}
C {lab_pin.sym} -1020 -600 0 0 {name=l302 lab=BP}
C {lab_pin.sym} -980 -570 0 0 {name=l303 lab=DONE}
C {lab_pin.sym} -980 -600 0 0 {name=l304 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -800 -600 0 0 {name=Mdonep2 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -630 0 0 {name=l305 lab=VDD}
C {lab_pin.sym} -820 -600 0 0 {name=l306 lab=BN}
C {lab_pin.sym} -780 -570 0 0 {name=l307 lab=DONE}
C {lab_pin.sym} -780 -600 0 0 {name=l308 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -450 0 0 {name=Mdonen1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -480 0 0 {name=l309 lab=DONE}
C {lab_pin.sym} -1020 -450 0 0 {name=l310 lab=BP}
C {lab_pin.sym} -980 -420 0 0 {name=l311 lab=DSTACK}
C {lab_pin.sym} -980 -450 0 0 {name=l312 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -330 0 0 {name=Mdonen2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -360 0 0 {name=l313 lab=DSTACK}
C {lab_pin.sym} -1020 -330 0 0 {name=l314 lab=BN}
C {lab_pin.sym} -980 -300 0 0 {name=l315 lab=VSS}
C {lab_pin.sym} -980 -330 0 0 {name=l316 lab=VSS}
T {DONE = NAND(BP, BN) rises as soon as either first buffer has fallen and turns the lvt tail
off, which saves the charge the integrating nodes would draw up to VDD for the rest of the
half cycle. The tail's own gate load keeps DONE steady while BP and BN switch, and the switch
above it still cuts the lvt tail's leakage in reset} -1060 -140 0 0 0.2 0.2 {}
