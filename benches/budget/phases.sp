* Pecsel sense budget: offset terms of the sense amplifier at the phase change

* The slice, cells and stimulus are the sense bench's own, typed out from its deck by make. Rows 0
* to 14 hold the bench's data with flip = 0 and its inverse with flip = 1, which moves the leakage
* of 15 cells from one line of each column to the other.
.include build/budget/slice.sp

* Trapezoidal integration rings by about 10 mV from one time point to the next on M1's gate in
* phase two, and with the sense bench's time steps its offsets move by up to 5 mV with the method.
* Gear with a 50 ps step limit and reltol 1e-4 gives offsets within 0.6 mV of a 20 ps limit.
.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(q) v(phi1) v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2) v(bl3) v(blb3)
save v(xs.xsa.zero) v(xs.xsa.phase2)
save v(xs.xsa.hold) v(xs.xsa.drain) v(xs.xsa.gate) v(xs.xsa.in2) v(xs.dl) v(xs.dlb)
save @m.xs.xsa.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xs.xsa.xm2.msky130_fd_pr__pfet_01v8[gm]

* Each tran opens a new plot, so what a later pass needs is kept in variables or in the const plot
setplot const
let kick_lift = vector(4)
let total_lift = vector(4)

* calibration, as in the sense bench
alter @viblb0[pwl] = [ 0 0 28.0e-9 0 28.1e-9 -0.4 ]
tran 10p 29.2n 0 0.05n
linearize v(bl0) v(blb0)
let dt = 10e-12
let k = floor(27.95e-9/dt + 0.5)
let diff_a = v(bl0)[k] - v(blb0)[k]
let k = floor(29.00e-9/dt + 0.5)
let diff_b = v(bl0)[k] - v(blb0)[k]
let per_volt_blb = abs(diff_b - diff_a)/0.4
let per_volt_bl = 0.775*per_volt_blb
let step_blb0 = -0.042/per_volt_blb
let step_bl1 = -0.042/per_volt_bl
let step_blb2 = -0.021/per_volt_blb
let step_bl3 = -0.021/per_volt_bl
set step_blb0 = "$&step_blb0"
set step_bl1 = "$&step_bl1"
set step_blb2 = "$&step_blb2"
set step_bl3 = "$&step_bl3"

* signal pass: +40, -40, +20 and -20 mV in columns 0 to 3, as in the sense bench
alter @viblb0[pwl] = [ 0 0 28.0e-9 0 28.1e-9 $&step_blb0 ]
alter @vibl1[pwl] = [ 0 0 62.0e-9 0 62.1e-9 $&step_bl1 ]
alter @viblb2[pwl] = [ 0 0 96.0e-9 0 96.1e-9 $&step_blb2 ]
alter @vibl3[pwl] = [ 0 0 130.0e-9 0 130.1e-9 $&step_bl3 ]
tran 10p 138n 0 0.05n
linearize
let dt = 10e-12
let k = floor(1e-9/dt + 0.5)
let tenth = 0.1*v(vdd)[k]
let dv = vector(4)
let move_gate = vector(4)
let move_drain = vector(4)
let move_in2 = vector(4)
let gate_s3 = vector(4)
let dlb_s3 = vector(4)
let gate_lat = vector(4)
foreach c 0 1 2 3
  let start = 4e-9 + $c*34e-9
  let k = floor((start + 23.95e-9)/dt + 0.5)
  let diff_a = v(bl{$c})[k] - v(blb{$c})[k]
  let k = floor((start + 25.0e-9)/dt + 0.5)
  let diff_b = v(bl{$c})[k] - v(blb{$c})[k]
  let dv[$c] = diff_b - diff_a
  let ka = floor((start + 26.25e-9)/dt + 0.5)
  let kb = floor((start + 28.4e-9)/dt + 0.5)
  let from = start + 26.25e-9
  let to = start + 28.4e-9
  unlet t_s3
  meas tran t_s3 when v(xs.xsa.phase2)=$&tenth rise=1 from=$&from to=$&to
  let ks = floor(t_s3/dt) - 4
  let move_gate[$c] = v(xs.xsa.gate)[kb] - v(xs.xsa.gate)[ka]
  let move_drain[$c] = v(xs.xsa.drain)[kb] - v(xs.xsa.drain)[ka]
  let move_in2[$c] = v(xs.xsa.in2)[kb] - v(xs.xsa.in2)[ka]
  let gate_s3[$c] = v(xs.xsa.gate)[ks]
  let dlb_s3[$c] = v(xs.dlb)[ks]
  let gate_lat[$c] = v(xs.xsa.gate)[kb]
end

