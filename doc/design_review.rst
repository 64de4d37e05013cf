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
     - C1's terms are budgeted times gm2/gm1. S1 is a CMOS switch with half-size dummies and C1
       is about 50 fF.
     - ``sense``, which prints gm1 and gm2; a ``.noise`` estimate is *later*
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
