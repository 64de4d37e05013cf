* periphery power header
.subckt header VDD VDDP SLEEP
* hvt for off-current (about 2.6 nA/um at ff, 85 C, so 0.1 uA here)
* 40 um holds VDDP within about 120 mV of VDD at the precharge peak, when the wordlines are off
XHD1 VDDP SLEEP VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=1.45 as=2.9 pd=10.29 ps=20.58
XHD2 VDDP SLEEP VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=1.45 as=2.9 pd=10.29 ps=20.58
XHD3 VDDP SLEEP VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=1.45 as=2.9 pd=10.29 ps=20.58
XHD4 VDDP SLEEP VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=1.45 as=2.9 pd=10.29 ps=20.58
.ends header
