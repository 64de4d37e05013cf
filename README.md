# Pecsel

Pecsel is a 256-bit SRAM macro for SKY130, made for a microcontroller that sleeps most of the
time and wakes to fetch state. It holds 16 rows of 16 six-transistor cells, read and written as
64 words of 4 bits, with a read access under 8 ns at the slow corner on a 500 MHz sequencer
clock. Each output bit has a two-phase offset-cancelled sense amplifier: one nMOS input device
samples BL in phase one against a diode-connected load held on a MIM capacitor, then compares BLB
against that held load in phase two, so its own threshold mismatch cancels. The cells stay on VDD
at all times, and a pMOS header gates the periphery supply VDDP in sleep.

This is the first cut. Every block is transistors of the kit, and the whole macro writes and reads
back all 64 words at typical. Nothing is drawn yet, and the figures below come from the schematic
with estimated wire loads.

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

Figures from `make check` (`signoff run -j 7 signoff/pecsel.toml`) on a clean clone, on the
schematic, last run of 2026-12-24 at commit 61061d5, which ended in SIGNOFF OPEN after 50 minutes on
8 cores. Every figure is from transistors of the
kit, with the sequencer as its synthesised kit-cell netlist, except array64, where the same RTL
runs in Icarus through d_cosim.

| Row | Limit | Figure | Bench, corners |
|---|---|---|---|
| 64 words, checkerboard and inverse | 0 wrong bits | 0 | array64, tt |
| 16 words, one per row | 0 wrong bits | 0 at every corner | rows16, all five |
| Read access | at most 8 ns | 6.93 ns at -40 C, 6.83 ns at 85 C | access, ss at 1.62 V |
| +-40 mV sensed | 0 wrong | 0 in 200 samples | sense, all five, 40 samples each |
| 40 mV stimulus | 40 to 44 mV | 41.36 to 42.28 mV | sense |
| Wake-up | at most 15 ns | 10.90 ns worst (ss) | wakeup, all five |
| Retention sleep current | at most 3 uA | 0.31 uA | sleep, ff |
| Read current at 50 MHz | at most 200 uA | 154 uA | read50, tt |
| Model access against transistors | within 10% | not built yet | |
| Sequencer bench, reset, slack, routing | 0 failures, no unknowns, no negative slack | not sign-off benches yet | |
| +-20 mV sensed (stretch) | 0 wrong | missed, 9 of 40 samples wrong at sf | sense |
| Sleep current (stretch) | at most 1.5 uA | 0.31 uA | sleep, ff |
| Q changes only while LAT is high (own) | 0 | 0 | rows16, all five |
| Cells kept through wake-up by PD and reset (own) | 0 lost | 0 | wakeup, all five |
| Read after a wake-up by reset (own) | 0 wrong bits | 0 | wakeup, all five |
| Cells kept through a reset during a read (own) | 0 lost | 0 | resetread, ss and ff |

Rows not met, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Commands

The main job writes and reads the checkerboard and its inverse over all 64 words at typical, and
prints its figures (about 17 minutes on two cores):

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

| Bench | What it does | Corners | Run time at one corner (runs of 2026-12-24) |
|---|---|---|---|
| array64 | checkerboard and inverse over all 64 words as two runs at once: the checkerboard from reset, and the inverse from a preloaded checkerboard; sequencer RTL in Icarus | tt | 17 min and 33 CPU minutes at tt alone |
| rows16 | 16 words, one per row, column = row mod 4, sequencer RTL in Icarus; prints the peak of the unselected wordlines and any change of Q while LAT is low | all five | 8.5 min at tt alone, 8.4 min at sf alone |
| access | two opposite words read in turn, slowest bit | ss at -40 and 85 C | 3 min at ss, -40 C |
| sense | one slice with its 64 cells, +-40 and +-20 mV after a full-swing read of the inverse data, 40 mismatch samples | all five | 25 s a sample at tt |
| wakeup | long sleep, then PD released just too late for an edge, mid-cycle, and a wake-up by reset; compares all 256 cells | all five | 3.1 min at tt, 3.3 min at ss |
| sleep | long sleep with CLK stopped, VDD and VDDL current | ff | 40 s at ff |
| read50 | reads of opposite words every 20 ns, VDD current | tt | 3.8 min at tt |
| resetread | reset at edge 3 of a read of row 9, compares all 256 cells | ss, ff | 5 min at ff, in the whole run |
| writes | back-to-back writes to rows 5 and 10 in columns 2 and 1, then a read of each; prints the peak of every wordline outside its own accesses and compares all 256 cells | all five | 2.4 min at sf, two runs at once |

The whole-macro benches are long because every simulated nanosecond of the macro costs about
0.7 s of CPU with the sequencer in Icarus, and about twice that with its kit-cell netlist. The
patterns are fixed, so array64 simulates its 2.8 us as two halves of 1.43 us that run at once,
and rows16 simulates 0.7 us. The other whole-macro benches keep the kit-cell sequencer, because
their figures depend on its timing or its current. The whole sign-off run took 41 and 50 minutes
in two clean-clone runs on 8 cores with seven runs at once, so it can exceed the 45 minutes that
were planned. The design notes give the measurements.

## Files

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the levels colslice, pecsel_array (generated by `scripts/gen_array.tcl`) and pecsel |
| `rtl/pecsel_ctrl.sv` | the sequencer |
| `flow/` | Yosys synthesis to sky130_fd_sc_hd and the netlist writer for SPICE |
| `benches/` | ngspice decks, the array64 command that writes and runs the decks of its two halves, the stimulus writer and the waveform measurements |
| `tests/` | tests of the measurement and stimulus code, and the sequencer's testbench |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and the open items |
| `doc/` | design review, design notes, the sense amplifier's offset budget and the crossings |
