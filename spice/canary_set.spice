* canary_set: three canary_one, three canary_zero and their comparators
.subckt canary_set VRAIL VCTRL VDD VSS VBN RST RSTB HOLD HOLDB CALEN CALENB FAIL0 FAIL1 FAIL2 FAIL3 FAIL4 FAIL5

* load bias
XBIAS VBN VLOAD VDD VSS canary_bias

* canaries
XC0 VRAIL VCTRL RST RSTB HOLD VLOAD Q0 QB0 VSS canary_one
XC1 VRAIL VCTRL RST RSTB HOLD VLOAD Q1 QB1 VSS canary_one
XC2 VRAIL VCTRL RST RSTB HOLD VLOAD Q2 QB2 VSS canary_one
XC3 VRAIL VCTRL RST RSTB HOLD VLOAD Q3 QB3 VSS canary_zero
XC4 VRAIL VCTRL RST RSTB HOLD VLOAD Q4 QB4 VSS canary_zero
XC5 VRAIL VCTRL RST RSTB HOLD VLOAD Q5 QB5 VSS canary_zero

* sample window of the comparators' fall stage
XTIM HOLDB VBN CALEN S VDD VSS sample_timer

* comparators, high node first
XK0 Q0 QB0 VBN CALEN CALENB S FAIL0 VDD VSS comparator
XK1 Q1 QB1 VBN CALEN CALENB S FAIL1 VDD VSS comparator
XK2 Q2 QB2 VBN CALEN CALENB S FAIL2 VDD VSS comparator
XK3 QB3 Q3 VBN CALEN CALENB S FAIL3 VDD VSS comparator
XK4 QB4 Q4 VBN CALEN CALENB S FAIL4 VDD VSS comparator
XK5 QB5 Q5 VBN CALEN CALENB S FAIL5 VDD VSS comparator

.ends canary_set
