* hold_sw: transmission gate from the standby rail to the array supply
.subckt hold_sw VRAIL VARRAY EN ENB VDD VSS

XMN VRAIL EN VARRAY VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* passes the low codes, a few kOhm against nA of array leakage
XMP VRAIL ENB VARRAY VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* carries the top codes (0.93 V) at VDD = 1.62 V, where the NMOS is nearly off

Cw VARRAY VSS 5f
.ends hold_sw
