cell margin: write and read of two array columns through the kit-cell periphery
.include benches/periphery.spice

.param t0=20n slot=280n
* wire estimates of the array generator; a cell loads its wordline with 0.76 fF
.param wire_wl=5.6f wire_bl=4f gate_load=0.76f

* supplies; the array is on VDD through its own switch, as in active mode
VDD vdd_source 0 {vdd}
RDD vdd_source vdd 0.5
XACT vdd varray actg act_sw
VACTG actg_source 0 0
RACTG actg_source actg 1k

* columns 0 and 1 of the array, with the load of the other 14 cells on each wordline
xr0c0 bl0 blb0 wl0 varray 0 sram_cell
xr0c1 bl1 blb1 wl0 varray 0 sram_cell
xr1c0 bl0 blb0 wl1 varray 0 sram_cell
xr1c1 bl1 blb1 wl1 varray 0 sram_cell
xr2c0 bl0 blb0 wl2 varray 0 sram_cell
xr2c1 bl1 blb1 wl2 varray 0 sram_cell
xr3c0 bl0 blb0 wl3 varray 0 sram_cell
xr3c1 bl1 blb1 wl3 varray 0 sram_cell
xr4c0 bl0 blb0 wl4 varray 0 sram_cell
xr4c1 bl1 blb1 wl4 varray 0 sram_cell
xr5c0 bl0 blb0 wl5 varray 0 sram_cell
xr5c1 bl1 blb1 wl5 varray 0 sram_cell
xr6c0 bl0 blb0 wl6 varray 0 sram_cell
xr6c1 bl1 blb1 wl6 varray 0 sram_cell
xr7c0 bl0 blb0 wl7 varray 0 sram_cell
xr7c1 bl1 blb1 wl7 varray 0 sram_cell
xr8c0 bl0 blb0 wl8 varray 0 sram_cell
xr8c1 bl1 blb1 wl8 varray 0 sram_cell
xr9c0 bl0 blb0 wl9 varray 0 sram_cell
xr9c1 bl1 blb1 wl9 varray 0 sram_cell
xr10c0 bl0 blb0 wl10 varray 0 sram_cell
xr10c1 bl1 blb1 wl10 varray 0 sram_cell
xr11c0 bl0 blb0 wl11 varray 0 sram_cell
xr11c1 bl1 blb1 wl11 varray 0 sram_cell
xr12c0 bl0 blb0 wl12 varray 0 sram_cell
xr12c1 bl1 blb1 wl12 varray 0 sram_cell
xr13c0 bl0 blb0 wl13 varray 0 sram_cell
xr13c1 bl1 blb1 wl13 varray 0 sram_cell
xr14c0 bl0 blb0 wl14 varray 0 sram_cell
xr14c1 bl1 blb1 wl14 varray 0 sram_cell
xr15c0 bl0 blb0 wl15 varray 0 sram_cell
xr15c1 bl1 blb1 wl15 varray 0 sram_cell
Cwl0 wl0 0 {wire_wl + 14*gate_load}
Cwl1 wl1 0 {wire_wl + 14*gate_load}
Cwl2 wl2 0 {wire_wl + 14*gate_load}
Cwl3 wl3 0 {wire_wl + 14*gate_load}
Cwl4 wl4 0 {wire_wl + 14*gate_load}
Cwl5 wl5 0 {wire_wl + 14*gate_load}
Cwl6 wl6 0 {wire_wl + 14*gate_load}
Cwl7 wl7 0 {wire_wl + 14*gate_load}
Cwl8 wl8 0 {wire_wl + 14*gate_load}
Cwl9 wl9 0 {wire_wl + 14*gate_load}
Cwl10 wl10 0 {wire_wl + 14*gate_load}
Cwl11 wl11 0 {wire_wl + 14*gate_load}
Cwl12 wl12 0 {wire_wl + 14*gate_load}
Cwl13 wl13 0 {wire_wl + 14*gate_load}
Cwl14 wl14 0 {wire_wl + 14*gate_load}
Cwl15 wl15 0 {wire_wl + 14*gate_load}
Cbl0 bl0 0 {wire_bl}
Cblb0 blb0 0 {wire_bl}
Cbl1 bl1 0 {wire_bl}
Cblb1 blb1 0 {wire_bl}

