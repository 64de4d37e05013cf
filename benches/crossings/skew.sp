* Pecsel crossings: saturation current of one nfet and one pfet, to tell the kit's skewed corners apart

VN dn 0 {vdd}
VP sp 0 {vdd}
XN dn dn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP 0 0 sp sp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
op
let nfet_ua = -1e6*i(vn)
let pfet_ua = -1e6*i(vp)
echo nfet_ua = $&nfet_ua
echo pfet_ua = $&pfet_ua
.endc
.end
