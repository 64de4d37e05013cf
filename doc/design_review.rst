Design review
=============

The plan was reviewed by reviewers who had only the specification and the plan, and who worked
concrete cases through it by hand. Every fault below was folded into the plan, and the blocks
follow the fixed plan. No requirement was eased. The last column names the bench or
run that shows the case. Rows marked *later* name a part that is not built yet and stands in
``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R1
     - ff and fs, 1.98 V, 85 C: bitlines at about 1.4 V give M1 about 1 V of overdrive and a
       first-stage gain of 4 to 10, so a fixed latch trip point 0.1 to 0.3 V from the phase-one
       drain level costs 25 to 60 mV at the input against 34 mV of signal.
     - fatal
     - An auto-zeroed inverter I1, coupled through Cc and shorted in phase one, decides about
       the phase-one level itself.
     - ``sense`` at all five corners, which prints the phase-one levels, the stage gain and
       I1's input move
   * - R2
     - Errors held on C1 (switch injection, kT/C) reach the input times gm2/gm1, 2.5 to 4 at
       the corner ends. Counted once, the budget was 41 to 46 mV against 34 mV.
     - serious
     - C1's terms are budgeted times gm2 over M1's transconductance (G1). S1 is a CMOS switch
       with half-size dummies and C1 is about 50 fF.
     - the budget's term deck (run P0), which prints gm1, gm_eff and gm2, and its ``.noise``
       estimate (run N)
   * - R3
     - ss, -40 C: M1 at about 4 uA gives phase two a 4.7 ns time constant, so SAO has moved
       only 30 mV when the latch closes.
     - fatal
     - I1 needs only about 0.1 V at M1's drain. M1 is sized for its current at ss.
     - ``sense`` at ss and sf; ``access``
   * - R4
     - Wake-up at ss counted from the edge that sees PD low came to 15.1 to 15.7 ns.
     - fatal
     - PD's fall turns the header on at once, and a held read starts one cycle after the edge
       that sees PD low (WAKE = 1).
     - ``wakeup``, PD released just after an edge and mid-cycle
   * - R5
     - ff, 85 C: LAT falling on the same edge as the restore lets SAO cross about 70 ps before
       the latch has shut.
     - serious
     - A sixth step. LAT falls at edge 4 and the restore waits for edge 5.
     - ``rows16`` counts changes of Q outside LAT (row ``q_only_in_lat``); the logic bench
       checks the order
   * - R6
     - WLEN and the row address leave their flops together, so at ff the old row can pulse for
       30 to 60 ps during a write.
     - serious
     - rowdec delays WLEN through a chain that copies the address path plus two gates.
     - ``writes`` moves the row address at the edge of a write at every corner, with the
       sequencer's kit-cell netlist (rows ``write_pair_wordlines`` and
       ``write_pair_keeps_cells``). ``rows16`` prints the same peak
   * - R7
     - S3 leaves M1's gate at the previous read's DLB, and charge sharing then moves DL by 65 to
       160 mV when S2 closes in the next access.
     - serious
     - PHI1 is high whenever the macro is idle, so M1's gate follows DL between accesses.
     - ``sense`` precedes each small-signal read with a full-swing read of the inverse data
   * - R8
     - CE taken while asleep, or on the edge where sleep wins, left BUSY low.
     - serious
     - BUSY is high whenever a request is held or running, through sleep and wake-up.
     - logic bench cases (*later* as the row ``ctrl_bench``)
   * - R9
     - CI time: the estimates summed to about 170 CPU minutes with a 25-minute array64.
     - serious
     - array64 judges data only and runs the sequencer's RTL in Icarus through d_cosim.
     - the recorded run times
   * - R10
     - A flop, a mux and setup already fill the 2 ns cycle in ss_n40C_1v60 with the 5% derate.
     - serious
     - Registered outputs, one-hot state, at most one gate between flops.
     - ``ctrl_flow`` setup slack (*later*)
   * - R11
     - A header sized for a 50 mV drop leaks 0.26 to 0.52 uA at ff, 85 C, and a sleep bench
       entered from the awake state hides it.
     - minor
     - The header is sized for 100 to 150 mV at the precharge peak. The sleep bench starts in
       the long-sleep state.
     - ``sleep`` at ff
   * - R12
     - SAEN is on for 10 of every 20 ns at 50 MHz, not 6.
     - minor
     - Superseded by N1 below, which keeps SAEN on whenever the macro is awake.
     - ``read50``

