Pecsel access: alternating reads of two opposite words, clock edge to Q
* Word 0 holds 0 and word 63 holds 15 from time zero, so every bit moves on every read.

.include cells/colslice.sp
.include cells/pecsel_array.sp
.include build/ctrl/pecsel_ctrl.sp
.include cells/pecsel.sp
.include build/stim/access.inc
.include benches/lib/harness.sp

VCLK clk_src 0 pulse(0 {vdd} 1n 100p 100p 0.9n 2n)
VRST rst_src 0 pwl(0 0 4n 0 4.1n {vdd})
VPD pd_src 0 0

XM clk rst_n pd ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 busy vdd vddl 0 pecsel

.save v(clk) v(q0) v(q1) v(q2) v(q3)
* uic: an operating point of the whole macro fails to converge at 1.62 V, -40 C and falls
* back to gmin stepping for minutes, so the run starts from the preloaded cells instead
.tran 0.05n {t_stop} uic
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waves.txt v(clk) v(q0) v(q1) v(q2) v(q3)
.endc
.end
