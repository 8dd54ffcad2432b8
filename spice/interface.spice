* interface: kit standard cells between the controller and the analog blocks
.subckt interface VDD VSS
+ C_RAIL0 C_RAIL1 C_RAIL2 C_RAIL3 C_RAIL4 C_RAIL5 C_LDOEN C_CALEN C_RST C_HOLD C_TORAIL
+ C_READY C_ERROR C_CODE0 C_CODE1 C_CODE2 C_CODE3 C_CODE4 C_CODE5 C_ARRAYOK
+ TRIM0 TRIM1 TRIM2 TRIM3 CLK RST_N SLEEP RECAL FAIL0 FAIL1 FAIL2 FAIL3 FAIL4 FAIL5
+ D_CLK D_RSTN D_SLEEP D_RECAL D_FAIL0 D_FAIL1 D_FAIL2 D_FAIL3 D_FAIL4 D_FAIL5
+ D0 D1 D2 D3 D4 D5 D0B D1B D2B D3B D4B D5B T0 T1 T2 T3 T0B T1B T2B T3B
+ LDOEN LDOENB CAL CALB RST RSTB HOLD HOLDB ACTG HEN HENB
+ READY ERROR CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 ARRAY_OK

* rail code, true and complement
xd0 C_RAIL0 VSS VSS VDD VDD D0 sky130_fd_sc_hd__buf_1
xd1 C_RAIL1 VSS VSS VDD VDD D1 sky130_fd_sc_hd__buf_1
xd2 C_RAIL2 VSS VSS VDD VDD D2 sky130_fd_sc_hd__buf_1
xd3 C_RAIL3 VSS VSS VDD VDD D3 sky130_fd_sc_hd__buf_1
xd4 C_RAIL4 VSS VSS VDD VDD D4 sky130_fd_sc_hd__buf_1
xd5 C_RAIL5 VSS VSS VDD VDD D5 sky130_fd_sc_hd__buf_1
xd0b C_RAIL0 VSS VSS VDD VDD D0B sky130_fd_sc_hd__inv_1
xd1b C_RAIL1 VSS VSS VDD VDD D1B sky130_fd_sc_hd__inv_1
xd2b C_RAIL2 VSS VSS VDD VDD D2B sky130_fd_sc_hd__inv_1
xd3b C_RAIL3 VSS VSS VDD VDD D3B sky130_fd_sc_hd__inv_1
xd4b C_RAIL4 VSS VSS VDD VDD D4B sky130_fd_sc_hd__inv_1
xd5b C_RAIL5 VSS VSS VDD VDD D5B sky130_fd_sc_hd__inv_1

* trim pins
xt0 TRIM0 VSS VSS VDD VDD T0 sky130_fd_sc_hd__buf_1
xt1 TRIM1 VSS VSS VDD VDD T1 sky130_fd_sc_hd__buf_1
xt2 TRIM2 VSS VSS VDD VDD T2 sky130_fd_sc_hd__buf_1
xt3 TRIM3 VSS VSS VDD VDD T3 sky130_fd_sc_hd__buf_1
xt0b TRIM0 VSS VSS VDD VDD T0B sky130_fd_sc_hd__inv_1
xt1b TRIM1 VSS VSS VDD VDD T1B sky130_fd_sc_hd__inv_1
xt2b TRIM2 VSS VSS VDD VDD T2B sky130_fd_sc_hd__inv_1
xt3b TRIM3 VSS VSS VDD VDD T3B sky130_fd_sc_hd__inv_1

* enables
xldo C_LDOEN VSS VSS VDD VDD LDOEN sky130_fd_sc_hd__buf_1
xldob C_LDOEN VSS VSS VDD VDD LDOENB sky130_fd_sc_hd__inv_1
xcal C_CALEN VSS VSS VDD VDD CAL sky130_fd_sc_hd__buf_1
xcalb C_CALEN VSS VSS VDD VDD CALB sky130_fd_sc_hd__inv_1
xrst C_RST VSS VSS VDD VDD RST sky130_fd_sc_hd__buf_1
xrstb C_RST VSS VSS VDD VDD RSTB sky130_fd_sc_hd__inv_1
xhold C_HOLD VSS VSS VDD VDD HOLD sky130_fd_sc_hd__buf_1
xholdb C_HOLD VSS VSS VDD VDD HOLDB sky130_fd_sc_hd__inv_1

* switch overlap
* The hold gate opens on the undelayed edge and closes on the delayed one, and the
* active switch does the reverse, so both conduct for two delay cells at every change.
xtd1 C_TORAIL VSS VSS VDD VDD TORAIL1 sky130_fd_sc_hd__dlygate4sd3_1
xtd2 TORAIL1 VSS VSS VDD VDD TORAIL2 sky130_fd_sc_hd__dlygate4sd3_1
xactg C_TORAIL TORAIL2 VSS VSS VDD VDD ACTG sky130_fd_sc_hd__and2_1
xhen C_TORAIL TORAIL2 VSS VSS VDD VDD HEN sky130_fd_sc_hd__or2_1
xhenb C_TORAIL TORAIL2 VSS VSS VDD VDD HENB sky130_fd_sc_hd__nor2_1

* controller inputs
xclk CLK VSS VSS VDD VDD D_CLK sky130_fd_sc_hd__clkbuf_1
xrstn RST_N VSS VSS VDD VDD D_RSTN sky130_fd_sc_hd__buf_1
xslp SLEEP VSS VSS VDD VDD D_SLEEP sky130_fd_sc_hd__buf_1
xrcl RECAL VSS VSS VDD VDD D_RECAL sky130_fd_sc_hd__buf_1
xf0 FAIL0 VSS VSS VDD VDD D_FAIL0 sky130_fd_sc_hd__buf_1
xf1 FAIL1 VSS VSS VDD VDD D_FAIL1 sky130_fd_sc_hd__buf_1
xf2 FAIL2 VSS VSS VDD VDD D_FAIL2 sky130_fd_sc_hd__buf_1
xf3 FAIL3 VSS VSS VDD VDD D_FAIL3 sky130_fd_sc_hd__buf_1
xf4 FAIL4 VSS VSS VDD VDD D_FAIL4 sky130_fd_sc_hd__buf_1
xf5 FAIL5 VSS VSS VDD VDD D_FAIL5 sky130_fd_sc_hd__buf_1

* outputs
xrdy C_READY VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2
xerr C_ERROR VSS VSS VDD VDD ERROR sky130_fd_sc_hd__buf_2
xc0 C_CODE0 VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_2
xc1 C_CODE1 VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_2
xc2 C_CODE2 VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_2
xc3 C_CODE3 VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__buf_2
xc4 C_CODE4 VSS VSS VDD VDD CODE4 sky130_fd_sc_hd__buf_2
xc5 C_CODE5 VSS VSS VDD VDD CODE5 sky130_fd_sc_hd__buf_2
xaok C_ARRAYOK VSS VSS VDD VDD ARRAY_OK sky130_fd_sc_hd__buf_2
.ends interface
