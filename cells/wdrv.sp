* cross-coupled write driver
.subckt wdrv DIN WE WEB DL DLB VDDP VSS
* data complement
XIP DINB DIN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIN DINB DIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pull-downs in series with WE, 2 um each to beat the cell pull-up through mux and access device at sf
XNDL DL DINB NDL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.3
XEDL NDL WE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58
XNDLB DLB DIN NDLB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.3
XEDLB NDLB WE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58

* cross-coupled pull-ups behind a header, fully off while WEB is high (reads and precharge)
XHD HEAD WEB VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDL DL DLB HEAD VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDLB DLB DL HEAD VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends wdrv
