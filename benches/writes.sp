Pecsel writes: two back-to-back writes in different rows and columns, then a read of each
* RA moves from row 5 to row 10 at the edge that starts the second write, while WLEN rises and
* the write driver pulls column 1. A pulse on row 5 would then write the new data into word 21,
* whose cells hold the inverse. Every cell is compared with its preload at the end.

.include cells/colslice.sp
.include cells/pecsel_array.sp
.include build/ctrl/pecsel_ctrl.sp
.include cells/pecsel.sp
.include build/stim/writes.inc
.include benches/lib/harness.sp

* writes at edges 5 and 10, reads at 15 and 21
VCLK clk_src 0 pulse(0 {vdd} 1n 100p 100p 0.9n 2n)
VRST rst_src 0 pwl(0 0 4n 0 4.1n {vdd})
VPD pd_src 0 0

XM clk rst_n pd ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 busy vdd vddl 0 pecsel

.save v(q0) v(q1) v(q2) v(q3) v(xm.xarr.wl0) v(xm.xarr.wl1) v(xm.xarr.wl2) v(xm.xarr.wl3)
+ v(xm.xarr.wl4) v(xm.xarr.wl5) v(xm.xarr.wl6) v(xm.xarr.wl7) v(xm.xarr.wl8) v(xm.xarr.wl9)
+ v(xm.xarr.wl10) v(xm.xarr.wl11) v(xm.xarr.wl12) v(xm.xarr.wl13) v(xm.xarr.wl14) v(xm.xarr.wl15)
* uic: an operating point of the whole macro fails to converge at 1.62 V, -40 C and falls
* back to gmin stepping for minutes, so the run starts from the preloaded cells instead
.tran 0.05n {t_stop} uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata waves.txt v(q0) v(q1) v(q2) v(q3) v(xm.xarr.wl0) v(xm.xarr.wl1) v(xm.xarr.wl2) v(xm.xarr.wl3)
+ v(xm.xarr.wl4) v(xm.xarr.wl5) v(xm.xarr.wl6) v(xm.xarr.wl7) v(xm.xarr.wl8) v(xm.xarr.wl9)
+ v(xm.xarr.wl10) v(xm.xarr.wl11) v(xm.xarr.wl12) v(xm.xarr.wl13) v(xm.xarr.wl14) v(xm.xarr.wl15)
linearize
wrdata cells.txt all
.endc
.end