Cases from a second reading of the plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - C1
     - Waking from long sleep, clamps gated by SLEEP open as the header turns on while each
       wordline driver's input still sits at 0 V, so the drivers lift every wordline with VDDP
       towards bitlines at 0 V. A reset during sleep does the same.
     - serious
     - The clamps are driven by their own registered signal CLAMP, set by sleep and reset and
       released one edge after the macro is awake.
     - ``wakeup`` compares all 256 cells before and after each wake, by PD and by reset (row
       ``wake_keeps_cells``)
   * - C2
     - PD rises during an access and CLK stops at once. The sequencer freezes with a wordline
       and SAEN on.
     - serious
     - CLK must run for eight edges with PD high before it stops, as the port table of the
       README says. Every state reaches sleep by then.
     - the sequencer's testbench raises PD in idle, at every read and write step, in wake-up,
       after reset and with a request held, and checks SLEEP eight edges later
   * - C3
     - At fs, 1.98 V, turning SAEN on at edge 0 with PRE off drags M1's gate, and DL with it,
       by up to 40 mV.
     - serious
     - Superseded by N1.
     - ``sense`` at fs and ff
   * - C4
     - A reset during a read of row 9 clears the address at once while WLEN's fall arrives two
       gates later, so row 0 pulses onto row 9's bitlines.
     - serious
     - RA leaves the asynchronous reset. It follows the request only at ready edges, when every
       wordline is off, holds from edge 0 to the end of the access, and is cleared on the second
       edge that sees RST_N low.
     - ``resetread`` cuts a read of row 9 at edge 3 and compares every cell (row
       ``reset_in_read_keeps_cells``)

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - N1
     - With SAEN switched on at edge 0, M1's drain (M2's gate on C1) settles for 1.5 to 2 ns
       and drags DL through M1's gate-drain capacitance, -22 to -37 mV at fs and ff even with
       PRE released 0.3 ns after SAEN. A longer delay reaches the wordline's rise at ss.
     - fatal
     - SAEN is high whenever the macro is awake and low only in sleep. ctrlbuf does not delay
       PRE. The amplifier's footer and I1 are long, so each amplifier stands at 30 uA at tt.
     - ``sense`` at fs and ff; ``read50`` for the standing current
   * - N2
     - A CE at the first edge after reset starts an access while CLAMP is still high, and a CE
       taken during reset can race WLEN's delayed fall.
     - serious
     - RST_N resets the sequencer into the sleep state and CE is ignored while RST_N is low. A
       request after reset is held until CLAMP's release.
     - logic bench (*later*); ``wakeup`` reset case
   * - N3
     - A reset after CLK has stopped with PD high cleared the sleep state and left the header,
       PRE and the periphery leakage on for the whole sleep.
     - serious
     - Reset into the sleep state (as N2).
     - ``sleep`` starts with a reset and CLK stopped
   * - N4
     - A request held while an access runs and PD rises: serving it first keeps the macro
       awake for 11 to 12 edges, past the eight-edge rule.
     - serious
     - When an access ends with PD high, sleep wins and the request waits through sleep.
     - logic bench (*later*)
   * - N5
     - A CE held during a write to row 9 must not load RA, or row 0's wordline rises under the
       write driver.
     - serious
     - RA, SEL and DIN change only at ready edges and hold from an access's edge 0 to its end. A
       CE held during an access only sets the held flag.
     - logic bench (*later*)
   * - N6
     - The injection capacitors of the sense bench add line capacitance, and a drift after PRE's
       release would be counted as signal.
     - minor
     - The estimated line capacitors are reduced by the injection capacitance. With SAEN
       standing on (N1) there is no drift to count.
     - ``sense``

