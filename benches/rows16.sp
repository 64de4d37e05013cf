Pecsel rows16: checkerboard and inverse over 16 words, one per row
* Each word sits in row r and column r mod 4, so every row and every mux input is used.
* The sequencer runs as RTL in Icarus through d_cosim, behind kit buffers, as in array64. The
* write races of its kit-cell netlist are simulated in a short write bench of their own.

.include cells/colslice.sp
.include cells/pecsel_array.sp
.include cells/pecsel_ctrl_cosim.sp
.include build/cells/pecsel_cosim.sp
.include build/stim/rows16.inc
.include benches/lib/harness.sp

* clock, reset and power-down from the system side
VCLK clk_src 0 pulse(0 {vdd} 1n 100p 100p 0.9n 2n)
VRST rst_src 0 pwl(0 0 4n 0 4.1n {vdd})
VPD pd_src 0 0

XM clk rst_n pd ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 busy vdd vddl 0 pecsel_cosim

* uic: an operating point of the whole macro fails to converge at 1.62 V, -40 C and falls
* back to gmin stepping for minutes, so the run starts from the preloaded cells instead
.tran 0.1n {t_stop} uic
.control
* ngspice lowers trtol to 1 once the circuit holds an XSPICE device; 7 as in the other benches
set xtrtol=7
save v(clk) v(q0) v(q1) v(q2) v(q3) v(xm.lat) v(xm.xarr.wl0) v(xm.xarr.wl1) v(xm.xarr.wl2) v(xm.xarr.wl3)
+ v(xm.xarr.wl4) v(xm.xarr.wl5) v(xm.xarr.wl6) v(xm.xarr.wl7) v(xm.xarr.wl8) v(xm.xarr.wl9) v(xm.xarr.wl10)
+ v(xm.xarr.wl11) v(xm.xarr.wl12) v(xm.xarr.wl13) v(xm.xarr.wl14) v(xm.xarr.wl15)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waves.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(xm.lat) v(xm.xarr.wl0) v(xm.xarr.wl1) v(xm.xarr.wl2)
+ v(xm.xarr.wl3) v(xm.xarr.wl4) v(xm.xarr.wl5) v(xm.xarr.wl6) v(xm.xarr.wl7) v(xm.xarr.wl8) v(xm.xarr.wl9)
+ v(xm.xarr.wl10) v(xm.xarr.wl11) v(xm.xarr.wl12) v(xm.xarr.wl13) v(xm.xarr.wl14) v(xm.xarr.wl15)
.endc
.end