* small-signal gains from the +40 and -40 mV reads, in which the offsets cancel
let span = dv[0] - dv[1]
let rho = (move_gate[1] - move_gate[0])/span
let stage_gain = (move_drain[0] - move_drain[1])/(move_gate[1] - move_gate[0])
let alpha = (move_in2[0] - move_in2[1])/(move_drain[0] - move_drain[1])
let in2_gain = (move_in2[0] - move_in2[1])/span
* share of the gate's own charge in DLB once S3 has closed
let dlb_apart = dlb_s3[0] - dlb_s3[1]
let share = ((gate_lat[0] - gate_lat[1]) - dlb_apart)/((gate_s3[0] - gate_s3[1]) - dlb_apart)
echo gate_ratio = $&rho
echo stage_gain = $&stage_gain
echo coupling = $&alpha
echo in2_gain = $&in2_gain
echo sharing_ratio = $&share
set rho = "$&rho"
set stage_gain = "$&stage_gain"
set alpha = "$&alpha"
set in2_gain = "$&in2_gain"
set share = "$&share"

* offset: the differential at which I1's input would not move, from each pair of reads
let offset40_mv = 1e3*((dv[0] + dv[1])/2 - (move_in2[0] + move_in2[1])*span/(2*(move_in2[0] - move_in2[1])))
let offset20_mv = 1e3*((dv[2] + dv[3])/2 - (move_in2[2] + move_in2[3])*(dv[2] - dv[3])/(2*(move_in2[2] - move_in2[3])))
echo offset40_mv = $&offset40_mv
echo offset20_mv = $&offset20_mv

* same-data pass: each small signal now reads the data of the full-swing read before it
alter @viblb0[pwl] = [ 0 0 28.0e-9 0 28.1e-9 0 ]
alter @vibl1[pwl] = [ 0 0 62.0e-9 0 62.1e-9 0 ]
alter @viblb2[pwl] = [ 0 0 96.0e-9 0 96.1e-9 0 ]
alter @vibl3[pwl] = [ 0 0 130.0e-9 0 130.1e-9 0 ]
alter @vibl0[pwl] = [ 0 0 28.0e-9 0 28.1e-9 $step_bl1 ]
alter @viblb1[pwl] = [ 0 0 62.0e-9 0 62.1e-9 $step_blb0 ]
alter @vibl2[pwl] = [ 0 0 96.0e-9 0 96.1e-9 $step_bl3 ]
alter @viblb3[pwl] = [ 0 0 130.0e-9 0 130.1e-9 $step_blb2 ]
tran 10p 138n 0 0.05n
linearize
let dt = 10e-12
let k = floor(1e-9/dt + 0.5)
let half = 0.5*v(vdd)[k]
let wrong_same40 = 0
let wrong_same20 = 0
foreach c 0 1 2 3
  let start = 4e-9 + $c*34e-9
  let bit = $c - 2*floor($c/2)
  let k = floor((start + 23.95e-9)/dt + 0.5)
  let diff_a = v(bl{$c})[k] - v(blb{$c})[k]
  let k = floor((start + 25.0e-9)/dt + 0.5)
  let diff_b = v(bl{$c})[k] - v(blb{$c})[k]
  let dv_mv = 1e3*(diff_b - diff_a)
  let ka = floor((start + 26.25e-9)/dt + 0.5)
  let kb = floor((start + 28.4e-9)/dt + 0.5)
  let margin = 1e3*(2*bit - 1)*(v(xs.xsa.in2)[kb] - v(xs.xsa.in2)[ka])
  let k = floor((start + 31.5e-9)/dt + 0.5)
  let q_high = v(q)[k] gt half
  let wrong = q_high ne (bit gt 0.5)
  echo same_dv_mv = $&dv_mv
  echo same_margin_mv = $&margin
  if $c lt 2
    let wrong_same40 = wrong_same40 + wrong
  else
    let wrong_same20 = wrong_same20 + wrong
  end
end
echo wrong_same40 = $&wrong_same40
echo wrong_same20 = $&wrong_same20
alter @vibl0[pwl] = [ 0 0 28.0e-9 0 28.1e-9 0 ]
alter @viblb1[pwl] = [ 0 0 62.0e-9 0 62.1e-9 0 ]
alter @vibl2[pwl] = [ 0 0 96.0e-9 0 96.1e-9 0 ]
alter @viblb3[pwl] = [ 0 0 130.0e-9 0 130.1e-9 0 ]

* zero pass: no step, the lines start from the levels that the access before left
tran 10p 138n 0 0.05n
linearize
let dt = 10e-12
let k = floor(1e-9/dt + 0.5)
let tenth = 0.1*v(vdd)[k]
let half = 0.5*v(vdd)[k]
let rho = $rho
let stage_gain = $stage_gain
let alpha = $alpha
let in2_gain = $in2_gain
let share = $share

