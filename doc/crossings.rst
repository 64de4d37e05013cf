Crossings
=========

The locked corners tie process, supply and temperature together: slow devices are run at 1.62 V
and -40 C, fast devices at 1.98 V and 85 C. The specification's ranges allow the other pairings
too, so before the corners count as closed we run the shortest bench of every block once at the
crossings below, outside CI. The corners live in their own configuration,
``benches/crossings/crossings.toml``, which CI does not read. Each bench runs there one corner at
a time with ``signoff sim``, through the log targets of ``make crossings``.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
     - Case
   * - ss_hv_cold
     - ss
     - 1.98 V
     - -40 C
     - high
     - slow and cold, at the high supply
   * - ff_lv_hot
     - ff
     - 1.62 V
     - 85 C
     - low
     - fast and hot, at the low supply
   * - ss_rc_low
     - ss
     - 1.62 V
     - -40 C
     - low
     - slow transistors against fast passives
   * - ff_rc_high
     - ff
     - 1.98 V
     - 85 C
     - high
     - fast transistors against slow passives
   * - fs_lv_cold
     - kit fs
     - 1.62 V
     - -40 C
     - typical
     - slow nfet against fast pfet, cold and at the low supply

ss_hv_cold keeps the resistors and capacitors of the locked ss corner, so only its supply differs.

The kit's skewed corners are named the other way round from what the locked corners' comments
assume. The ``skew`` bench measures one nfet and one pfet (1/0.15 um, diode-connected at 1.8 V,
25 C) at the kit's tt, sf and fs (``signoff sim benches/crossings/crossings.toml skew --corner
kit_tt,kit_sf,kit_fs -j 1``, commit 7b4fe5d):

.. list-table::
   :header-rows: 1

   * - Kit corner
     - nfet current
     - pfet current
   * - tt
     - 476.9 uA
     - 183.0 uA
   * - sf
     - 515.2 uA
     - 158.5 uA
   * - fs
     - 438.9 uA
     - 206.9 uA

The kit's sf therefore has the fast nfet and its fs the slow nfet. The locked corner named sf
(1.62 V, -40 C) is described as the write-margin corner, slow access nfet against fast pull-up
pfet, but it has the fast nfet, and the locked fs (1.98 V, 85 C), described as the read-disturb and
leakage corner, has the slow nfet. The write-margin case is run here as fs_lv_cold.

Blocks and benches
------------------

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - What it holds
   * - sense
     - ``sense``, nominal devices
     - one slice with 64 cells: writes, full-swing reads, +-40 mV after a full-swing read of
       either data, +-20 mV
   * - writes
     - ``writes``
     - back-to-back writes to two rows, then reads, all 256 cells compared
   * - access (rowdec, ctrlbuf, latch, header awake)
     - ``access``
     - clock edge to Q over reads of opposite words
   * - wakeup (header)
     - ``wakeup``
     - wake-up by PD and by reset, cells compared
   * - sleep
     - ``sleep``
     - retention current with CLK stopped

The crossings configuration repeats the project's benches and the rows that hold them, without
mismatch samples, so ``sense`` runs the nominal devices. Its last two small-signal reads follow a
full-swing read of the same data (a -40 mV read after a read of 0, a +40 mV read after a read of
1), so the order of reads that the offset budget found at ss is part of every run below.

The configuration also holds ``phases``, the term deck of the offset budget, which ``make
crossings`` runs at every crossing. It was run apart from the other benches, on the same sense
amplifier, with ``make build/crossings/phases.CORNER.log`` and the term deck of commit cacbdcd. No
small-signal read was wrong in its signal pass at any crossing. Its terms are given in Sense amplifier offset
budget, section Crossings.

Results
-------

Every figure below comes from one run of ``make build/crossings/BENCH.CORNER.log`` on the circuit
of commit 7b4fe5d, which is ``signoff sim benches/crossings/crossings.toml BENCH --corner CORNER
-j 1 --out build/crossings/BENCH.CORNER``, with the bench named in the row and the corner in the
column. All of them ran with ``make -k -j 2`` after ``make all``. Every figure is from the
schematic with estimated wire loads and nominal devices.

The sense margins are I1's input move towards the correct side, from the end of phase one to LAT
opening.