Review of the first cut
-----------------------

The first cut was run as CI runs it on a clean clone, and the access and sense waveforms at ss
were read. The cases below came out of that run and of one more reading of the plan against the
measured facts. The benches and rows in the last column were run, with every fix in, by the
clean-clone CI run of commit 33162ff (``make check``, 27 minutes and 202 CPU-minutes on 8 cores,
SIGNOFF OPEN), in which each of those rows was met at every corner it runs.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - F1
     - CI cost. A clean clone took 74 minutes and 501 CPU-minutes on 8 cores, and ``array64`` (tt)
       and ``rows16`` (sf) passed their 60-minute limits.
     - fatal
     - ``rows16`` runs the sequencer RTL through d_cosim. ``array64`` runs its two halves as two
       ngspice runs at once. ``sense`` measures in one pass after a short calibration. The jobs
       of ``make check`` follow the cores and the free memory.
     - the README's run-time table, from the last clean-clone run
   * - F2
     - ss, -40 C, a full-swing read of 0 after another access. M1's gate is at 0 V when S3
       closes, the charge it shares takes DLB to 0.745 V, and the gate's step kicks the drain up.
       1 of 40 samples latched the wrong bit.
     - fatal
     - S2 and S3 are pMOS only, so M1's gate waits near 0.5 V instead of 0 V, and M1 is at its
       minimum length. A dummy of S3 takes back the injection that the missing nMOS halves no
       longer cancel. That left the margin at 3.7 sigma at ss, so M1 is now an lvt device, which
       carries about 8 uA instead of 1.7 uA in phase two at ss. The design notes keep the attempts.
     - ``sense`` rows ``sense_full``, ``sense_full_margin`` and ``sense_full_margin_mean``
   * - F3
     - The sense bench's first reads started from the operating point (1.04 V at ss), not from
       the 0.8 V that back-to-back accesses leave.
     - serious
     - Every measured read in ``sense`` follows another access on the same lines, and SEL is
       released for each restore step as in the macro. Each full-swing read follows a write of the
       opposite data, and the +-40 mV reads follow full-swing reads of both the opposite and the
       same data.
     - ``sense``
   * - F4
     - A count of wrong reads over 40 samples passes four times in five at 2.5 sigma.
     - serious
     - ``sense`` prints a signed margin for every read. The full-swing margin is held to a mean of
       4.5 sigma, and the +-40 mV margins are printed against the same aim as stretch rows.
     - ``sense_full_margin``, ``sense_p40_margin``, ``sense_m40_margin``
   * - F5
     - No write was simulated with mismatch.
     - serious
     - ``sense`` writes the inverse into every cell that it reads next, through the write driver
       and the mux, in each of its 40 samples at every corner.
     - row ``sense_write``
   * - F6
     - With ``rows16`` on d_cosim, the kit-cell sequencer's races during writes (RA against WLEN
       at ff, WE, SEL and WLEN at sf) were simulated nowhere.
     - serious
     - ``writes`` runs the kit-cell sequencer at every corner: two back-to-back writes to
       different rows and columns with the row address moving at the second write's edge, then a
       read of each.
     - rows ``write_pair_reads``, ``write_pair_keeps_cells``, ``write_pair_wordlines``
   * - F7
     - Extraction adds route capacitance to M1's gate net and renames inner nets, so the margin
       could shrink and ``sense``'s figures could drop out.
     - serious
     - The slice is drawn. ``sense`` reads only node voltages of nets labelled in the slice's top
       cell, and gm1 and gm2 are printed by the budget's term deck on the schematic. Extracted, the
       gate net has 0.98 fF of wiring, but the drain 6.07 fF and the hold node 9.27 fF, and the
       amplifier leans about 40 mV towards 1 (design notes). *Open:* the macro's benches keep the
       schematic slice with its estimates until the drawn one meets their rows.
     - ``sense`` on the extracted slice, ``signoff/colslice.toml``
   * - F8
     - Six of the 6.93 ns of access are clock periods, so the model's 10% row checks little.
     - serious
     - Rows on the LAT-to-Q error and each step's slack come with the model.
     - model bench (*later*)
   * - F9
     - Found by the offset budget's runs: a +40 mV read after a full-swing read of 1 at ss. The
       read of 1 leaves the drain near VDDP, S1 then lifts C1, and M2 is still settling from
       above when phase one ends.
     - fatal
     - A hold reset pulls M2's gate low when PRE turns on, so C1 settles from below. That left 3 of
       40 samples at ss wrong, because M1's gate, left near 0.64 V, still drew charge from DL
       after PRE fell. A gate equaliser joins the gate to both data lines while PRE is on. The
       design notes keep the attempts.
     - ``sense`` blocks 4 and 5, row ``sense_40mv``

