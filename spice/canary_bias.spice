* canary_bias: stress load gate, mirrored from replica pull-ups at a fixed Vsg
.subckt canary_bias VBN VLOAD VDD VSS

* fixed Vsg: a copy of the bias current through 600 kOhm below VDD
XMB RB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* copy of the bias diode, 0.2 uA, on in sleep too, so that VLOAD is settled when a
* search starts: its 0.64 nA would take some 50 us to charge the load gates from 0 V
XR0 VDD R1 VSS sky130_fd_pr__res_high_po_0p35 l=100
* 6 x 100 kOhm gives Vsg = 0.12 V, low enough that code 0 stays under 0.31 V with mismatch at ff
XR1 R1 R2 VSS sky130_fd_pr__res_high_po_0p35 l=100
XR2 R2 R3 VSS sky130_fd_pr__res_high_po_0p35 l=100
XR3 R3 R4 VSS sky130_fd_pr__res_high_po_0p35 l=100
XR4 R4 R5 VSS sky130_fd_pr__res_high_po_0p35 l=100
XR5 R5 RB VSS sky130_fd_pr__res_high_po_0p35 l=100

* replica pull-ups
XMR0 VLOAD RB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* array pull-up size, so the load follows the pull-up over process and temperature
XMR1 VLOAD RB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR2 VLOAD RB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR3 VLOAD RB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* load diode
XMD0 VLOAD VLOAD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* four units against four replicas, each load carries one replica current
XMD1 VLOAD VLOAD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD2 VLOAD VLOAD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD3 VLOAD VLOAD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends canary_bias
