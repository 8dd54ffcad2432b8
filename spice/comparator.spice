* comparator: flags a canary whose high node is not clearly above its low node, or that keeps
* falling below the level sampled after the RESET kick
.subckt comparator INH INL VBN CALEN CALENB S FAIL VDD VSS

* bias
XMB PB VBN NB VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* copy of the bias diode, 0.2 uA
XME NB CALEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min size enable
XMPD PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* l=1 for mirror accuracy
XMPO PB CALEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min size, turns the mirrors off while disabled

* input pair, own n-well at the tail
XMPT TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1:1, 0.2 uA tail
XMP1 O1 INH TAIL TAIL sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
* small gate so the canary node stays light
XMP2 O2 INL TAIL TAIL sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
* small gate so the canary node stays light

* load mirror with the built-in offset
XMN3 O1 O1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* long channel for matching
XMN4A O2 O1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* twelve units against one flag a high node less than 0.15 to 0.2 V above the low node, so a
* slow droop at tt is flagged well before the nodes meet
XMN4B O2 O1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN4C O2 O1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN4D O2 O1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN4E O2 O1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN4F O2 O1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN4G O2 O1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN4H O2 O1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN4I O2 O1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN4J O2 O1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN4K O2 O1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN4L O2 O1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNK O2 CALENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min size, holds the second stage off while disabled

* second stage, parked at fail while disabled
XMN5 O3 O2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=2 ad=0.37 as=0.37 pd=3.1 ps=3.1
* same current density as the load diode, so no systematic offset
XMP6 O3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1:1, 0.2 uA
XMPK O3 CALEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min size park

* level stage buffer
XMP7 O4 O3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min size
XMN7 O4 O3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min size

* fall stage: unity feedback onto H while S is high, then the high node against H
XMQT TS PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1:1, 0.2 uA tail
XMQ1 O1S INH TS TS sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
* same input as the level stage, so the canary node stays light
XMQ2 O2S H TS TS sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMQ3 O1S O1S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* long channel for gain
XMQ4 O2S O1S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMQS O2S S H VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min size
XMQD H S H VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* its channel charge lowers H about 20 mV as S falls, so a canary that still sags slowly near
* its equilibrium reads hold, and a failing one is flagged once it falls 20 mV further
XMQC VDD H VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 130 fF, so the switch's charge and leakage move H by only a few millivolts
XMQK VDD O2S VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 35 fF, so the switch's charge leaves the first half's output and tail, and the canary
* node through the input pair, nearly where they were

* fall stage, second half: the first half's output against H
XMRT TR PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1:1, 0.2 uA tail
XMR1 O1R O2S TR TR sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR2 O2R H TR TR sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR3A O1R O1R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* two diode units against one output, so an unchanged canary reads hold
XMR3B O1R O1R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR4 O2R O1R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRK O2R CALENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min size, holds it off while disabled
XMR5 O3S O2R VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=2 ad=0.37 as=0.37 pd=3.1 ps=3.1
* as in the level stage
XMR6 O3S PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRP O3S CALEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min size park
XMP9 O4S O3S VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min size
XMN9 O4S O3S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min size

* either stage flags
XMP8 FAIL O4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* drives the output wire
XMP10 FAIL O4S VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* drives the output wire
XMN8 FAIL O4 NX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min size
XMN10 NX O4S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min size

.ends comparator