* periphery drivers of the 16 rows and the two columns
XWL0 vdd 0 wli0 wl0 wordline_driver
XWL1 vdd 0 wli1 wl1 wordline_driver
XWL2 vdd 0 wli2 wl2 wordline_driver
XWL3 vdd 0 wli3 wl3 wordline_driver
XWL4 vdd 0 wli4 wl4 wordline_driver
XWL5 vdd 0 wli5 wl5 wordline_driver
XWL6 vdd 0 wli6 wl6 wordline_driver
XWL7 vdd 0 wli7 wl7 wordline_driver
XWL8 vdd 0 wli8 wl8 wordline_driver
XWL9 vdd 0 wli9 wl9 wordline_driver
XWL10 vdd 0 wli10 wl10 wordline_driver
XWL11 vdd 0 wli11 wl11 wordline_driver
XWL12 vdd 0 wli12 wl12 wordline_driver
XWL13 vdd 0 wli13 wl13 wordline_driver
XWL14 vdd 0 wli14 wl14 wordline_driver
XWL15 vdd 0 wli15 wl15 wordline_driver
XCOL0 vdd 0 drvb da db bl0 blb0 column_driver
XCOL1 vdd 0 drvb db da bl1 blb1 column_driver

* Every row gets a 280 ns slot: write the inverse pattern, read it, write the first pattern back,
* read it. Bitline data (da on even BL, db on odd BL, crossed on BLB) and the precharge are sums
* of periodic pulses, which take 1 ns edges through 100 Ohm like every periphery input.
VPRE pre 0 pulse(0 {vdd} {t0 + 60n} 1n 1n 64n 140n)
VDA1 da_w1 pre pulse(0 {vdd} {t0} 1n 1n 49n {2*slot})
VDA2 da_source da_w1 pulse(0 {vdd} {t0 + slot + 140n} 1n 1n 49n {2*slot})
RDA da_source da 100
VDB1 db_w1 pre pulse(0 {vdd} {t0 + 140n} 1n 1n 49n {2*slot})
VDB2 db_source db_w1 pulse(0 {vdd} {t0 + slot} 1n 1n 49n {2*slot})
RDB db_source db 100
VDRVB drvb_source 0 dc 0 pulse(0 {vdd} {t0 + 80n} 1n 1n 44n 140n)
RDRVB drvb_source drvb 100