Review of the changed sense amplifier
-------------------------------------

A first fix of F2 lifted M1's gate with a follower from VDDP in a gap of four inverter delays
between S2 and S3. One reviewer with only the specification and the changed plan worked it by hand
and in small decks of their own. The lift was then replaced by pMOS-only switches (F2), which
answers Q1 and Q2.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - Q1
     - The lift moves the Miller kick earlier but does not remove it. With lines near 0.76 V at
       ss, I1's input is on the wrong side at LAT.
     - serious
     - The lift was removed. M1's gate no longer falls below about 0.5 V.
     - ``sense_full_margin`` at ss
   * - Q2
     - The lift raises the gate of a small-signal read by about 16 mV at ss, an offset of about
       7 mV towards 0.
     - fatal
     - The lift was removed. The 40-sample ``sense`` run with the lift had 3 wrong +40 mV reads
       at ss, which confirmed the case.
     - ``sense_40mv`` at ss
   * - Q3
     - If SAEN were low when idle, S2 and S3 would bridge DL and DLB through M1's gate during
       writes. If it is high, the amplifiers' standing current would exceed the read-current row.
     - none
     - SAEN stands high whenever the macro is awake (N1), so the bridge never forms, and
       ``read50`` measured 170 uA at tt against 200 uA in the clean-clone run of commit bf5834c.
     - ``read50``, ``writes``
   * - Q4
     - I1's input move at LAT opening does not predict the latched bit exactly, because the
       output NOR switches below I1's trip point.
     - minor
     - The margins are kept as a measure of the first stage and I1, and every row on the decision
       itself counts latched bits.
     - ``sense``
   * - Q5
     - The reviewer's estimate put a ``sense`` sample at 6 minutes.
     - none
     - Measured at 15 to 25 s of CPU a sample, because the bench's step follows the edges.
     - the README's run-time table
   * - Q6
     - A fixed BL/BLB ratio in the calibration left the applied differential up to 2% short.
     - minor
     - The calibration pass steps one line of each side (BLB0 and BL1) and scales each step from
       its own line.
     - row ``sense_40mv_stimulus``

Review of the gate equaliser and the lvt input device
-----------------------------------------------------

