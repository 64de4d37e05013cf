# Pecsel

Pecsel is a 256-bit SRAM macro for SKY130, made for a microcontroller that sleeps most of the
time and wakes to fetch state. It holds 16 rows of 16 six-transistor cells, read and written as
64 words of 4 bits, with a read access under 8 ns at the slow corner on a 500 MHz sequencer
clock. Each output bit has a two-phase offset-cancelled sense amplifier: one nMOS input device
samples BL in phase one against a diode-connected load held on a MIM capacitor, then compares BLB
against that held load in phase two, so its own threshold mismatch cancels. The cells stay on VDD
at all times, and a pMOS header gates the periphery supply VDDP in sleep.

Every block is transistors of the kit, and the whole macro writes and reads back all 64 words at
typical and 16 words at every corner. The output column slice is drawn in Magic, DRC and LVS
clean, and its own configuration (`signoff/colslice.toml`) simulates the extracted slice. The
macro's benches still run the schematic slice with estimated wire loads: extracted, the drawn sense
amplifier leans about 40 mV towards 1 and reads of 1 fail at the slow, cold corner (`signoff/pending`,
`doc/design_notes.rst`). In the sense amplifier, the switches S2 and S3 are pMOS only,
so M1's gate never falls much below 0.5 V after a full-swing read. While PRE is on, a hold reset
pulls M2's gate low, so C1 always settles from below in phase one, and a gate equaliser joins M1's
gate to both data lines, so the gate takes no charge from DL once the lines float. M1 is an lvt
device, for current in phase two at the slow, cold corner.

```
   VDD ──────────┬───────────────────────────────────┬──── cells, output latches, wordline clamps
              header (SLEEP)                         │
   VDDP ─────────┴───────────────┬───────────────────┘
                                 │
  CLK RST_N PD  ┌────────────┐  ┌────────┐  ┌──────────────────────────┐
  CE WE A D ───►│ pecsel_ctrl│─►│ rowdec │─►│ 16 x 16 bitcells         │
                │ (VDDL)     │  └────────┘  │ bit b, column c: 4b + c  │
                │            │  ┌─────────┐ └────────────┬─────────────┘
                │            ├─►│ ctrlbuf │─┐      BL/BLB x 16
                │            │  └─────────┘ ▼            ▼
                │            │  ┌──────────────────────────────────────┐
                │            ├─►│ colslice x 4: precharge, colmux4,    │──► Q[3:0]
                └────────────┘  │ wdrv, sense, latch                   │
                  SLEEP, CLAMP, └──────────────────────────────────────┘
                  LAT, WLEN, RA
```

## Results

Figures from `make check` on a clean clone of commit 02ff600 with an empty HOME (`bash .ci/run`,
which ran `signoff run -j 7` on `signoff/colslice.toml` and `signoff/pecsel.toml`). Both ended in
SIGNOFF OPEN, after 47 minutes on 8 cores, with the same figures as the run of commit 33ebb94, whose
circuit it shares. The macro's rows are on the schematic with estimated wire loads; the slice's own
rows, at the end of the table, are on the extracted slice. Every figure is from transistors of the
kit, with the sequencer as its synthesised kit-cell netlist, except array64 and rows16, where the
same RTL runs in Icarus through d_cosim.

| Row | Limit | Figure | Bench, corners |
|---|---|---|---|
| 64 words, checkerboard and inverse | 0 wrong bits | 0 | array64, tt |
| 16 words, one per row | 0 wrong bits | 0 at every corner | rows16, all five |
| Read access | at most 8 ns | 6.93 ns at -40 C, 6.83 ns at 85 C | access, ss at 1.62 V |
| +-40 mV sensed | 0 wrong | 0 in 200 samples | sense, all five, 40 samples each |
| 40 mV stimulus | 40 to 44 mV | 41.31 to 42.67 mV | sense |
| Wake-up | at most 15 ns | 10.93 ns worst (ss) | wakeup, all five |
| Retention sleep current | at most 3 uA | 0.31 uA | sleep, ff |
| Read current at 50 MHz | at most 200 uA | 185.3 uA with the schematic slice; fails with the drawn slice | read50, tt |
| Model access against transistors | within 10% | not built yet | |
| Sequencer bench, reset, slack, routing | 0 failures, no unknowns, no negative slack | not sign-off benches yet | |
| +-20 mV sensed (stretch) | 0 wrong | missed: wrong in 9 of 40 samples at ff and 10 at sf, all -20 mV reads; 0 at tt, ss and fs | sense |
| 20 mV stimulus (stretch) | 20 to 22 mV | missed: 28 of 80 steps at ss and 4 at sf outside (19.14 to 24.71 mV) | sense |
| Sleep current (stretch) | at most 1.5 uA | 0.31 uA | sleep, ff |
| Q changes only while LAT is high (own) | 0 | 0 | rows16, all five |
| Cells kept through wake-up by PD and reset (own) | 0 lost | 0 | wakeup, all five |
| Read after a wake-up by reset (own) | 0 wrong bits | 0 | wakeup, all five |
| Cells kept through a reset during a read (own) | 0 lost | 0 | resetread, ss and ff |
| Reads after back-to-back writes (own) | 0 wrong bits | 0 at every corner | writes, all five |
| Cells kept through back-to-back writes (own) | 0 changed | 0 at every corner | writes, all five |
| Unselected wordline peak (own) | at most 200 mV | 8.6 mV worst (fs) | writes, all five |
| Writes with mismatch (own) | 0 unflipped | 0 in 200 samples | sense, all five |
| Full-swing reads with mismatch (own) | 0 wrong | 0 in 200 samples | sense, all five |
| Full-swing margin, mean over spread (own) | at least 4.5 | 7.1 at ss (mean 205 mV), 20 to 169 elsewhere | sense, all five |
| +40 mV margin, mean over spread (own, stretch) | at least 4.5 | 4.9 worst (ss) | sense, all five |
| -40 mV margin, mean over spread (own, stretch) | at least 4.5 | missed at sf: 3.3; 5.0 to 14.4 elsewhere | sense, all five |
| Drawn slice: DRC, LVS | 0 errors, match | 0 in Magic and KLayout, match | colslice |
| Drawn slice: full-swing reads, nominal (own) | 0 wrong | 0 at tt, ss and ff, extracted | colslice sense |
| Drawn slice: +-40 mV reads, nominal (own) | 0 wrong | missed: 2 wrong at ss, extracted; 0 at tt and ff | colslice sense |
| Drawn slice: writes, nominal (own) | 0 unflipped | 0 at tt, ss and ff, extracted | colslice sense |

