* vctrl_dac: 4-bit res_high_po string with a transmission-gate tree, taps 0 to 0.43 V
.subckt vctrl_dac VREF T0 T1 T2 T3 T0B T1B T2B T3B EN ENB VCTRL VDD VSS

* string switch
XMSW TOP ENB VREF VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Vsg of 1.2 V when on, the string takes 0.51 uA

* upper resistor, 6 x 254 kOhm
XRU0 TOP U1 VSS sky130_fd_pr__res_high_po_0p35 l=253
* 1.52 MOhm sets 0.51 uA, so a 23 kOhm unit is 12.1 mV and the top tap sits at 0.43 V
XRU1 U1 U2 VSS sky130_fd_pr__res_high_po_0p35 l=253
XRU2 U2 U3 VSS sky130_fd_pr__res_high_po_0p35 l=253
XRU3 U3 U4 VSS sky130_fd_pr__res_high_po_0p35 l=253
XRU4 U4 U5 VSS sky130_fd_pr__res_high_po_0p35 l=253
XRU5 U5 P15 VSS sky130_fd_pr__res_high_po_0p35 l=253

* taps, two 23 kOhm units a code above tap 3
* 24.2 mV of VCTRL a code gives steps of 23 to 24 mV where the failure voltage rises fastest
* (0.97 mV per mV at ss_cold), the most reach at the top code that keeps a step under 25 mV
XRS15_0 P15 P15_1 VSS sky130_fd_pr__res_high_po_0p35 l=23
XRS15_1 P15_1 P14 VSS sky130_fd_pr__res_high_po_0p35 l=23
XRS14_0 P14 P14_1 VSS sky130_fd_pr__res_high_po_0p35 l=23
XRS14_1 P14_1 P13 VSS sky130_fd_pr__res_high_po_0p35 l=23
XRS13_0 P13 P13_1 VSS sky130_fd_pr__res_high_po_0p35 l=23
XRS13_1 P13_1 P12 VSS sky130_fd_pr__res_high_po_0p35 l=23
XRS12_0 P12 P12_1 VSS sky130_fd_pr__res_high_po_0p35 l=23
XRS12_1 P12_1 P11 VSS sky130_fd_pr__res_high_po_0p35 l=23
XRS11_0 P11 P11_1 VSS sky130_fd_pr__res_high_po_0p35 l=23
XRS11_1 P11_1 P10 VSS sky130_fd_pr__res_high_po_0p35 l=23
XRS10_0 P10 P10_1 VSS sky130_fd_pr__res_high_po_0p35 l=23
XRS10_1 P10_1 P9 VSS sky130_fd_pr__res_high_po_0p35 l=23
XRS9_0 P9 P9_1 VSS sky130_fd_pr__res_high_po_0p35 l=23
XRS9_1 P9_1 P8 VSS sky130_fd_pr__res_high_po_0p35 l=23
XRS8_0 P8 P8_1 VSS sky130_fd_pr__res_high_po_0p35 l=23
XRS8_1 P8_1 P7 VSS sky130_fd_pr__res_high_po_0p35 l=23
XRS7_0 P7 P7_1 VSS sky130_fd_pr__res_high_po_0p35 l=23
XRS7_1 P7_1 P6 VSS sky130_fd_pr__res_high_po_0p35 l=23
XRS6_0 P6 P6_1 VSS sky130_fd_pr__res_high_po_0p35 l=23
XRS6_1 P6_1 P5 VSS sky130_fd_pr__res_high_po_0p35 l=23
XRS5_0 P5 P5_1 VSS sky130_fd_pr__res_high_po_0p35 l=23
XRS5_1 P5_1 P4 VSS sky130_fd_pr__res_high_po_0p35 l=23
XRS4_0 P4 P4_1 VSS sky130_fd_pr__res_high_po_0p35 l=23
XRS4_1 P4_1 P3 VSS sky130_fd_pr__res_high_po_0p35 l=23
XRS3_0 P3 P3_1 VSS sky130_fd_pr__res_high_po_0p35 l=25.7
* 27 mV to tap 3, where the slope is still 0.8 to 0.9
XRS3_1 P3_1 P2 VSS sky130_fd_pr__res_high_po_0p35 l=25.7
XRS2_0 P2 P2_1 VSS sky130_fd_pr__res_high_po_0p35 l=20.6
* 33 mV to tap 2, a 24 mV step at ss_cold
XRS2_1 P2_1 P2_2 VSS sky130_fd_pr__res_high_po_0p35 l=20.6
XRS2_2 P2_2 P1 VSS sky130_fd_pr__res_high_po_0p35 l=20.6
XRS1_0 P1 P1_1 VSS sky130_fd_pr__res_high_po_0p35 l=29.1
* 76 mV to tap 1, since near VCTRL = 0 the failure voltage moves only 0.1 to 0.4 mV per mV
XRS1_1 P1_1 P1_2 VSS sky130_fd_pr__res_high_po_0p35 l=29.1
XRS1_2 P1_2 P1_3 VSS sky130_fd_pr__res_high_po_0p35 l=29.1
XRS1_3 P1_3 P1_4 VSS sky130_fd_pr__res_high_po_0p35 l=29.1
XRS1_4 P1_4 VSS VSS sky130_fd_pr__res_high_po_0p35 l=29.1

