* Stand-in core for the power split, with the cell names of sar_adc

.subckt bootstrap_switch VDD VSS SAMPLE VIN VOUT
XMsource_up sample_n SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
XMdrain_up VDD gate boost boost sky130_fd_pr__pfet_01v8 L=0.18 W=1 nf=1
XMboth_ends VDD SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMbody_only sample_n SAMPLE VOUT VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMpull_down sample_n SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMswitch VOUT gate VIN boost sky130_fd_pr__nfet_01v8 L=0.18 W=10 nf=2
XCboot boost VDD sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
Cwell boost VDD 40f m=1
.ends

.subckt top_clamp VDD VSS RST_N TOP_P TOP_N
XMreset_up clamp RST_N VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1
XMclamp_p TOP_P clamp VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
.ends

.subckt buffer_chain VDD VSS IN OUT size=1
XMoutput_p OUT IN VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W='1*size' nf='size'
XMoutput_n OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W='0.5*size' nf='size'
.ends

.subckt dac_switch VDD VREF VSS IN OUT fingers=1
XMpull_up OUT IN VREF VREF sky130_fd_pr__pfet_01v8 L=0.15 W='2*fingers' nf='fingers'
XMpull_down OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W='0.5*fingers' nf='fingers'
.ends

.subckt cdac VDD VREF VSS TOP D8
xbuffer8 VDD VSS D8 drive8 buffer_chain size=8
xswitch8 VDD VREF VSS drive8 bottom8 dac_switch fingers=16
XMsource_follower VDD drive8 bottom8 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
xcap8 TOP bottom8 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
.ends

.subckt comparator VDD VSS CLK INP INN OUTP OUTN
XMtail tail CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
.ends

.subckt sar_adc VDD VDD_COMP VSS VREF INP INN CLK RST_N SAMPLE COMPARE
+ DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 Q QB
xsample_p VDD VSS SAMPLE INP TOP_P bootstrap_switch
xarray_n VDD VREF VSS TOP_N DN8 cdac
xclamp VDD VSS RST_N TOP_P TOP_N top_clamp
xcomparator VDD_COMP VSS CLK TOP_P TOP_N OUT_P OUT_N comparator
cwire_top TOP_P VSS 15f
.ends sar_adc
