* bias: 0.2 uA reference branch from VREF, mirrored by every block through VBN
.subckt bias VREF VBN VDD VSS

* reference resistor, 10 x 288 kOhm in series
* L=289 each sets 2.89 MOhm for 0.2 uA across 0.58 V at tt
XR0 VREF n1 VSS sky130_fd_pr__res_high_po_0p35 l=289
XR1 n1 n2 VSS sky130_fd_pr__res_high_po_0p35 l=289
XR2 n2 n3 VSS sky130_fd_pr__res_high_po_0p35 l=289
XR3 n3 n4 VSS sky130_fd_pr__res_high_po_0p35 l=289
XR4 n4 n5 VSS sky130_fd_pr__res_high_po_0p35 l=289
XR5 n5 n6 VSS sky130_fd_pr__res_high_po_0p35 l=289
XR6 n6 n7 VSS sky130_fd_pr__res_high_po_0p35 l=289
XR7 n7 n8 VSS sky130_fd_pr__res_high_po_0p35 l=289
XR8 n8 n9 VSS sky130_fd_pr__res_high_po_0p35 l=289
XR9 n9 VBN VSS sky130_fd_pr__res_high_po_0p35 l=289

* diode
XMD VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W=1 L=4 for mirror matching, W/L of every mirror is a multiple of it

* filter
XCF VBN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* 0.8 pF with the diode's 200 kOhm keeps mirror-gate kickback below 1 MHz

* wiring
CW VBN VSS 50f
.ends bias
