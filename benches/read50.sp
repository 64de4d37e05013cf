Pecsel read50: supply current for reads alternating between opposite words at 50 MHz
* One read every 20 ns on the 500 MHz clock. VDD only; the sequencer's VDDL is apart.

.include cells/colslice.sp
.include cells/pecsel_array.sp
.include build/ctrl/pecsel_ctrl.sp
.include cells/pecsel.sp
.include build/stim/read50.inc
.include benches/lib/harness.sp

VCLK clk_src 0 pulse(0 {vdd} 1n 100p 100p 0.9n 2n)
VRST rst_src 0 pwl(0 0 4n 0 4.1n {vdd})
VPD pd_src 0 0

XM clk rst_n pd ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 busy vdd vddl 0 pecsel

.save i(vdd) v(q0)
* uic: an operating point of the whole macro fails to converge at 1.62 V, -40 C and falls
* back to gmin stepping for minutes, so the run starts from the preloaded cells instead
.tran 0.1n {t_stop} uic
.control
run
* four reads, from the edge of the second read (edge 15) to that of the sixth (edge 55)
meas tran ivdd avg i(vdd) from=31n to=111n
let i_vdd_ua = -1e6 * ivdd
echo "i_vdd_ua = $&i_vdd_ua"
.endc
.end
