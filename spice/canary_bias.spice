* canary_bias: gate bias of the canary stress loads
.subckt canary_bias VBN VLOAD CALEN CALENB VDD VSS

* mirror of the bias branch
XMB PB VBN NB VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* copy of the bias diode, 0.2 uA
XME NB CALEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min size enable
XMPD PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* l=1 for mirror accuracy
XMPO PB CALEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min size, turns the mirror off while disabled
XMPM VLOAD PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1:1, 0.2 uA into the load diode

* load diode
XMD VLOAD VLOAD VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.1 as=8.1 pd=56.6 ps=56.6
* 67 times the load's w/l, so each load carries 3 nA in weak inversion
XMOFF VLOAD CALENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min size, loads off while disabled

* wiring
CW VLOAD VSS 20f
.ends canary_bias