* wordline inputs, one pulse train a row
Vwli0 wli0_source 0 dc 0 pwl(0 0 10n 0 11n {vdd} 40n {vdd} 41n 0 85n 0 86n {vdd} 120n {vdd} 121n 0 150n 0 151n {vdd} 180n {vdd} 181n 0 225n 0 226n {vdd} 260n {vdd} 261n 0) td={t0 + 0*slot}
Rwli0 wli0_source wli0 100
Vwli1 wli1_source 0 dc 0 pwl(0 0 10n 0 11n {vdd} 40n {vdd} 41n 0 85n 0 86n {vdd} 120n {vdd} 121n 0 150n 0 151n {vdd} 180n {vdd} 181n 0 225n 0 226n {vdd} 260n {vdd} 261n 0) td={t0 + 1*slot}
Rwli1 wli1_source wli1 100
Vwli2 wli2_source 0 dc 0 pwl(0 0 10n 0 11n {vdd} 40n {vdd} 41n 0 85n 0 86n {vdd} 120n {vdd} 121n 0 150n 0 151n {vdd} 180n {vdd} 181n 0 225n 0 226n {vdd} 260n {vdd} 261n 0) td={t0 + 2*slot}
Rwli2 wli2_source wli2 100
Vwli3 wli3_source 0 dc 0 pwl(0 0 10n 0 11n {vdd} 40n {vdd} 41n 0 85n 0 86n {vdd} 120n {vdd} 121n 0 150n 0 151n {vdd} 180n {vdd} 181n 0 225n 0 226n {vdd} 260n {vdd} 261n 0) td={t0 + 3*slot}
Rwli3 wli3_source wli3 100
Vwli4 wli4_source 0 dc 0 pwl(0 0 10n 0 11n {vdd} 40n {vdd} 41n 0 85n 0 86n {vdd} 120n {vdd} 121n 0 150n 0 151n {vdd} 180n {vdd} 181n 0 225n 0 226n {vdd} 260n {vdd} 261n 0) td={t0 + 4*slot}
Rwli4 wli4_source wli4 100
Vwli5 wli5_source 0 dc 0 pwl(0 0 10n 0 11n {vdd} 40n {vdd} 41n 0 85n 0 86n {vdd} 120n {vdd} 121n 0 150n 0 151n {vdd} 180n {vdd} 181n 0 225n 0 226n {vdd} 260n {vdd} 261n 0) td={t0 + 5*slot}
Rwli5 wli5_source wli5 100
Vwli6 wli6_source 0 dc 0 pwl(0 0 10n 0 11n {vdd} 40n {vdd} 41n 0 85n 0 86n {vdd} 120n {vdd} 121n 0 150n 0 151n {vdd} 180n {vdd} 181n 0 225n 0 226n {vdd} 260n {vdd} 261n 0) td={t0 + 6*slot}
Rwli6 wli6_source wli6 100
Vwli7 wli7_source 0 dc 0 pwl(0 0 10n 0 11n {vdd} 40n {vdd} 41n 0 85n 0 86n {vdd} 120n {vdd} 121n 0 150n 0 151n {vdd} 180n {vdd} 181n 0 225n 0 226n {vdd} 260n {vdd} 261n 0) td={t0 + 7*slot}
Rwli7 wli7_source wli7 100
Vwli8 wli8_source 0 dc 0 pwl(0 0 10n 0 11n {vdd} 40n {vdd} 41n 0 85n 0 86n {vdd} 120n {vdd} 121n 0 150n 0 151n {vdd} 180n {vdd} 181n 0 225n 0 226n {vdd} 260n {vdd} 261n 0) td={t0 + 8*slot}
Rwli8 wli8_source wli8 100
Vwli9 wli9_source 0 dc 0 pwl(0 0 10n 0 11n {vdd} 40n {vdd} 41n 0 85n 0 86n {vdd} 120n {vdd} 121n 0 150n 0 151n {vdd} 180n {vdd} 181n 0 225n 0 226n {vdd} 260n {vdd} 261n 0) td={t0 + 9*slot}
Rwli9 wli9_source wli9 100
Vwli10 wli10_source 0 dc 0 pwl(0 0 10n 0 11n {vdd} 40n {vdd} 41n 0 85n 0 86n {vdd} 120n {vdd} 121n 0 150n 0 151n {vdd} 180n {vdd} 181n 0 225n 0 226n {vdd} 260n {vdd} 261n 0) td={t0 + 10*slot}
Rwli10 wli10_source wli10 100
Vwli11 wli11_source 0 dc 0 pwl(0 0 10n 0 11n {vdd} 40n {vdd} 41n 0 85n 0 86n {vdd} 120n {vdd} 121n 0 150n 0 151n {vdd} 180n {vdd} 181n 0 225n 0 226n {vdd} 260n {vdd} 261n 0) td={t0 + 11*slot}
Rwli11 wli11_source wli11 100
Vwli12 wli12_source 0 dc 0 pwl(0 0 10n 0 11n {vdd} 40n {vdd} 41n 0 85n 0 86n {vdd} 120n {vdd} 121n 0 150n 0 151n {vdd} 180n {vdd} 181n 0 225n 0 226n {vdd} 260n {vdd} 261n 0) td={t0 + 12*slot}
Rwli12 wli12_source wli12 100
Vwli13 wli13_source 0 dc 0 pwl(0 0 10n 0 11n {vdd} 40n {vdd} 41n 0 85n 0 86n {vdd} 120n {vdd} 121n 0 150n 0 151n {vdd} 180n {vdd} 181n 0 225n 0 226n {vdd} 260n {vdd} 261n 0) td={t0 + 13*slot}
Rwli13 wli13_source wli13 100
Vwli14 wli14_source 0 dc 0 pwl(0 0 10n 0 11n {vdd} 40n {vdd} 41n 0 85n 0 86n {vdd} 120n {vdd} 121n 0 150n 0 151n {vdd} 180n {vdd} 181n 0 225n 0 226n {vdd} 260n {vdd} 261n 0) td={t0 + 14*slot}
Rwli14 wli14_source wli14 100
Vwli15 wli15_source 0 dc 0 pwl(0 0 10n 0 11n {vdd} 40n {vdd} 41n 0 85n 0 86n {vdd} 120n {vdd} 121n 0 150n 0 151n {vdd} 180n {vdd} 181n 0 225n 0 226n {vdd} 260n {vdd} 261n 0) td={t0 + 15*slot}
Rwli15 wli15_source wli15 100

