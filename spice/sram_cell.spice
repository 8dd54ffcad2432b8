* sram_cell: 6T bit cell at logic rules
.subckt sram_cell BL BLB WL VDDC VSS

* access
XMAL BL WL q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.42/0.15 min width, beta ratio 1.5 against the pull-down
XMAR BLB WL qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pull-down
XMNL q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
* 0.64 keeps a read at 1.98 V from flipping the cell
XMNR qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86

* pull-up, n-well on the cell supply
XMPL q qb VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min size so the access device wins a write at fs_hot
XMPR qb q VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wiring
Cq q VSS 0.15f
Cqb qb VSS 0.15f
.ends sram_cell
