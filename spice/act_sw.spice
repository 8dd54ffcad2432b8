* act_sw: array supply switch to VDD, gate low = on
.subckt act_sw VDD VARRAY GATE

XMP VARRAY GATE VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=8 ad=1.45 as=1.45 pd=10.6 ps=10.6
* 8 x 5 um: about 60 Ohm on, 20 mV drop at 0.3 mA of row-write current

Cw VARRAY VDD 5f
.ends act_sw