* static sweeps: wordlines, bitlines and storage nodes forced, open in the transient
VFWL fwl 0 pwl(0 0 200n {vdd})
VFQ fq 0 pwl(0 0 200n 0 400n {vdd})
VFBL0 fbl0 0 0
VFBLB0 fblb0 0 0
VFBL1 fbl1 0 0
VFBLB1 fblb1 0 0
RFWL0 fwl wl0 1e18
RFWL1 fwl wl1 1e18
RFWL2 fwl wl2 1e18
RFWL3 fwl wl3 1e18
RFWL4 fwl wl4 1e18
RFWL5 fwl wl5 1e18
RFWL6 fwl wl6 1e18
RFWL7 fwl wl7 1e18
RFWL8 fwl wl8 1e18
RFWL9 fwl wl9 1e18
RFWL10 fwl wl10 1e18
RFWL11 fwl wl11 1e18
RFWL12 fwl wl12 1e18
RFWL13 fwl wl13 1e18
RFWL14 fwl wl14 1e18
RFWL15 fwl wl15 1e18
RFBL0 fbl0 bl0 1e18
RFBLB0 fblb0 blb0 1e18
RFBL1 fbl1 bl1 1e18
RFBLB1 fblb1 blb1 1e18
RFQ0_0 fq xr0c0.q 1e18
RFQB0_0 fq xr0c0.qb 1e18
RFQ0_1 fq xr0c1.q 1e18
RFQB0_1 fq xr0c1.qb 1e18
RFQ1_0 fq xr1c0.q 1e18
RFQB1_0 fq xr1c0.qb 1e18
RFQ1_1 fq xr1c1.q 1e18
RFQB1_1 fq xr1c1.qb 1e18
RFQ2_0 fq xr2c0.q 1e18
RFQB2_0 fq xr2c0.qb 1e18
RFQ2_1 fq xr2c1.q 1e18
RFQB2_1 fq xr2c1.qb 1e18
RFQ3_0 fq xr3c0.q 1e18
RFQB3_0 fq xr3c0.qb 1e18
RFQ3_1 fq xr3c1.q 1e18
RFQB3_1 fq xr3c1.qb 1e18
RFQ4_0 fq xr4c0.q 1e18
RFQB4_0 fq xr4c0.qb 1e18
RFQ4_1 fq xr4c1.q 1e18
RFQB4_1 fq xr4c1.qb 1e18
RFQ5_0 fq xr5c0.q 1e18
RFQB5_0 fq xr5c0.qb 1e18
RFQ5_1 fq xr5c1.q 1e18
RFQB5_1 fq xr5c1.qb 1e18
RFQ6_0 fq xr6c0.q 1e18
RFQB6_0 fq xr6c0.qb 1e18
RFQ6_1 fq xr6c1.q 1e18
RFQB6_1 fq xr6c1.qb 1e18
RFQ7_0 fq xr7c0.q 1e18
RFQB7_0 fq xr7c0.qb 1e18
RFQ7_1 fq xr7c1.q 1e18
RFQB7_1 fq xr7c1.qb 1e18
RFQ8_0 fq xr8c0.q 1e18
RFQB8_0 fq xr8c0.qb 1e18
RFQ8_1 fq xr8c1.q 1e18
RFQB8_1 fq xr8c1.qb 1e18
RFQ9_0 fq xr9c0.q 1e18
RFQB9_0 fq xr9c0.qb 1e18
RFQ9_1 fq xr9c1.q 1e18
RFQB9_1 fq xr9c1.qb 1e18
RFQ10_0 fq xr10c0.q 1e18
RFQB10_0 fq xr10c0.qb 1e18
RFQ10_1 fq xr10c1.q 1e18
RFQB10_1 fq xr10c1.qb 1e18
RFQ11_0 fq xr11c0.q 1e18
RFQB11_0 fq xr11c0.qb 1e18
RFQ11_1 fq xr11c1.q 1e18
RFQB11_1 fq xr11c1.qb 1e18
RFQ12_0 fq xr12c0.q 1e18
RFQB12_0 fq xr12c0.qb 1e18
RFQ12_1 fq xr12c1.q 1e18
RFQB12_1 fq xr12c1.qb 1e18
RFQ13_0 fq xr13c0.q 1e18
RFQB13_0 fq xr13c0.qb 1e18
RFQ13_1 fq xr13c1.q 1e18
RFQB13_1 fq xr13c1.qb 1e18
RFQ14_0 fq xr14c0.q 1e18
RFQB14_0 fq xr14c0.qb 1e18
RFQ14_1 fq xr14c1.q 1e18
RFQB14_1 fq xr14c1.qb 1e18
RFQ15_0 fq xr15c0.q 1e18
RFQB15_0 fq xr15c0.qb 1e18
RFQ15_1 fq xr15c1.q 1e18
RFQB15_1 fq xr15c1.qb 1e18