The margins are I1's input move towards the correct side when LAT opens, per read and sample.
The residual offset over the samples and its budget are in the Sense amplifier offset budget,
which also shows that the estimated frozen noise, not in any transient, would take the +-40 mV
budget under 4.5 sigma at ff and sf. Rows not met, and parts not built yet, are listed in
`signoff/pending`, which CI prints.

## Commands

The main job writes and reads the checkerboard and its inverse over all 64 words at typical, and
prints its figures (about 19 minutes on two cores):

    make array64

The test command builds everything from source, runs the project's own tests and the
sequencer's testbench, then the whole sign-off, and prints the open items:

    make check

It needs ngspice 45, Icarus Verilog, Yosys, tclsh with tcllib, the SKY130 kit under
`$PDK_ROOT`, and the sign-off command `signoff`, which judges every row against the
specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`.

Two longer runs stay outside CI. The sense amplifier's offset budget runs its term and noise
decks at the five corners, and summarises a folder of 40-sample sense runs when one is given
(`doc/sense_budget.rst`, about 15 minutes at two runs at once):

    make budget SENSE_SAMPLES=build/signoff/pecsel/spec/sense

The crossings run the shortest bench of every block at corners beyond the locked five
(`doc/crossings.rst`, about 30 minutes at two runs at once):

    make crossings

Both pages name the commit of their runs. The sense amplifier has not changed since.

## Layout

![Output column slice](doc/colslice_layout.png)

The output column slice is one Magic Tcl script, `layout/colslice.tcl`, which sources one file a
block (`layout/BLOCK.tcl`), places the devices from the kit's generators, and writes
`build/gds/colslice.gds` (`make build/gds/colslice.gds`; no GDS is committed). The slice is 12.0 um
wide, four columns of a future bitcell tile at a column pitch of 3.0 um, and 38.3 um tall. Its bands
from the bitlines down are the four precharge cells, the column mux, the data-line precharge, the
write driver, the sense amplifier (logic below, C1, Cc and the input stage above) and the output
latch. BL and BLB of each column run on met2 at 0.75 and 2.25 um from the column's edge, DL and DLB
at 5.25 and 6.75 um, mirrored about the slice's centre, and the controls cross the slice on met3.
PRE and PREB are joined between bands on met4, VDDP on a met2 strap at the right edge and VSS on two
met4 straps. `make picture` draws the figure above with KLayout.

## Ports

| Port | Dir | Description |
|---|---|---|
| CLK | in | sequencer clock, 500 MHz on the benches |
| RST_N | in | asynchronous reset, active low. The macro enters sleep and wakes through the normal path once PD is low |
| PD | in | power-down request. Its fall turns the header on at once, and its level is taken on CLK |
| CE, WE | in | access request and write select, taken on the rising CLK edge |
| A[5:0] | in | word address, registered with CE. A[5:2] is the row and A[1:0] the column in each group |
| D[3:0] | in | write data, registered with CE |
| Q[3:0] | out | read data. It changes only while LAT is high and holds through sleep |
| BUSY | out | high while a request is held or running, through sleep and wake-up too |
| VDD, VSS | supply | cells, header source, output latches and clamps |
| VDDL | supply | sequencer. Tied to VDD in the SoC, kept apart on the benches so its current can be excluded |

PD, CE, WE, A and D are synchronous to CLK. CLK may stop only after eight rising edges with PD
high. By then the sequencer has finished any access, wake-up or held request that was running
and is asleep, with the header off. Stopping CLK earlier can leave the periphery powered.

A CE that finds the macro busy, asleep or waking is held in a one-entry register and served at
the first ready edge. A second CE while one is held is ignored, so the user must wait for BUSY to
fall. When an access ends with PD high, sleep wins and a held request waits for the wake-up.

## Access sequence

One step is one CLK cycle. A read takes six steps and a write five, and every control comes
straight from a flop of the sequencer.

| Edge | Read | Write |
|---|---|---|
| idle | PRE, PHI1 and SAEN on | same |
| 0 | PRE off, A and D registered, SEL and WLEN on | PRE off, SEL, WLEN and WE on |
| 1 | phase one continues while the bitlines develop | write continues |
| 2 | PHI1 off, then PHI2 on inside the sense amplifier | write continues |
| 3 | LAT on, WLEN off | WLEN off |
| 4 | LAT off, Q held | WE and SEL off, PRE on |
| 5 | PHI2 and SEL off, PRE and PHI1 on | |

SAEN is high whenever the macro is awake, so the first stage of every sense amplifier has
settled before PRE releases the lines. It falls only in sleep. In sleep the header is off, the
wordline clamps are on and every output to VDDP is low. The first edge that sees PD low clears
the sleep state, the clamps open one edge later, and a held request starts at that edge.

## Benches

| Bench | What it does | Corners | Limit | Longest run | CPU minutes |
|---|---|---|---|---|---|
| array64 | checkerboard and inverse over all 64 words as two ngspice runs at once: the checkerboard from reset, and the inverse from a preloaded checkerboard; sequencer RTL in Icarus | tt | 60 min | 33.9 min | 67.7 |
| rows16 | 16 words, one per row, column = row mod 4, sequencer RTL in Icarus; prints the peak of the unselected wordlines and any change of Q while LAT is low | all five | 60 min | 16.8 min | 82.0 |
| access | two opposite words read in turn, slowest bit | ss at -40 and 85 C | 30 min (default) | 4.5 min | 8.3 |
| sense | one slice with its 64 cells, 40 mismatch samples. After a first write, six blocks of a write of the next column, a full-swing read of the opposite data and a small-signal read: +40, -40, +20 and -20 mV after a read of the opposite data, then -40 and +40 mV after a read of the same data. A calibration pass of the first two blocks sets the steps | all five | 30 min (default) | 1.0 min | 144.2 |
| wakeup | long sleep, then PD released just too late for an edge, mid-cycle, and a wake-up by reset; compares all 256 cells | all five | 30 min (default) | 6.5 min | 23.9 |
| sleep | long sleep with CLK stopped, VDD and VDDL current | ff | 30 min (default) | 0.9 min | 0.9 |
| read50 | reads of opposite words every 20 ns, VDD current | tt | 30 min (default) | 4.5 min | 4.5 |
| resetread | reset at edge 3 of a read of row 9, compares all 256 cells | ss, ff | 30 min (default) | 1.8 min | 3.6 |
| writes | back-to-back writes to rows 5 and 10 in columns 2 and 1, then a read of each, with the kit-cell sequencer; prints the peak of every wordline outside its own accesses and compares all 256 cells | all five | 10 min | 3.4 min | 15.8 |
| colslice: drc, lvs, pex, fault | the drawn slice in both DRC decks, LVS, extraction, and the planted layout fault | | | 0.2 min | 0.2 |
| colslice: sense | the sense bench on the extracted slice, nominal devices | tt, ss, ff | 30 min (default) | 0.6 min | 1.8 |
| all | | | 45 min planned | 47 min wall | 353 |

Run times are from the clean-clone run named under Results, seven ngspice runs at once on 8 cores
(array64 counts two). CPU minutes are the summed wall time of each bench's runs, which are single-
threaded. Every bench but array64 stays under half of its limit. array64 took 33.9 of its 60
minutes, over half, and the whole check summed 353 CPU minutes against 226 for the run of commit
33ebb94 on the same circuit. The machine ran nothing else, but each run was slower than before. The
deck of one sense sample of that run, run again on its own afterwards, took 25 s, and eight copies
at once took 33 to 44 s each. At these speeds a 2-core machine would need 125 to 175 minutes for the
whole check, over CI's 120, so the check does not fit a 2-core machine yet (`signoff/pending`).

## Files

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the levels colslice, pecsel_array (generated by `scripts/gen_array.tcl`) and pecsel |
| `rtl/pecsel_ctrl.sv` | the sequencer |
| `flow/` | Yosys synthesis to sky130_fd_sc_hd and the netlist writer for SPICE |
| `benches/` | ngspice decks, the array64 command that writes and runs the decks of its two halves, the stimulus writer and the waveform measurements |
| `tests/` | tests of the measurement and stimulus code, the sequencer's testbench, and the planted faults |
| `layout/` | the Magic Tcl scripts of the output column slice, one a block and the assembly |
| `scripts/` | the array writer and the layout picture script |
| `signoff/` | the sign-off configurations of the macro and of the drawn slice, the copy of the locked limits, and the open items |
| `doc/` | design review, design notes, the sense amplifier's offset budget and the crossings |
