* avertbitloss: standby-retention supply with its controller
.subckt avertbitloss VDD VSS VREF VARRAY CLK RST_N SLEEP RECAL TRIM0 TRIM1 TRIM2 TRIM3
+ READY ERROR CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 ARRAY_OK

* canaries and their trim
* The retention bench relies on these three coming first, so that its trim deck
* and its transient deck draw the same mismatch for them.
xcan VRAIL VCTRL VDD VSS VBN RST RSTB HOLD HOLDB CAL CALB FAIL0 FAIL1 FAIL2 FAIL3 FAIL4 FAIL5 canary_set
xvdac VREF T0 T1 T2 T3 T0B T1B T2B T3B CAL CALB VCTRL VDD VSS vctrl_dac
xbias VREF VBN VDD VSS bias

* standby rail
xrdac VREF D0 D1 D2 D3 D4 D5 D0B D1B D2B D3B D4B D5B VSET VSS rail_dac
xldo VSET VRAIL DIV DIV VDD VSS VBN LDOEN LDOENB CAL CALB ldo
xact VDD VARRAY ACTG act_sw
xhold VRAIL VARRAY HEN HENB VDD VSS hold_sw

* interface
xif VDD VSS
+ C_RAIL0 C_RAIL1 C_RAIL2 C_RAIL3 C_RAIL4 C_RAIL5 C_LDOEN C_CALEN C_RST C_HOLD C_TORAIL
+ C_READY C_ERROR C_CODE0 C_CODE1 C_CODE2 C_CODE3 C_CODE4 C_CODE5 C_ARRAYOK
+ TRIM0 TRIM1 TRIM2 TRIM3 CLK RST_N SLEEP RECAL FAIL0 FAIL1 FAIL2 FAIL3 FAIL4 FAIL5
+ D_CLK D_RSTN D_SLEEP D_RECAL D_FAIL0 D_FAIL1 D_FAIL2 D_FAIL3 D_FAIL4 D_FAIL5
+ D0 D1 D2 D3 D4 D5 D0B D1B D2B D3B D4B D5B T0 T1 T2 T3 T0B T1B T2B T3B
+ LDOEN LDOENB CAL CALB RST RSTB HOLD HOLDB ACTG HEN HENB
+ READY ERROR CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 ARRAY_OK interface

* controller
* d_cosim takes the first node of each list as the vector's top bit.
abin [D_CLK D_RSTN D_SLEEP D_RECAL D_FAIL5 D_FAIL4 D_FAIL3 D_FAIL2 D_FAIL1 D_FAIL0]
+ [dclk drstn dsleep drecal dfail5 dfail4 dfail3 dfail2 dfail1 dfail0] to_controller
actrl [dclk drstn dsleep drecal dfail5 dfail4 dfail3 dfail2 dfail1 dfail0]
+ [dready derror dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 drail5 drail4 drail3 drail2 drail1 drail0 dldoen dcalen drst dhold dtorail darrayok] controller_cosim
aout [dready derror dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 drail5 drail4 drail3 drail2 drail1 drail0 dldoen dcalen drst dhold dtorail darrayok]
+ [C_READY C_ERROR C_CODE5 C_CODE4 C_CODE3 C_CODE2 C_CODE1 C_CODE0 C_RAIL5 C_RAIL4 C_RAIL3 C_RAIL2 C_RAIL1 C_RAIL0 C_LDOEN C_CALEN C_RST C_HOLD C_TORAIL C_ARRAYOK] from_controller
.model to_controller adc_bridge (in_low={vdd/2} in_high={vdd/2})
.model from_controller dac_bridge (out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.ends avertbitloss