The sense amplifier was changed after the first cut: M1 became an lvt device, S2 and S3 pMOS-only
lvt switches, S3 gained a dummy, and a gate equaliser joins M1's gate to both data lines while PRE
is on. One reviewer with only the specification and the changed plan worked it case by case, and
the offset budget was then run on it (Sense amplifier offset budget). Rows named in the last
column are those of the clean-clone CI run of commit 33162ff, and runs P0, P1, N and X are the
budget's.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - G1
     - M1 stands on a long footer in triode. Its source is not at ground, so an error held on C1
       is compared with M1's effective transconductance gm1/(1 + (gm1 + gmbs1 + gds1)/gds_footer),
       not with gm1. The budget referred S1's term by gm2/gm1 (0.63 to 0.69) and so cut it by a
       factor of 3 to 12.
     - serious
     - The budget refers C1's terms by gm2/gm_eff (2.0 at ss to 8.2 at ff). S1's term is then
       -30.3 mV at sf and the frozen noise 3.9 mV rms at ff, so with noise the +-40 mV budget
       closes at 4.5 sigma at tt, ss and fs only. The footer is kept, since it sets M1's current at
       tt and ff and holds the standing current of the read-current row. *Open:* a larger C1 or a
       less degenerated M1, listed in ``signoff/pending``.
     - the budget's runs P0, P1 and N, which print ``gm_eff_us``
   * - G2
     - S3's dummy is a standard 0.42/0.15 device against an lvt 0.84/0.35 switch, and XGED on
       DLB matches the equaliser only in size: the charge that they return does not track the
       switch's over corners. The budget shows it as large terms that cancel (S3 and sharing at
       M1's gate, 45.6 and -73.0 mV at fs) and a systematic offset up to -16.1 mV at sf.
     - serious
     - *Open.* A half-size lvt dummy of S3 (0.42/0.35), no XGED, and the equaliser opened before PRE
       falls. It is taken with the drawn slice, because the gate net's drawn load moves the same
       terms.
     - the budget's systematic offsets, runs P0 and P1
   * - G3
     - The residual offset at sf has a mean of -16.3 mV and a spread of 8.1 mV, so the -40 mV read
       keeps only 2.9 sigma, and the gap between the mean over samples and the nominal offset was
       not explained.
     - serious
     - The margin rows stand at every corner. The full-swing margin meets 4.5 sigma; the +-40 mV
       margin's stretch row is missed at sf and is listed with its figure. The gap is the
       integration method (trapezoidal with a 1 ns step in ``sense``, gear in the term deck), up
       to 8 mV, stated on the budget page.
     - ``sense`` over 40 samples, run M of the budget
   * - G4
     - The crossings ran only the whole-macro benches, so the offset terms were never seen at
       the crossings of supply, temperature and passives.
     - serious
     - The phase terms run at the five crossings. Every systematic offset there lies within those
       of the five corners. The kit's sf is fast nMOS with slow pMOS, as the skew run shows.
     - the budget's run X, the crossings' skew run
   * - G5
     - The footer current flows whenever SAEN is high, which is whenever the macro is awake, so
       the four amplifiers draw about 116 uA at tt (29 uA each) between accesses too, and leave
       little room under the read-current row.
     - serious
     - *Open.* ``read50`` measured 185.3 uA against 200 uA with the schematic slice. With the drawn
       slice the read current at tt fails (``signoff/pending``). SAEN raised only by CE is the
       fallback.
     - ``read50``
   * - G6
     - The wake-up bench read a word of all ones into a latch that held zeros, so a full-swing
       read of 0 at the low line levels after a wake-up was never checked.
     - serious
     - The word read after the wake-up is 0101 and every Q starts at its inverse, so all four
       bits move and two of them read 0.
     - ``wakeup`` at all five corners
   * - G7
     - Drawn, M1's gate net could grow long, and S3's dummy could take its control from a
       different buffer than S3, which breaks the cancellation that the schematic relies on.
     - serious
     - S2 and S3 are drawn mirrored about the data-line pair against M1's gate, whose net has
       0.98 fF of extracted wiring. S3's dummy sits on the centre line between S2 and S3. That
       its control tracks S3's was not measured on the drawn slice.
     - LVS and extraction of ``signoff/colslice.toml``
   * - G8
     - At ff the hold reset might not finish before phase one, so C1 would settle from above
       after a read of 1.
     - minor
     - The hold reset runs for three inverter delays of 0.3 um length while PRE is on; the
       full-swing rows hold at ff.
     - ``sense_full`` at ff
