Sense amplifier offset budget
=============================

.. note::

   The figures on this page were measured on the sense amplifier of commit d593f71, which lifted
   M1's gate with a follower between S2 and S3, used CMOS switches for S2 and S3, M1 at 2/0.2 and
   no hold reset. The amplifier now has pMOS-only S2 and S3 with a dummy on S3, M1 at 2/0.15 and a
   hold reset when PRE turns on, and the sense bench has six blocks. The term and noise decks
   (``make budget``) follow the older bench and were not run again on the current circuit, so the
   terms below describe the earlier design. The residual offset of the current circuit over 40
   samples at each corner is in the last section, from the sign-off run named there.

The sense amplifier reads BL in phase one and BLB in phase two through the same input device M1
against the same load M2, so the threshold mismatch of the pair cancels. In phase one S2 puts DL on
M1's gate and S1 closes M2's diode, so C1 holds the gate voltage at which M2 carries M1's current.
I1 is shorted at the same time, and Cc holds the difference between M1's drain and I1's trip point.
When PHI1 falls, S1 and I1's short open first, then S2. The gate lift raises M1's floating gate for
three inverter delays, then S3 joins the gate to DLB. LAT opens 2.1 ns after PHI1 falls.

What reaches I1 besides the signal is the charge that the switches leave behind, what the lines do
between the two samples, the noise that the switches freeze and what I1's own auto-zero leaves.
The specification asks for a budget of these against the differential (Pecsel specification,
technique), and the plan gave a first one (Pecsel architecture, Budgets). This page measures it on
the schematic against the 40 mV of the binding row.

Offsets and gains
-----------------

Every term is quoted as an offset: the differential BL - BLB at which that term alone would leave
I1's input, when LAT opens, where it was at the end of phase one. A positive offset leans the
amplifier towards 0. A +40 mV read (a 1) then keeps 40 mV less the offset, and a -40 mV read 40 mV
plus the offset.

A node is referred to the input by gains taken from the +40 and -40 mV reads of the same run, in
which the offsets cancel (run P0):

.. list-table::
   :header-rows: 1

   * - Gain
     - Definition
     - tt
     - ss
     - ff
     - sf
     - fs
   * - gate ratio
     - M1's gate move per volt of line differential
     - 0.793
     - 0.754
     - 0.804
     - 0.782
     - 0.813
   * - stage gain
     - M1's drain move per volt of gate move
     - 4.07
     - 3.33
     - 3.42
     - 4.75
     - 3.47
   * - coupling
     - I1's input move per volt of drain move
     - 0.636
     - 0.694
     - 0.592
     - 0.674
     - 0.643
   * - I1 gain
     - I1's input move per volt of line differential
     - 2.05
     - 1.74
     - 1.63
     - 2.51
     - 1.81
   * - sharing ratio
     - share of the gate's own charge in DLB once S3 has closed
     - 0.197
     - 0.243
     - 0.180
     - 0.225
     - 0.178
   * - gm2/gm1
     - at the end of phase one
     - 0.805
     - 0.878
     - 0.790
     - 0.834
     - 0.784

Measurement
-----------

The term testbench ``benches/budget/phases.sp`` runs the sense testbench's own slice, 64 cells and
stimulus, which ``make budget`` takes from its deck. It repeats that testbench's +40, -40, +20 and
-20 mV reads for the gains, then runs the same four accesses with no injected step. In this
zero-differential pass every move between PHI1's fall and LAT opening is error, and it is split as
follows:

