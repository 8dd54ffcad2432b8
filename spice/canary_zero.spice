* canary_zero: weakened bit cell that holds 0 on its left node
.subckt canary_zero VRAIL VCTRL RST RSTB HOLD VLOAD Q QB VSS

* header, own n-well at VRAIL
XMH0 VVDD VCTRL VRAIL VRAIL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* four pull-up units, so the header follows the replica load over process
XMH1 VVDD VCTRL VRAIL VRAIL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMH2 VVDD VCTRL VRAIL VRAIL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMH3 VVDD VCTRL VRAIL VRAIL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit cell, sizes as in the array
XMAL VSS RST Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* array access device, writes 0 in RESET
XMAR BLH RST QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* array access device, also the high-side writer in RESET
XMNL Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
* array pull-down
XMNR QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
* array pull-down
XMPL Q QB VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* array pull-up
XMPR QB Q VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* array pull-up

* reset
XMBY VRAIL RST VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min size, restores VVDD in nanoseconds
XMBH VRAIL RST BLH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min size, takes the outer terminal to VRAIL
XMBL BLH RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min size, outer terminal at 0 V in HOLD
XMRP QB RSTB VRAIL VRAIL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min size to keep QB light, in the header well

* stress load
XMLD QB VLOAD NLD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* l=1 for matching, small drain on QB
XMLE Q VLOAD NLD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* same load on the low node, holds it at 0 V after a collapse
XMLS NLD HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min size switch, on only in HOLD

.ends canary_zero
