Pecsel resetread: a reset that cuts a read at its edge 3 must leave every cell as it was
* Row 9 is read with one bitline of each column near 0 V when RST_N falls, so a wordline
* pulse on any other row (row 0 after an address reset) would write row 9's data into it.

.include cells/colslice.sp
.include cells/pecsel_array.sp
.include build/ctrl/pecsel_ctrl.sp
.include cells/pecsel.sp
.include build/stim/resetread.inc
.include benches/lib/harness.sp

* the read's edge 0 is edge 5 (11 ns), so its edge 3 starts at 17 ns
VCLK clk_src 0 pulse(0 {vdd} 1n 100p 100p 0.9n 2n)
VRST rst_src 0 pwl(0 0 4n 0 4.1n {vdd} 17.2n {vdd} 17.3n 0 19.2n 0 19.3n {vdd})
VPD pd_src 0 0

XM clk rst_n pd ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 busy vdd vddl 0 pecsel

* uic: an operating point of the whole macro fails to converge at 1.62 V, -40 C and falls
* back to gmin stepping for minutes, so the run starts from the preloaded cells instead
.tran 0.05n {t_stop} uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
linearize
wrdata waves.txt all
.endc
.end