.. list-table::
   :header-rows: 1

   * - Term
     - What is taken
     - Referred by
   * - S1 onto C1
     - the hold node's step from PHI1's fall to 100 ps after S1 has opened
     - gm2/gm1, over the gate ratio
   * - S2 and S3 at M1's gate
     - the floating gate's rise from PHI1's fall to S3 closing (S2's charge and the lift) times
       the sharing ratio, and the gate's move after S3 has closed
     - over the gate ratio
   * - kicks left on M1's drain
     - the drain's move at LAT less what the gate and hold moves explain through the stage gain
     - over stage gain and gate ratio
   * - lines at the two samples
     - DLB just before S3 closes less DL at PHI1's fall, times one less the sharing ratio
     - over the gate ratio
   * - I1's auto-zero residual
     - I1's input move at LAT less the coupling times the drain move
     - over I1 gain

The terms add up to the whole zero-differential offset by construction, because the drain and I1
terms are what is left over. Two more runs split off two terms. In run P1 rows 0 to 14 hold the
inverse data, which moves the leakage of 15 of the 16 cells of every column from one line to the
other, and half the change of the line term is the leakage term. In a last pass of each run the
lift's follower is held off by a threshold 2 V higher (``delvto``, in the analysis only), and the
change of the whole offset is what the lift adds.

The decks integrate with gear, reltol 1e-4 and a 50 ps step limit. With the trapezoidal method
M1's gate rings by about 10 mV from one time point to the next in phase two. A copy of P0 at sf
with a 20 ps limit moved the whole offsets by at most 0.6 mV and every row of the table by at most
0.3 mV, which is the resolution of the table. Within the S2 and S3 row, the two switches' parts
moved by 1.5 mV each, in opposite directions.

Noise is an estimate from ``.noise`` (``benches/budget/noise.sp``, run N), because ngspice has no
periodic noise analysis and its devices make no noise in a transient. The deck holds the slice in
the static state of phase one. A ``.noise`` operating point cannot start from a transient, and the
precharge's DC level lies up to 0.24 V above the level that back-to-back accesses leave, so the
lines are held at P0's phase-one level through bias resistors. The noise on the hold node and on
I1's input is integrated from 10 MHz to 100 GHz, because the auto-zero cancels what changes little
in the 2 ns between the samples. The lines' own kT/C, frozen when PRE releases them, is the
differential noise of the two lines over 1 Mohm bias resistors, integrated from 1 kHz. The noise
of M1 and M2 during phase two is not included.

Runs
----

C is the corner of the table's column. ``make budget`` makes P0, P1, N and S at the five corners of
the specification, in ``benches/budget/budget.toml`` (Sparse 1.3, no bypass).

.. list-table::
   :header-rows: 1

   * - Run
     - Command
   * - P0
     - ``signoff sim benches/budget/budget.toml phases --corner C --at flip=0``
   * - P1
     - ``signoff sim benches/budget/budget.toml phases --corner C --at flip=1``
   * - N
     - ``signoff sim benches/budget/budget.toml noise --corner C --at vline=V``, V being P0's
       ``dl_ph1_v`` (1.060, 0.807, 1.313, 0.912 and 1.202 V)
   * - S
     - ``signoff sim benches/budget/budget.toml sense --corner C``, the sense testbench with nominal
       devices
   * - M
     - ``signoff sim signoff/pecsel.toml sense --corner tt,ss,ff,sf,fs --samples 40 -j 5 --out
       build/s40`` on the sense testbench of commit d593f71, summarised by ``tclsh
       benches/budget/offset.tcl build/s40/spec/sense``

Run M gave signoff no figures, because every one of its runs logged an ngspice warning from the
testbench's full-swing check, which also never counted a wrong full-swing read. The figures below
are read from its run logs. The check is mended in the sense testbench since.

Budget
------

Offsets in mV at the input, positive towards 0. The systematic terms are for nominal devices and
the read that follows a full-swing read of 0, which is what the sense testbench's +40 mV read
follows.

.. list-table::
   :header-rows: 1
   :widths: 36 8 8 8 8 8 12 6

   * - Term
     - tt
     - ss
     - ff
     - sf
     - fs
     - Worst
     - Run
   * - switch injection, S1 onto C1
     - 0.2
     - -1.9
     - 1.6
     - -5.7
     - 3.3
     - -5.7 at sf
     - P0
   * - switch injection, S2 and S3 at M1's gate
     - -4.0
     - 5.4
     - -16.2
     - 7.5
     - -14.6
     - -16.2 at ff
     - P0
   * - switch kicks left on M1's drain at LAT
     - 2.2
     - -6.1
     - 16.6
     - -21.8
     - 31.2
     - 31.2 at fs
     - P0
   * - charge sharing, what the gate lift adds (within the two rows above)
     - 0.0
     - -2.7
     - 0.0
     - 0.4
     - 0.0
     - -2.7 at ss
     - P0
   * - unequal bitline leakage, 15 cells opposing
     - 0.00
     - 0.01
     - 0.03
     - 0.00
     - 0.01
     - 0.03 at ff
     - P0, P1
   * - lines' imbalance at the end of phase one
     - 3.3
     - 6.3
     - 3.1
     - 4.3
     - 2.4
     - 6.3 at ss
     - P0, P1
   * - I1's auto-zero residual
     - -2.6
     - 3.8
     - -9.7
     - 6.2
     - -12.2
     - -12.2 at fs
     - P0
   * - **systematic offset, after a full-swing read of 0**
     - -1.0
     - 7.4
     - -4.5
     - -9.6
     - 10.1
     - 10.1 at fs
     - P0
   * - **systematic offset, after a full-swing read of 1**
     - -0.1
     - **48.3**
     - -3.2
     - -8.4
     - 11.1
     - 48.3 at ss
     - P0
   * - kT/C and other noise held at the samples, rms (estimate)
     - 0.83
     - 0.76
     - 1.01
     - 0.74
     - 0.94
     - 1.01 at ff
     - N, P0
   * - mismatch, mean of 40 samples
     - 1.0
     - 20.7
     - -3.2
     - -8.7
     - 10.7
     - 20.7 at ss
     - M
   * - mismatch, spread of 40 samples (one sigma)
     - 5.0
     - 16.5
     - 5.1
     - 9.5
     - 4.8
     - 16.5 at ss
     - M
   * - **left of 40 mV at 4.5 sigma**
     - 16.3
     - **-55.1**
     - 13.3
     - **-11.7**
     - 7.2
     - -55.1 at ss
     - M, N

The last row is 40 mV less the mean's magnitude less 4.5 times the spread, with the noise added to
the spread in quadrature. The spread of run M holds every term whose size varies from sample to
sample, and its mean is the systematic offset of the sense testbench's pair of reads, one after a
read of 0 and one after a read of 1. The leakage figure and the gate lift's are below the
resolution of the runs except the lift's at ss. Every other figure is a simulation of the
schematic with estimated wire loads, and the noise row is an estimate.

The noise row is the quadrature sum of three parts:

.. list-table::
   :header-rows: 1

   * - Noise, rms at the input (uV)
     - tt
     - ss
     - ff
     - sf
     - fs
   * - held on C1, times gm2/gm1 over the gate ratio
     - 322
     - 376
     - 352
     - 317
     - 325
   * - held on I1's input, over I1 gain
     - 358
     - 337
     - 521
     - 256
     - 474
   * - the lines' kT/C at PRE's release
     - 677
     - 570
     - 788
     - 614
     - 739

Without the auto-zero, I1's trip point would sit 51, 98, 13, 78 and 14 mV from the phase-one drain
level at the input (tt, ss, ff, sf, fs, run P0), which is why I1 is auto-zeroed.

What the budget shows
---------------------

The switch terms are large and cancel. Between PHI1's fall and S3 closing, M1's floating gate
rises by 60 mV at tt and 129 mV at ff, mostly from S2's opening, and S3's closing takes most of it
back, so the two leave -16 mV at ff. The kicks that
the phase change leaves on M1's drain have not died out when LAT opens 2.1 ns later, and they
reach 31 mV at fs, against -12 mV of I1's residual. What is left is 1 to 10 mV after a read of 0,
against 26 mV in the plan's linear sum, and mismatch then adds 5 to 10 mV of spread at every
corner but ss. The budget
closes at tt, ff and fs with 7 to 16 mV to spare at 4.5 sigma. At sf it holds only to 3.3 sigma.
The leakage term is below 0.05 mV at every corner, where the plan allowed 2 mV. The cells' devices
are 0.25 um long for their sleep leakage (Design notes, Bitcell leakage), and they leak little onto
the lines as well. The gate lift costs 2.7 mV at ss and nothing measurable elsewhere.

Order of reads
~~~~~~~~~~~~~~

At ss the offset depends on the read before. After a full-swing read of 1, M1 is off in phase two
and M2 pulls the drain to VDDP. S1 shares that charge onto C1 when the restore starts phase one,
and M1's 2 uA or so at ss cannot pull the hold node back down before PHI1 falls. When PHI1 falls
the hold node is still falling by 14 mV/ns, against 0.7 mV/ns after a read of 0 (run P0,
``hold_drift_mv_ns``), and M2 then carries too little current in phase two. The offset after a
read of 1 is 48 mV, more than the signal, against 7 mV after a read of 0.

The sense testbench pairs each small signal with a full-swing read of the inverse data, which this
offset helps. P0 also runs a same-data pass, in which each small signal follows a full-swing read
of the same data. At ss with nominal devices the +40 mV read after a read of 1 is read wrongly, I1
moving 34 mV the wrong way, and so is the +20 mV read. The same happens at the crossings ss_rc_low
and fs_lv_cold (see Crossings). Even with the favourable order, run M reads 3 of its 40 samples
wrongly at +-40 mV at ss (samples 8, 24 and 40), and 8 at +-20 mV. The binding +-40 mV row is
therefore not met at ss, and a sense bench that also reads each small signal after a read of the
same data would fail it with nominal devices.

Numerical resolution of the sense testbench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sense testbench runs with the trapezoidal method and a 1 ns step limit, as run M did. At sf its
nominal offset was -6.5 mV that way (run S), -11.5 mV with gear, and -8.2 and -9.9 mV with a 50 ps
limit under gear and under the trapezoidal method with reltol 1e-4 (copies of run S's deck). Its
margins therefore carry an error of a few millivolts, which the means of run M share.

The current circuit over mismatch
---------------------------------

These figures come from the clean-clone sign-off run of commit bf5834c (``bash .ci/run``, the
sense bench at all five corners with 40 samples each), on the current circuit. The margins are
I1's input move towards the correct side when LAT opens, in mV at I1's input. The offset is the
input-referred residual offset from the +40 and -40 mV reads after a read of the opposite data
(``tclsh benches/budget/offset.tcl build/signoff/pecsel/spec/sense``), positive towards 0. At ss
the -40 mV read drives I1 far into its non-linear range, so that offset is an estimate only.

.. list-table::
   :header-rows: 1

   * - Figure (mean / sigma)
     - tt
     - ss
     - ff
     - sf
     - fs
   * - worst full-swing margin
     - 557 / 3.3
     - 87 / 23.5
     - 664 / 6.1
     - 311 / 10.0
     - 660 / 4.0
   * - +40 mV margin, after a read of 0
     - 90.7 / 9.8
     - 40.9 / 14.0
     - 86.2 / 7.0
     - 100.0 / 18.8
     - 72.4 / 7.6
   * - -40 mV margin, after a read of 1
     - 75.6 / 9.5
     - 65.9 / 11.9
     - 35.4 / 7.1
     - 83.4 / 15.5
     - 75.3 / 7.8
   * - residual offset, mV
     - -3.7 / 4.4
     - 10.4 / 8.7
     - -17.5 / 4.4
     - -3.6 / 7.0
     - 0.9 / 3.9
   * - wrong +-40 mV decisions, of 40 samples
     - 0
     - 3
     - 0
     - 0
     - 0
   * - wrong +-20 mV decisions (stretch), of 40 samples
     - 0
     - 2
     - 31
     - 1
     - 1

The three wrong +-40 mV decisions at ss are +40 mV reads after a full-swing read of 1 (Design
notes, A small-signal read after a full-swing read of the same data). At ff the residual offset of
-17.5 mV leans towards 1, which leaves the -20 mV read too little and the -40 mV margin at 5.0
sigma. No term of the earlier budget above was measured again on this circuit.