.. list-table::
   :header-rows: 1
   :widths: 34 8 11 11 11 11 11

   * - Figure
     - Limit
     - ss_hv_cold
     - ff_lv_hot
     - ss_rc_low
     - ff_rc_high
     - fs_lv_cold
   * - sense: wrong writes, full-swing, +-40 and +-20 mV decisions
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - sense: each 40 mV step applied (mV)
     - 40 to 44
     - 41.66 to 41.96
     - 41.33 to 41.85
     - 40.70 to 42.00
     - 41.60 to 41.77
     - 41.08 to 41.96
   * - sense: least full-swing margin (mV)
     -
     - 599.5
     - 457.0
     - 211.9
     - 755.6
     - 142.5
   * - sense: +40 mV margin after a read of 0 (mV)
     -
     - 126.8
     - 59.1
     - 64.3
     - 53.3
     - 70.5
   * - sense: -40 mV margin after a read of 1 (mV)
     -
     - 93.6
     - 43.4
     - 77.7
     - 47.4
     - 104.0
   * - sense: -40 mV margin after a read of 0 (mV)
     -
     - 91.3
     - 45.3
     - 75.7
     - 48.2
     - 103.5
   * - sense: +40 mV margin after a read of 1 (mV)
     -
     - 125.2
     - 61.9
     - 61.7
     - 54.3
     - 69.0
   * - sense: +20 mV margin (mV)
     -
     - 70.7
     - 35.6
     - 27.5
     - 29.1
     - 26.3
   * - sense: -20 mV margin (mV)
     -
     - 35.9
     - 14.8
     - 48.2
     - 21.0
     - 66.1
   * - writes: wrong bits, changed cells
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - writes: wordline peak outside its accesses (mV)
     - 200
     - 7.2
     - 5.8
     - 4.9
     - 8.3
     - 5.0
   * - access: clock edge to Q (ns)
     - 8
     - 6.54
     - 6.54
     - 6.93
     - 6.39
     - 6.68
   * - wakeup: PD release to the first correct read (ns)
     - 15
     - 10.50
     - 10.51
     - 10.91
     - 10.39
     - 10.67
   * - wakeup: cells lost, wrong bits after a wake by reset
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - sleep: retention current, VDD and VDDL (uA)
     - 3
     - 0.013
     - 0.168
     - 0.009
     - 0.309
     - 0.009

What held
---------

On the schematic slice, every row of the specification and of the project in the crossings
configuration held at every crossing: the slice's writes and full-swing reads, the +-40 mV reads and
their steps, the back-to-back writes, read access, wake-up, the cells through wake-up and the sleep
current. The +-20 mV stretch row held too. Every run gave all of its figures, and no run log holds
an ngspice warning or error.

The slowest access is 6.93 ns and the slowest wake-up 10.91 ns, both at ss_rc_low. The highest
sleep current is 0.31 uA at ff_rc_high, which is also under the 1.5 uA stretch figure. The
wordline peaks of 4.9 and 5.0 mV at ss_rc_low and fs_lv_cold were read as printed, because the
writes bench lists ``wl_peak_mv`` in ``as_printed``.

The full-swing margins are least at the cold crossings at the low supply. The read of 0 keeps
142.5 mV at fs_lv_cold and 211.9 mV at ss_rc_low, where the reads of 1 keep 497.8 and 419.6 mV.
The 40 mV margins are least at the fast, hot crossings, 53.3 mV for +40 mV at ff_rc_high and
43.4 mV for -40 mV at ff_lv_hot. The least small-signal margin is that of the -20 mV read at
ff_lv_hot, 14.8 mV. The +40 mV read after a
full-swing read of 1, which was read wrongly at ss_rc_low and fs_lv_cold on an earlier sense
amplifier, keeps 61.7 and 69.0 mV there. With nominal devices the data of the read before moves
a 40 mV margin by at most 2.8 mV at any crossing.

What did not hold
-----------------

On the schematic slice, no row was missed at any crossing. The following were not run:

* Mismatch samples. The crossings run the nominal devices only.
* A fast nfet with a slow pfet at 1.98 V and 85 C (the kit's sf, hot).
* The drawn slice. With it, full-swing reads fail at ss_rc_low and fs_lv_cold, as at the ss
  corner (``signoff/pending``); its other rows were not run at the crossings.

Run times
---------

Two runs went at once, as ``make -k -j 2`` starts them. The times are from the deck being written
to the end of its ngspice log, over the five crossings:

.. list-table::
   :header-rows: 1

   * - Bench
     - One corner
   * - sense
     - 15 to 22 s
   * - sleep
     - 29 to 38 s
   * - writes
     - 128 to 147 s
   * - access
     - 132 to 151 s
   * - wakeup
     - 163 to 209 s
   * - skew
     - under 1 s

The 25 bench runs and ``skew`` took 23 minutes in all. fs_lv_cold was the slowest crossing for
every whole-macro bench.
