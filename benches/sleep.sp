Pecsel sleep: retention current in the long-sleep state with CLK stopped
* Reset with PD high puts the sequencer straight into sleep. VDDP and the bitlines start at 0 V,
* as after a long sleep, so the header's leakage into VDDP is counted as it is in use.

.include cells/colslice.sp
.include cells/pecsel_array.sp
.include build/ctrl/pecsel_ctrl.sp
.include cells/pecsel.sp
.include build/stim/sleep.inc
.include benches/lib/harness.sp

VCLK clk_src 0 0
VRST rst_src 0 pwl(0 0 4n 0 4.1n {vdd})
VPD pd_src 0 {vdd}

XM clk rst_n pd ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 busy vdd vddl 0 pecsel


.save i(vdd) i(vddl)
* uic: an operating point of the whole macro fails to converge at 1.62 V, -40 C and falls
* back to gmin stepping for minutes, so the run starts from the preloaded cells instead
.tran 1n 300n uic
.control
run
meas tran ivdd avg i(vdd) from=200n to=300n
meas tran ivddl avg i(vddl) from=200n to=300n
let i_sleep_ua = -1e6 * (ivdd + ivddl)
echo "i_sleep_ua = $&i_sleep_ua"
.endc
.end