* tree, one level a bit
XN0_0A VSS T0B L1_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP0_0A VSS T0 L1_0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min size, the NMOS passes every tap up to 0.43 V
XN0_0B P1 T0 L1_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP0_0B P1 T0B L1_0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN0_1A P2 T0B L1_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP0_1A P2 T0 L1_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN0_1B P3 T0 L1_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP0_1B P3 T0B L1_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN0_2A P4 T0B L1_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP0_2A P4 T0 L1_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN0_2B P5 T0 L1_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP0_2B P5 T0B L1_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN0_3A P6 T0B L1_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP0_3A P6 T0 L1_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN0_3B P7 T0 L1_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP0_3B P7 T0B L1_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN0_4A P8 T0B L1_4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP0_4A P8 T0 L1_4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN0_4B P9 T0 L1_4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP0_4B P9 T0B L1_4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN0_5A P10 T0B L1_5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP0_5A P10 T0 L1_5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN0_5B P11 T0 L1_5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP0_5B P11 T0B L1_5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN0_6A P12 T0B L1_6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP0_6A P12 T0 L1_6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN0_6B P13 T0 L1_6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP0_6B P13 T0B L1_6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN0_7A P14 T0B L1_7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP0_7A P14 T0 L1_7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN0_7B P15 T0 L1_7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP0_7B P15 T0B L1_7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN1_0A L1_0 T1B L2_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1_0A L1_0 T1 L2_0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN1_0B L1_1 T1 L2_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1_0B L1_1 T1B L2_0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN1_1A L1_2 T1B L2_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1_1A L1_2 T1 L2_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN1_1B L1_3 T1 L2_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1_1B L1_3 T1B L2_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN1_2A L1_4 T1B L2_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1_2A L1_4 T1 L2_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN1_2B L1_5 T1 L2_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1_2B L1_5 T1B L2_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN1_3A L1_6 T1B L2_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1_3A L1_6 T1 L2_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN1_3B L1_7 T1 L2_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1_3B L1_7 T1B L2_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN2_0A L2_0 T2B L3_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2_0A L2_0 T2 L3_0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN2_0B L2_1 T2 L3_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2_0B L2_1 T2B L3_0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN2_1A L2_2 T2B L3_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2_1A L2_2 T2 L3_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN2_1B L2_3 T2 L3_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2_1B L2_3 T2B L3_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN3_0A L3_0 T3B ROOT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP3_0A L3_0 T3 ROOT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN3_0B L3_1 T3 ROOT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP3_0B L3_1 T3B ROOT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output gate and park at VDD
XNOUT ROOT EN VCTRL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPOUT ROOT ENB VCTRL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min size, opens the tree from VCTRL when parked
XMPK VCTRL EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min size, VCTRL to VDD turns every header off

* wiring
CV VCTRL VSS 20f
.ends vctrl_dac