* Each term is referred to the bitline differential (BL - BLB) at which it alone would leave I1's
* input still. Moves are taken from PHI1's fall, when every switch is still closed, to LAT opening
* as in the sense bench. The terms add up to the whole move by construction: the drain and I1
* terms are what is left over.
foreach c 0 1 2 3
  let start = 4e-9 + $c*34e-9
  let kb = floor((start + 28.4e-9)/dt + 0.5)
  let from = start + 26.25e-9
  let to = start + 28.4e-9
  unlet t_open
  unlet t_s1
  unlet t_s3
  meas tran t_open when v(phi1)=$&half fall=1 from=$&from to=$&to
  meas tran t_s1 when v(xs.xsa.zero)=$&tenth fall=1 from=$&from to=$&to
  meas tran t_s3 when v(xs.xsa.phase2)=$&tenth rise=1 from=$&from to=$&to
  let ka = floor(t_open/dt)
  let k1 = floor((t_s1 + 100e-12)/dt)
  let ks = floor(t_s3/dt) - 4

  * S1 onto C1, seen through M2 as a move of M1's gate; later moves of the hold node follow the
  * drain through M2's gate-drain capacitance and count with the drain
  let gm1 = @m.xs.xsa.xm1.msky130_fd_pr__nfet_01v8[gm][ka]
  let gm2 = @m.xs.xsa.xm2.msky130_fd_pr__pfet_01v8[gm][ka]
  let hold_step = v(xs.xsa.hold)[k1] - v(xs.xsa.hold)[ka]
  let hold_drift = 1e-6*(v(xs.xsa.hold)[ka] - v(xs.xsa.hold)[ka - 50])/(50*dt)

  * M1's gate: DL's level at the end of phase one against what S3 leaves on it
  let gate_ref = v(xs.xsa.gate)[ka]
  let line = v(xs.dlb)[ks] - gate_ref
  let kick = v(xs.xsa.gate)[ks] - gate_ref
  let gate_move = v(xs.xsa.gate)[kb] - gate_ref
  let s3_step = gate_move - (1 - share)*line - share*kick

  * drain and I1
  let drain_move = v(xs.xsa.drain)[kb] - v(xs.xsa.drain)[ka]
  let in2_move = v(xs.xsa.in2)[kb] - v(xs.xsa.in2)[ka]
  let drain_left = drain_move + stage_gain*(gate_move + gm2/gm1*hold_step)
  let i1_step = in2_move - alpha*drain_move

  let hold_mv = 1e3*gm2/gm1*hold_step/rho
  let line_mv = 1e3*(1 - share)*line/rho
  let kick_mv = 1e3*share*kick/rho
  let s3_mv = 1e3*s3_step/rho
  let settle_mv = -1e3*drain_left/(stage_gain*rho)
  let i1_mv = -1e3*i1_step/in2_gain
  let total_mv = -1e3*in2_move/in2_gain
  let kick_lift[$c] = kick_mv
  let total_lift[$c] = total_mv
  let gate_kick_mv = 1e3*kick
  let hold_step_mv = 1e3*hold_step
  if $c eq 0
    let gm1_us = 1e6*gm1
    let gm2_us = 1e6*gm2
    let drain_ph1 = v(xs.xsa.drain)[ka]
    let trip_ph1 = v(xs.xsa.in2)[ka]
    let unzeroed_mv = 1e3*(trip_ph1 - drain_ph1)/(stage_gain*rho)
    echo gm1_us = $&gm1_us
    echo gm2_us = $&gm2_us
    echo dl_ph1_v = $&gate_ref
    echo drain_ph1_v = $&drain_ph1
    echo trip_ph1_v = $&trip_ph1
    echo unzeroed_mv = $&unzeroed_mv
  end
  echo hold_step_mv = $&hold_step_mv
  echo hold_drift_mv_ns = $&hold_drift
  echo gate_kick_mv = $&gate_kick_mv
  echo s1_hold_mv = $&hold_mv
  echo drain_settle_mv = $&settle_mv
  echo shared_kick_mv = $&kick_mv
  echo s3_step_mv = $&s3_mv
  echo line_mv = $&line_mv
  echo i1_residual_mv = $&i1_mv
  echo zero_offset_mv = $&total_mv
end

* the same without the gate lift, its follower held off by a threshold 2 V higher
alter @m.xs.xsa.xlf.msky130_fd_pr__nfet_01v8[delvto] = 2
tran 10p 138n 0 0.05n
linearize
let dt = 10e-12
let k = floor(1e-9/dt + 0.5)
let tenth = 0.1*v(vdd)[k]
let half = 0.5*v(vdd)[k]
let rho = $rho
let in2_gain = $in2_gain
let share = $share
foreach c 0 1 2 3
  let start = 4e-9 + $c*34e-9
  let kb = floor((start + 28.4e-9)/dt + 0.5)
  let from = start + 26.25e-9
  let to = start + 28.4e-9
  unlet t_open
  unlet t_s3
  meas tran t_open when v(phi1)=$&half fall=1 from=$&from to=$&to
  meas tran t_s3 when v(xs.xsa.phase2)=$&tenth rise=1 from=$&from to=$&to
  let ka = floor(t_open/dt)
  let ks = floor(t_s3/dt) - 4
  let kick_mv = 1e3*share*(v(xs.xsa.gate)[ks] - v(xs.xsa.gate)[ka])/rho
  let total_mv = -1e3*(v(xs.xsa.in2)[kb] - v(xs.xsa.in2)[ka])/in2_gain
  let lift_kick_mv = kick_lift[$c] - kick_mv
  let lift_offset_mv = total_lift[$c] - total_mv
  echo lift_kick_mv = $&lift_kick_mv
  echo lift_offset_mv = $&lift_offset_mv
end
rusage time
.endc
.end
