* act_sw: array supply switch to VDD, gate low = on
.subckt act_sw VDD VARRAY GATE VSS

XMP VARRAY SG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=8 ad=1.45 as=1.45 pd=10.6 ps=10.6
* 8 x 5 um: about 60 Ohm on, 20 mV drop at 0.3 mA of row-write current

* gate driver, slow on and fast off
* Switched hard, the PMOS lifts VARRAY from the held rail to VDD in under a nanosecond, and
* that flipped mismatched cells at wake. Its gate now falls through a long NMOS into a MIM
* cap, so VARRAY climbs in about 35 ns at tt and 32 ns at ff_hot, after 110 and 50 ns in
* which the array floats. Turn-off stays within two gate delays.
XN1 DRV GATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 DRV GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNS SG DRV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=20
* 0.42/20: a few uA into the gate, which sets the climb
XPS SG DRV VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XCS SG VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* 14 x 14 um, about 0.4 pF beside the PMOS's own gate

Cw VARRAY VDD 5f
.ends act_sw
