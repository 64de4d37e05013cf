* bitline precharge and equaliser
.subckt precharge BL BLB PRE PREB VDDP VSS
* nfet followers stop one threshold below VDDP, which keeps the sense input nfet saturated
* 1 um restores a full-swing line (about 30 fF) within one 2 ns cycle at ss
XPU1 VDDP PRE BL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPU2 VDDP PRE BLB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt, because its Vsg at the precharge level is only the nfet threshold
XEQ BL PREB BLB VDDP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends precharge
