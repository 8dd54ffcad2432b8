* ldo: two-stage Miller-compensated standby regulator, VRAIL = 2 x VSET
.subckt ldo VSET VRAIL DIV FB VDD VSS VBN EN ENB CAL CALB

* OTA reference, 0.2 uA in sleep and 0.8 uA with CAL
XMNR0 nr VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit copy of the bias diode
XMNR1 nrc VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3
* three units more for the fourfold calibration bias
XMSC nr CAL nrc VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* switch, small drop at 0.6 uA
XMSE PB EN nr VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* switch, small drop at 0.8 uA
XMPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS mirror unit, L=2 for matching

* tail and input pair
XMPT1 T PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* two units, 0.4 uA
XMPT2 T PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* second unit
XMP1 a VSET T T sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* W/L 40 and bulk on the source keep Vsg low enough for VSET 0.465 V at VDD 1.62 V
XMP2 b FB T T sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* matched to XMP1

* NMOS loads and mirrors
XMN1 a a VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* L=2 for matching and output resistance
XMN2 b b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matched to XMN1
XMN3 c a VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1:1 copy of the VSET side
XMN4 PG b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1:1 copy of the FB side, output pull-down

* PMOS output mirror
XMP3 c c VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS mirror unit
XMP4 PG c VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output pull-up, swings to within 0.1 V of VDD

* pass device
XMPP VRAIL PG VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
* W/L 200 gives Vsg 0.80 V at 1 uA and 0.93 V at 10 uA at tt

* Miller compensation
XRZ PG z VSS sky130_fd_pr__res_high_po_0p35 l=49
* 50 kOhm, above 1/gm of the pass device in sleep
XCC z VRAIL sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=2
* 2.5 pF puts the crossover near 90 kHz in sleep and 430 kHz with CAL

* rail capacitor
XCL VRAIL VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=8
* 10 pF

* feedback divider, 2 x 2 MOhm of equal 200 kOhm units
XRU0 VRAIL u1 VSS sky130_fd_pr__res_high_po_0p35 l=200
XRU1 u1 u2 VSS sky130_fd_pr__res_high_po_0p35 l=200
XRU2 u2 u3 VSS sky130_fd_pr__res_high_po_0p35 l=200
XRU3 u3 u4 VSS sky130_fd_pr__res_high_po_0p35 l=200
XRU4 u4 u5 VSS sky130_fd_pr__res_high_po_0p35 l=200
XRU5 u5 u6 VSS sky130_fd_pr__res_high_po_0p35 l=200
XRU6 u6 u7 VSS sky130_fd_pr__res_high_po_0p35 l=200
XRU7 u7 u8 VSS sky130_fd_pr__res_high_po_0p35 l=200
XRU8 u8 u9 VSS sky130_fd_pr__res_high_po_0p35 l=200
XRU9 u9 DIV VSS sky130_fd_pr__res_high_po_0p35 l=200
XRL0 DIV w1 VSS sky130_fd_pr__res_high_po_0p35 l=200
XRL1 w1 w2 VSS sky130_fd_pr__res_high_po_0p35 l=200
XRL2 w2 w3 VSS sky130_fd_pr__res_high_po_0p35 l=200
XRL3 w3 w4 VSS sky130_fd_pr__res_high_po_0p35 l=200
XRL4 w4 w5 VSS sky130_fd_pr__res_high_po_0p35 l=200
XRL5 w5 w6 VSS sky130_fd_pr__res_high_po_0p35 l=200
XRL6 w6 w7 VSS sky130_fd_pr__res_high_po_0p35 l=200
XRL7 w7 w8 VSS sky130_fd_pr__res_high_po_0p35 l=200
XRL8 w8 w9 VSS sky130_fd_pr__res_high_po_0p35 l=200
XRL9 w9 VSS VSS sky130_fd_pr__res_high_po_0p35 l=200
XCF VRAIL DIV sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 0.1 pF cancels the FB input pole. A larger one leaves a slow pole-zero doublet in the settling.

* bleed, 1 uA in sleep and 10 uA with CAL
XMSB VRAIL EN nb VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* switch, below 20 mV at 10 uA
* Bleed and reference copies are built from the W=1 unit itself, because the kit's
* narrow-width shift makes a single W=5 device carry a third more than five units.
XMNB1 nb VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
* five bias units, 1 uA
XMSBC nb CAL nbc VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* switch, below 20 mV at 9 uA
XMNB2 nbc VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=45
* 45 bias units, 9 uA

* clamp, on with CAL
* A 1/10 replica of the pass device compares its current with 0.2 uA. When the OTA drives PG so high that
* the pass device carries less than about 2 uA, S falls and XMCL sinks the OTA's pull-up current from PG.
XMCS S PG VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 1/10 of the pass device
XMCW S CAL ncs VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* switch
XMCK ncs VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit copy of the bias diode, 0.2 uA
XMCL VSS S PG VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sinks a few uA from PG once S is low

* off state: PG and PB to VDD, VRAIL pulled to VSS
XMPE1 PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* L=0.5 for low leakage onto PB when on
XMPE2 PG EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* L=0.5 for low leakage onto PG when on
XMND VRAIL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* discharges 12 pF in well under 1 us

* wiring
CWPG PG VSS 20f
CWRAIL VRAIL VSS 100f
CWFB FB VSS 10f
.ends ldo