* first pattern, q high where row + column is odd
.ic v(xr0c0.qb)=1.6 v(xr0c0.q)=0 v(xr0c1.q)=1.6 v(xr0c1.qb)=0
.ic v(xr1c0.q)=1.6 v(xr1c0.qb)=0 v(xr1c1.qb)=1.6 v(xr1c1.q)=0
.ic v(xr2c0.qb)=1.6 v(xr2c0.q)=0 v(xr2c1.q)=1.6 v(xr2c1.qb)=0
.ic v(xr3c0.q)=1.6 v(xr3c0.qb)=0 v(xr3c1.qb)=1.6 v(xr3c1.q)=0
.ic v(xr4c0.qb)=1.6 v(xr4c0.q)=0 v(xr4c1.q)=1.6 v(xr4c1.qb)=0
.ic v(xr5c0.q)=1.6 v(xr5c0.qb)=0 v(xr5c1.qb)=1.6 v(xr5c1.q)=0
.ic v(xr6c0.qb)=1.6 v(xr6c0.q)=0 v(xr6c1.q)=1.6 v(xr6c1.qb)=0
.ic v(xr7c0.q)=1.6 v(xr7c0.qb)=0 v(xr7c1.qb)=1.6 v(xr7c1.q)=0
.ic v(xr8c0.qb)=1.6 v(xr8c0.q)=0 v(xr8c1.q)=1.6 v(xr8c1.qb)=0
.ic v(xr9c0.q)=1.6 v(xr9c0.qb)=0 v(xr9c1.qb)=1.6 v(xr9c1.q)=0
.ic v(xr10c0.qb)=1.6 v(xr10c0.q)=0 v(xr10c1.q)=1.6 v(xr10c1.qb)=0
.ic v(xr11c0.q)=1.6 v(xr11c0.qb)=0 v(xr11c1.qb)=1.6 v(xr11c1.q)=0
.ic v(xr12c0.qb)=1.6 v(xr12c0.q)=0 v(xr12c1.q)=1.6 v(xr12c1.qb)=0
.ic v(xr13c0.q)=1.6 v(xr13c0.qb)=0 v(xr13c1.qb)=1.6 v(xr13c1.q)=0
.ic v(xr14c0.qb)=1.6 v(xr14c0.q)=0 v(xr14c1.q)=1.6 v(xr14c1.qb)=0
.ic v(xr15c0.q)=1.6 v(xr15c0.qb)=0 v(xr15c1.qb)=1.6 v(xr15c1.q)=0
.nodeset v(xr0c0.qb)=1.6 v(xr0c0.q)=0 v(xr0c1.q)=1.6 v(xr0c1.qb)=0
.nodeset v(xr1c0.q)=1.6 v(xr1c0.qb)=0 v(xr1c1.qb)=1.6 v(xr1c1.q)=0
.nodeset v(xr2c0.qb)=1.6 v(xr2c0.q)=0 v(xr2c1.q)=1.6 v(xr2c1.qb)=0
.nodeset v(xr3c0.q)=1.6 v(xr3c0.qb)=0 v(xr3c1.qb)=1.6 v(xr3c1.q)=0
.nodeset v(xr4c0.qb)=1.6 v(xr4c0.q)=0 v(xr4c1.q)=1.6 v(xr4c1.qb)=0
.nodeset v(xr5c0.q)=1.6 v(xr5c0.qb)=0 v(xr5c1.qb)=1.6 v(xr5c1.q)=0
.nodeset v(xr6c0.qb)=1.6 v(xr6c0.q)=0 v(xr6c1.q)=1.6 v(xr6c1.qb)=0
.nodeset v(xr7c0.q)=1.6 v(xr7c0.qb)=0 v(xr7c1.qb)=1.6 v(xr7c1.q)=0
.nodeset v(xr8c0.qb)=1.6 v(xr8c0.q)=0 v(xr8c1.q)=1.6 v(xr8c1.qb)=0
.nodeset v(xr9c0.q)=1.6 v(xr9c0.qb)=0 v(xr9c1.qb)=1.6 v(xr9c1.q)=0
.nodeset v(xr10c0.qb)=1.6 v(xr10c0.q)=0 v(xr10c1.q)=1.6 v(xr10c1.qb)=0
.nodeset v(xr11c0.q)=1.6 v(xr11c0.qb)=0 v(xr11c1.qb)=1.6 v(xr11c1.q)=0
.nodeset v(xr12c0.qb)=1.6 v(xr12c0.q)=0 v(xr12c1.q)=1.6 v(xr12c1.qb)=0
.nodeset v(xr13c0.q)=1.6 v(xr13c0.qb)=0 v(xr13c1.qb)=1.6 v(xr13c1.q)=0
.nodeset v(xr14c0.qb)=1.6 v(xr14c0.q)=0 v(xr14c1.q)=1.6 v(xr14c1.qb)=0
.nodeset v(xr15c0.q)=1.6 v(xr15c0.qb)=0 v(xr15c1.qb)=1.6 v(xr15c1.q)=0
.control
set num_threads=1
save v(vdd) v(fq)
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1
    save v(xr{$r}c{$c}.q) v(xr{$r}c{$c}.qb)
  end
