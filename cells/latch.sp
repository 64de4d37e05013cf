* static output latch on the always-on supply
.subckt latch SAO LAT Q VDD VSS
* LAT complement, made here on VDD so the latch holds through sleep
XLP LATB LAT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLN LATB LAT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* clocked inverter from SAO; the LAT devices in series mean a floating SAO in sleep draws nothing
XCP1 CP SAO VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.13 pd=2.26 ps=1.15
XCP2 X LATB CP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.13 as=0.244 pd=1.15 ps=2.26
XCN2 X LAT CN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.065 pd=1.42 ps=0.73
XCN1 CN SAO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.065 as=0.122 pd=0.73 ps=1.42

* output inverter into the user's load
XOP Q X VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XON Q X VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88

* keeper, clocked off while LAT is high; minimum width and long, so it never fights the input
XKP1 KP Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.065 pd=1.42 ps=0.73
XKP2 X LAT KP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.065 as=0.122 pd=0.73 ps=1.42
XKN2 X LATB KN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.065 as=0.122 pd=0.73 ps=1.42
XKN1 KN Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.065 pd=1.42 ps=0.73
.ends latch
