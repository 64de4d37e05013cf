Crossings
=========

.. note::

   The runs on this page were made on the sense amplifier of commit d593f71 (a gate lift between
   S2 and S3, CMOS S2 and S3, M1 at 2/0.2, no hold reset). ``make crossings`` was not run again on
   the current circuit. A run of the same configuration on an intermediate circuit (pMOS-only S2
   and S3, M1 at 2/0.2) read one bit of ``writes`` wrongly at fs_lv_cold and at ss_rc_low, a read
   of 0 just after a write of 1. With M1 at 2/0.15, copies of those two ``writes`` decks read every
   bit, still without the hold reset. Every other bench of that intermediate run held its rows at
   every crossing. The design notes keep the case.

The locked corners tie process, supply and temperature together: slow devices are run at 1.62 V
and -40 C, fast devices at 1.98 V and 85 C. The specification's ranges allow the other pairings
too, so before the corners count as closed we run the shortest bench of every block once at the
crossings below, outside CI. The corners live in their own configuration,
``benches/crossings/crossings.toml``, which CI does not read, and ``make crossings`` runs every
bench there one corner at a time with ``signoff sim``.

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
25 C) at the kit's tt, sf and fs:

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
leakage corner, has the slow nfet. The write-margin case is run here as fs_lv_cold. A fast nfet
with a slow pfet at 1.98 V and 85 C (the kit's sf, hot) was not run.

Blocks and benches
------------------

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - What it holds
   * - sense
     - ``sense``, nominal devices, and the same-data pass of ``phases``
     - one slice with 64 cells: write, full-swing read, +-40 and +-20 mV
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
mismatch samples, so ``sense`` runs the nominal devices. The ``phases`` bench is the term deck of
the sense budget (see Sense amplifier offset budget). Its same-data pass reads each small signal
after a full-swing read of the same data, where the sense bench always reads the inverse data
first.

Results
-------

Every figure below comes from ``signoff sim benches/crossings/crossings.toml BENCH --corner
CORNER``, with the bench named in the row and the corner in the column (``--at flip=0`` for
``phases``), on the schematic.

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
   * - sense: least move of I1's input at +-40 mV (mV)
     -
     - 113.4
     - 64.3
     - 45.0
     - 72.1
     - 32.5
   * - sense: least move at +-20 mV (mV)
     -
     - 54.9
     - 32.5
     - 19.1
     - 35.8
     - 7.7
   * - sense: least move in a full-swing read (mV)
     -
     - 635
     - 459
     - 83
     - 750
     - 51
   * - phases: same-data reads wrong at +-40 and +-20 mV
     - 0
     - 0
     - 0
     - **2**
     - 0
     - **2**
   * - phases: move of I1's input at +40 mV after a full-swing read of 1 (mV)
     -
     - 122.5
     - 61.0
     - **-21.3**
     - 66.8
     - **-54.6**
   * - writes: wrong bits, changed cells
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - writes: wordline peak outside its accesses (mV)
     - 200
     - 7.9
     - 6.6
     - 5.6
     - 9.6
     - 5.5
   * - access: clock edge to Q (ns)
     - 8
     - 6.55
     - 6.54
     - 6.93
     - 6.39
     - 6.68
   * - wakeup: PD release to the first correct read (ns)
     - 15
     - 10.50
     - 10.51
     - 10.90
     - 10.37
     - 10.64
   * - wakeup: cells lost, wrong bits after a wake by reset
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - sleep: retention current, VDD and VDDL (uA)
     - 3
     - 0.014
     - 0.168
     - 0.009
     - 0.309
     - 0.009

What held
---------

Every row of the specification and of the project held at every crossing: the writes, read access,
wake-up, the cells through wake-up, the sleep current and the sense bench's own decisions. The
slowest access is 6.93 ns at ss_rc_low, against 6.93 ns at the locked ss corner, and the highest
sleep current is 0.31 uA at ff_rc_high. The sense bench's least margins fall at the slow, cold,
low-supply crossings: 45.0 and 32.5 mV at +-40 mV and 83 and 51 mV in a full-swing read at
ss_rc_low and fs_lv_cold.

What did not hold
-----------------

The sense amplifier reads +40 and +20 mV wrongly with nominal devices when the read before it was
a full-swing read of 1, at ss_rc_low and fs_lv_cold, and at the locked ss corner (Sense amplifier
offset budget, Order of reads). I1's input then moves 21 and 55 mV the wrong way at +40 mV. In
both, M2's hold node is still falling by 16 and 18 mV/ns when PHI1 falls, against under 1.4 mV/ns
after a read of 0 (``hold_drift_mv_ns``). It held at the other three crossings, where the hold
node falls by at most 1.1 mV/ns after either read. The sense bench does not see this, because it reads the inverse
data before each small signal.

Two runs first gave no figure for ``write_pair_wordlines``: at ss_rc_low and fs_lv_cold the
wordline peak was 5.6 and 5.5 mV, which signoff took for a figure printed without its unit prefix
against a limit of 200 mV. The crossings configuration now lists ``wl_peak_mv`` in the writes
bench's ``as_printed``, and both runs were repeated. The sign-off configuration does not list it,
so a locked corner with a peak that low would give no figure either.

Run times
---------

With two runs at once on a shared machine, one corner took 10 to 15 s for ``sense``, 32 to 38 s
for ``sleep``, 86 to 109 s for ``phases``, 128 to 154 s for ``writes``, 155 to 165 s for
``access`` and 201 to 242 s for ``wakeup``.