end
save v(bl0) v(blb0) v(bl1) v(blb1)

* results that outlive an analysis live in the constants plot
setplot const
let tripq = vector(32)
let tripqb = vector(32)
let worst = vector(4) + 10

* Static margins come from slow ramps rather than DC sweeps, because a DC sweep through a
* cell's flip point falls back to gmin stepping at every point. The drivers are released and
* every wordline and bitline is forced through 1 Ohm.
op
let vdd_v = v(vdd)
set vddv = "$&vdd_v"
destroy all
alter vdrvb dc = $vddv
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter rfwl{$r} 1
end
foreach c 0 1
  alter rfbl{$c} 1
  alter rfblb{$c} 1
end

* write margin: how far below VDD the wordline flips a cell, each cell against its first
* state; the wordline ramps to VDD in 200 ns
foreach pass 0 1
  let low = $vddv * $pass
  let high = $vddv - low
  alter vfbl0 dc = $&low
  alter vfbl1 dc = $&low
  alter vfblb0 dc = $&high
  alter vfblb1 dc = $&high
  tran 1n 200n
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach c 0 1
      let qa = ($r + $c) - 2 * floor(($r + $c) / 2)
      if qa = 1 - $pass
        let sgn = 2 * qa - 1
        let old = ((v(xr{$r}c{$c}.q) - v(xr{$r}c{$c}.qb)) * sgn) gt 0
        meas tran unflipped integ old from=0 to=200n
        let margin = $vddv * (1 - unflipped / 200n)
        if margin < worst[0]
          let worst[0] = margin
        end
      end
    end
  end
  destroy all
end

* Read: N-curve of each storage node with the wordline and both bitlines at VDD. Ramped up
* from 0 V (200 to 400 ns), the node sits at its read level, holds against the force up to
* the trip point and then flips, so the current into it is positive exactly between the two.
alter vfbl0 dc = $vddv
alter vfbl1 dc = $vddv
alter vfblb0 dc = $vddv
alter vfblb1 dc = $vddv
let top = 200n + 200n * (1 - 0.05 / $vddv)
set topt = "$&top"
foreach side q qb
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach c 0 1
      alter rf{$side}{$r}_{$c} 10
    end
  end
  tran 1n 400n
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach c 0 1
      let into = (v(fq) - v(xr{$r}c{$c}.{$side})) gt 0
      meas tran holding integ into from=200n to=$topt
      meas tran reached when v(xr{$r}c{$c}.{$side})=v(fq) cross=1 from=200n
      let hold = holding * $vddv / 200n
      let level = (reached - 200n) * $vddv / 200n
      if hold < worst[1]
        let worst[1] = hold
      end
      let index = 2 * $r + $c
      set cell = "$&index"
      let trip{$side}[$cell] = level + hold
      alter rf{$side}{$r}_{$c} 1e18
    end
  end
  destroy all
end

* back to the transient's circuit
alter vdrvb dc = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter rfwl{$r} 1e18
end
foreach c 0 1
  alter rfbl{$c} 1e18
  alter rfblb{$c} 1e18
end

