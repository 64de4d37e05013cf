* 6T bitcell on logic rules
.subckt bitcell BL BLB WL VDD VSS
* L = 0.25 on every device cuts ff, 85 C leakage from 3.7 nA to 0.07 nA a cell (BL at 0 V in sleep)
* pull-down over access = 2 in width, so a read at 1.98 V does not flip the cell
XPD1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPD2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
* minimum pfet, weak against the access device for writes at sf
XPU1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPU2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
* access
XAC1 BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAC2 BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends bitcell