* The midpoint of each write edge becomes a corner of its own, so that the transient has a point
* there and short steps through the write. With steps of up to 230 ps across the edge the solver
* flipped cells while their wordline was still low. The static ramps keep their own time points.
* Keep this train in step with the netlist's.
let supply = @vdd[dc]
let mid = supply / 2
set supplyv = "$&supply"
set midv = "$&mid"
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter @vwli{$r}[pwl] = [ 0 0 10n 0 10.5n $midv 11n $supplyv 40n $supplyv 41n 0 85n 0 86n $supplyv 120n $supplyv 121n 0 150n 0 150.5n $midv 151n $supplyv 180n $supplyv 181n 0 225n 0 226n $supplyv 260n $supplyv 261n 0 ]
end

* transient: write and read every cell with the periphery's timing. The input edges set short
* steps wherever a cell switches, so steps of up to 2 ns between them are enough; at 3 or 5 ns
* a cell's bitline split at the strobe moved by 20 to 40 mV.
tran 1n 4.50u 0 2n
let half = $vddv / 2
let wmax = 0
let bump = 0
let splitmin = 10
let werr = 0
let rerr = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let start = 20n + $r * 280n
  foreach c 0 1
    let index = 2 * $r + $c
    set cell = "$&index"
    let qa = ($r + $c) - 2 * floor(($r + $c) / 2)
    let sgn = 2 * qa - 1
    let d = (v(xr{$r}c{$c}.q) - v(xr{$r}c{$c}.qb)) * sgn
    let split = (v(bl{$c}) - v(blb{$c})) * sgn

*   write time from the midpoint of the wordline input edge to the nodes crossing
    let a1 = start + 10.5n
    let a2 = start + 150.5n
    let b1 = start + 60n
    let b2 = start + 200n
    let e1 = start + 10n
    let e2 = start + 150n
    let cross1 = b1
    let cross2 = b2
    meas tran cross1 when d=0 cross=1 from=e1 to=b1
    meas tran cross2 when d=0 cross=1 from=e2 to=b2
    let wmax = max(wmax, max(cross1 - a1, cross2 - a2))

*   state after each write and after each read
    let w1 = start + 58n
    let r1 = start + 139n
    let w2 = start + 198n
    let r2 = start + 279n
    meas tran dw1 find d at=w1
    meas tran dr1 find d at=r1
    meas tran dw2 find d at=w2
    meas tran dr2 find d at=r2
    if dw1 > -half
      let werr = werr + 1
    end
    if dw2 < half
      let werr = werr + 1
    end
    if dr1 > -half
      let rerr = rerr + 1
    end
    if dr2 < half
      let rerr = rerr + 1
    end

*   highest level of the low node in each read, against its trip point
    let pa = start + 85n
    let pb = start + 122n
    meas tran peakq max v(xr{$r}c{$c}.q) from=pa to=pb
    meas tran peakqb max v(xr{$r}c{$c}.qb) from=pa to=pb
    let pa = start + 225n
    let pb = start + 262n
    meas tran peakq2 max v(xr{$r}c{$c}.q) from=pa to=pb
    meas tran peakqb2 max v(xr{$r}c{$c}.qb) from=pa to=pb
    let lowq = peakq2
    let lowqb = peakqb
    if qa = 1
      let lowq = peakq
      let lowqb = peakqb2
    end
    let bump = max(bump, max(lowq, lowqb))
    let margin = min(tripq[$cell] - lowq, tripqb[$cell] - lowqb)
    if margin < worst[2]
      let worst[2] = margin
    end

*   bitline split at the strobe, read threshold 0.1 V
    let s1 = start + 115n
    let s2 = start + 255n
    meas tran split1 find split at=s1
    meas tran split2 find split at=s2
    if -split1 < 0.1
      let rerr = rerr + 1
    end
    if split2 < 0.1
      let rerr = rerr + 1
    end
    let splitmin = min(splitmin, min(-split1, split2))
  end
end

* figures
let write_ns = wmax * 1e9
let wl_mv = worst[0] * 1e3
let snm_mv = worst[1] * 1e3
let trip_mv = worst[2] * 1e3
let bump_mv = bump * 1e3
let split_mv = splitmin * 1e3
echo "write_errors = $&werr"
echo "read_errors = $&rerr"
echo "write_time_max_ns = $&write_ns"
echo "write_wl_margin_mv = $&wl_mv"
echo "read_snm_min_mv = $&snm_mv"
echo "read_trip_margin_mv = $&trip_mv"
echo "read_bump_max_mv = $&bump_mv"
echo "read_split_min_mv = $&split_mv"
.endc
.end
