======================
Design review findings
======================

1. Scope
========

This document lists the findings of five reviews of the mouse-ladder
architecture and states how the project answers each one. For every finding
it gives the failing case, its severity, the fix that the plan now carries
and the test or run that must cover it. A finding stays open as a pending row
until the part that carries its test is built and that test has run.

2. First review
===============

Release 1 has built the guard ring, the clocked tail, the common-centroid
input pair, the latch pair, the ladder segment and the threshold gates. Every
finding of the design review of the architecture except L2 and L5 concerns a
part that is not built yet, so its last column names the bench that will
cover it and the pending row that stays open for that part. L2 is covered at
the gate and stays open for the converter. Severity
is as the review gave it, and section numbers refer to the architecture.

The findings on ordinary operation, limits and mode changes, and budgets are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - A 1.4 V replica anchor needs about 75 ns to leave standby, so 1.3875 V
       reads code 26, not 30, three cycles after PD falls.
     - critical
     - Replica anchors are dropped and the seam is left to a study
       (section 4.4).
     - ``wake`` bench at mid-code 30 with PD held 1 us, every corner, with the
       converter. Pending row ``brief:adc5:top``.
   * - O2
     - One corner of the CI ramp takes about 34 minutes, past the 30-minute
       run limit.
     - critical
     - The extracted converter is timed over 200 ns first, the ramp is split
       into code segments run side by side, and the budget assumes 2 cores
       (section 6.5).
     - Wall time of each adc5 bench recorded in CI, with the converter.
       Pending row ``brief:adc5:top``.
   * - O3
     - SR latches captured on the deciding edge hold the previous decision, so
       the upper ten bits lag the lower 21 by one sample.
     - major
     - Gate bits are captured at the rising edge, SR latches at the falling
       edge and D at the next rising edge, one cycle of latency
       (section 4.5).
     - ``alternate`` bench with D alternating between codes 19 and 25 only,
       with the converter. Pending row ``brief:adc5:top``.
   * - O4
     - The Yosys netlist lacks the buffers, clock tree, taps and decaps that
       the flow inserts, so adc5 LVS would fail.
     - major
     - The encoder schematic is written from the routed database, and the
       Yosys netlist serves equivalence only (section 4.5).
     - LVS of the encoder macro alone, before adc5 is assembled, has run:
       ``signoff run signoff/digital.toml`` compared 983 instances, 399 nets
       and 48 ports. Its Verilog and SPICE views are written from the routed
       database with supply pins, taps and the flow's buffers (digital block,
       section 7). LVS of adc5 waits for the converter, row
       ``brief:adc5:top``.
   * - O5
     - At 8 samples per LSB a code of DNL +1.04 reads 1.00 and passes, and a
       2.9 mV code can read as missing.
     - minor
     - The resolution is quoted with the figure, the design aims at
       0.875 LSB, and the 64-sample ramp confirms before a release
       (section 6.5).
     - Unit tests of the DNL code with transitions 1/16 LSB either side of the
       limit, with the ``ramp`` bench. Pending row ``brief:adc5:top``.
   * - L1
     - A ladder anchored to gates puts T29 near 1.448 V at ss 85 C, so codes
       29 to 31 never appear on a ramp that ends at 1.425 V.
     - critical
     - Replica anchors are dropped, the ramp spans 6 LSB past each end of the
       range, and the ss and ff claim is corrected (sections 3.1, 4.4 and
       6.1).
     - ``ramp`` at every corner in CI, and at ss 27 C, ff 27 C and both
       crossings outside CI. Pending rows ``brief:adc5:top`` and
       ``brief:adc5:crossings``.
   * - L2
     - A NOR-type gate with its standby pfet beside the output leaks 43 to
       67 nA at ff 85 C, up to 0.67 uA for ten.
     - major
     - Standby pfets sit on the supply side of the stack, blocking pfets are
       long, and each block has a leakage budget (sections 4.3 and 4.7).
     - At the gate, the ``gate_standby`` bench of ``prims``, which read at
       most 0.023 nA for any gate at ff 85 C (threshold-gate study,
       section 6). On the 23 extracted gate cells wired as in the
       converter, ``make gates`` reads 1.49 nA in all at ff 85 C with PD
       high, once the boosters and driver stages that rest low draw their
       pfets at L = 0.35 um (gate cells, section 8). For the converter,
       the ``pd`` bench at ff 85 C printing current per supply. Pending
       rows ``brief:adc5:tgcomp`` and ``brief:adc5:top``.
   * - L3
     - With PD falling 0.2 ns before an edge, D is correct only at the fourth
       edge, and a frozen output passes when VIN did not move during PD.
     - major
     - One cycle of latency, a glitch-free clock enable, and PD clears the
       capture and output registers (sections 4.5 and 4.7).
     - ``wake`` bench with PD falling 0.2, 5.0 and 9.8 ns before an edge and
       VIN moved by at least 4 LSB during PD. Pending row ``brief:adc5:top``.
   * - L4
     - A half-width input device gives 0.2 to 0.47 V of offset, the search
       finds no trip point, and the run crashes instead of failing.
     - major
     - The search brackets over 0.6 V first and prints the bound as the
       figure when no crossing exists (section 6.1).
     - The fault ``dtcomp_half_width`` is caught by the offset row of
       ``signoff run signoff/adc5.toml``, and unit tests run the search in
       ngspice against a behavioural comparator tripping just past each end
       of the 0.3 V bracket (double-tail comparator, section 7).
   * - L5
     - The generators accept nfet_01v8 at W = 0.42 um and L = 20 um, which
       aborts at ss, and W = 0.36 or 0.39 um, which has no model.
     - minor
     - A size is accepted only if it simulates in all five model sections,
       and long weak devices are drawn as stacks (section 4.4).
     - Release 1 size check. The covering test is ``tests/test_sizes.py``,
       which must reject W = 0.42/L = 20 and W = 0.36/L = 8 and accept
       W = 0.45/L = 19.
   * - B1
     - Holding a replica within 2 mV under the ladder current takes 1.75 mA
       each, 6.3 mW for two, against 4 mW for the converter.
     - critical
     - Replicas are dropped, and the ladder budget for droop, kick, current
       and wake is a table (section 4.3).
     - ``power`` bench printing current per block and ``kickback`` bench at
       every corner. Pending rows ``brief:adc5:ladder``,
       ``brief:adc5:bench_kickback`` and ``brief:adc5:top``.
   * - B2
     - A replica near 1.32 V needs 27 to 30 ns to wake, so the first correct
       code comes at cycle 5.
     - critical
     - As B1, and the tap capacitors keep their charge through PD
       (section 4.3).
     - ``wake`` bench starting the taps from their PD state. Pending rows
       ``brief:adc5:ladder`` and ``brief:adc5:top``.
   * - B3
     - The probe puts adc5 at about 170 CPU minutes, over 85 minutes on
       2 cores against a 60-minute CI run.
     - critical
     - As O2, and a fault reruns only the row it targets (section 6.5).
     - One ``signoff run`` of adc5 on two cores with the wall time of each
       bench recorded. Pending rows ``brief:adc5:top`` and
       ``brief:adc5:fault_tap_short``.
   * - B4
     - With PD falling 0.5 ns before an edge, D is correct only after
       4 cycles, and PD falling while CLK is high passes a runt pulse.
     - major
     - One cycle of latency and a clock gate that passes no runt
       (section 4.5).
     - ``wake`` bench at ss with PD falling 0.5 ns before an edge, 0.5 ns
       after and mid-high. Pending row ``brief:adc5:top``.
   * - B5
     - At ff 85 C ten second-stage tail pfets leak 0.68 uA and the clock
       driver 0.24 uA, close to the 1 uA limit.
     - major
     - A leakage list of every device that blocks a supply, blocking pfets at
       L >= 0.35 um, and the clock stopped in its least-leaking state
       (sections 4.3 and 4.7).
     - ``pd`` bench at ff 85 C in CI and a crossing run at ff 85 C and 1.89 V,
       with the PD-open fault showing that the row can fail. The double-tail
       comparator as built leaks 262 nA at ff 85 C with CLK stopped low.
       The leakage list holds the gate cells so far (PD leakage list,
       section 2). Pending rows ``brief:adc5:top``,
       ``brief:adc5:crossings`` and ``brief:adc5:fault_pd_open``.

3. Second review
================

The second review of the architecture found five cases by reading the plan,
and it gave them no severity. All five concern parts that are not built yet,
namely the ladder, the converter benches and the track-and-hold. Only case 5
has been measured here, in part, by the threshold-gate study, and the other
figures in the table are the review's estimates. Each fix is written as a rule that the part's design will meet,
and no limit of the specification changes.

The five cases, the rules that answer them and the pending rows that carry
them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 7 30 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, as a rule for the part
     - Covered by
   * - Case 1
     - After a PD of 20 ms, 10 pA of leakage moves a tap by 100 mV, and with a
       42 ns time constant the taps need about nine cycles to settle
       (sections 4.3 and 6.1).
     - not graded
     - The taps settle within one cycle of PD falling after a PD of any
       length, held near their working level by a bleed path of about
       0.1 uA around the PD switches. The ``wake`` bench starts from the DC
       solution with PD high.
     - Not run. Pending row ``brief:adc5:ladder``.
   * - Case 2
     - A seam that moves the ladder after the gates lifts T31 to about
       1.49 V at ss 85 C, so codes 29 to 31 are out of range, yet the
       extended ramp finds all 32 (sections 2, 4.4 and 6.1).
     - not graded
     - Missing codes are counted only for VIN from 0.625 to 1.425 V, and the
       seam design trims the gates to the ladder, never the ladder to the
       gates.
     - Not run. Pending rows ``brief:adc5:top`` and
       ``brief:adc5:bench_seam``.
   * - Case 3
     - No bench steps VIN across the standby boundary between two samples,
       where CTL and eleven gates must settle within 10 ns (sections 4.2 and
       6.1).
     - not graded
     - The gate bank resolves a step across the standby boundary within one
       cycle. The ``alternate`` bench also steps between codes 3 and 20 and
       between codes 3 and 28 at every corner, and a wrong code fails a
       binding project row.
     - Not run. Pending row ``brief:adc5:top``.
   * - Case 4
     - Neither clock phase of the track-and-hold holds VIN from before rising
       edge n until 1.5 ns after it, and a 2 ns gate delay costs 2 LSB on a
       10 MHz full-scale sine (sections 4.5 and 5).
     - not graded
     - ``th`` holds from the falling edge until at least 2 ns after the next
       rising edge, and a bench runs ``th`` driving adc5 at 100 MS/s.
     - Not run. Pending rows ``brief:th:switch`` and ``brief:adc5:top``.
   * - Case 5
     - A NAND2 gate moves 250 to 300 mV from ss -40 C to ff 85 C, past the
       200 mV trim range, and no extracted run measures the seam at those
       crossings (sections 4.4 and 6.4).
     - not graded
     - The seam trim spans at least 300 mV plus the shift over 1.71 to
       1.89 V, and the ``seam`` bench runs on the extracted converter at
       ss -40 C and ff 85 C.
     - Measured for the gates only. From ss -40 C to ff 85 C gate_nand2
       moved 203 mV and gate_nand3 287 mV (threshold-gate study, section 4),
       so the case holds. The seam is not built. Pending rows
       ``brief:adc5:crossings`` and ``brief:adc5:bench_seam``.

4. Findings the review dropped
==============================

The design review of the architecture, section 4, found the drift between
NOR-type, inverter and NAND-type gates to be 7 to 15 mV at ss 85 C and
ff -40 C, under 1 LSB, so temperature alone does not put the standby boundary
at code 10 at risk. The threshold-gate study does not bear this out. Its
least-drift sizing moves 46 mV from -40 to 85 C at 0.875 V, a NOR-type level,
and 74 mV at 0.9 V, a NAND-type level (section 7 of the study), so the gates
on either side of the boundary part by 28 mV. CTL may move 37.5 mV against
them before the DNL passes 1 LSB. The finding is therefore kept open as a
rule for the control gate, which must hold CTL between T9 and T12 from -40
to 85 C, in the pending row ``brief:adc5:ctlgate``. The same boundary under
a fast input step is the subject of case 3 of the second review.

5. Seam scheme review
=====================

The seam scheme of the architecture, section 4.4, was reviewed once more
after the threshold-gate study had measured the gate drift (design review of
the architecture, section 5). In that scheme a replica of the C21 comparator
and a 6-bit trim code move the bottom of the double-tail ladder while its top
stays at T31. The plan already carries every fix, so each one below is a
rule for the part that will be built to it. Section numbers refer to the
architecture.

The five findings and the pending rows that carry their rules are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, as a rule for the part
     - Covered by
   * - S1
     - A 64-way transmission-gate tree fed node B from a trim string near
       1.1 V and carried the sub-ladder current. At ss -40 C each switch had
       under 0.1 V of overdrive, B rose to 1.15 or 1.2 V against a gate near
       1.055 V, and code 21 read about 4.5 LSB wide.
     - critical
     - The ladder is one string with a trim part at each end. One tap of
       each part is switched to its own rail with full gate drive, the two
       parts are scaled so that A holds by ratio while B moves, and no
       ladder switch sits at mid-rail (section 4.3).
     - The seam study, part 2, has run at schematic level with B, both
       switch drops and the trim margin at every corner and temperature and
       at the crossings ss -40 C and ff 85 C at 1.71 V. The switch drops stay
       within 31 mV of their rails and code 21 within 0.60 LSB (seam study,
       section 10). The drawn ladder has not been built. Pending rows
       ``brief:adc5:trim`` and ``brief:adc5:ladder``.
   * - S2
     - A 24 fC kick held to 0.5 LSB needs about 1.9 pF a tap, and the
       slowest mode of drained taps then needs R_seg of about 105 Ohm,
       0.43 mW in the sub-ladder alone. With 80 uA the middle taps were still
       0.3 V low at the first sample after PD.
     - major
     - The double-tail input pairs carry cross-coupled neutralisation
       devices, the string is sized for its slowest mode from drained taps
       at ss with high passives, the ladder takes at most 1 mW, and the wake
       bench starts from drained taps (sections 4.3 and 6.1).
     - The kick charge printed by the ``dt_offset`` and ``dt_delay`` benches,
       with and without neutralisation, has run. The crossed devices raise
       the kick from 39 to 47 fC behind the tap, because FN and FP both fall
       in every decision, so the taps still need about 3.8 pF (double-tail
       comparator, section 4.3). The seam study, part 2, sized the string at
       200 Ohm a segment, 0.405 mW at most. From drained taps it recovers
       in 7.77 ns at ss 85 C with high passives at the code that the loop
       holds there, but in 12.95 ns at ff 85 C with low passives at code 48,
       and 3.8 pF a tap would take 537 ns (seam study, section 11). The
       ``wake`` bench from drained taps at ss has not run. Pending rows
       ``brief:adc5:ladder`` and ``brief:adc5:top``.
   * - S3
     - The digital block stays on VDDD through PD to keep the trim code.
       Some 60 flops and 200 gates at L = 0.15 um take 0.5 to 0.7 uA of the
       1 uA PD row at ff 85 C, which the budget left out.
     - major
     - The PD row is split at ff 85 C into 0.6 uA for the digital block,
       0.2 uA for the analog part and 0.2 uA of margin. The block is planned
       at 500 cells, and if its Liberty estimate passes its share, every
       register but the trim code moves to a switched VDDD branch
       (section 4.7).
     - The Liberty leakage estimate of the signed-off digital block has run.
       It gives 1.12 uA at ff 85 C, past the 0.6 uA share, and one flop in
       ngspice leaks 13 to 22 times less than its Liberty figure (digital
       block, section 5.2). The switched branch is not built, and the
       ``pd`` bench at ff 85 C on the extracted block has not run. Pending
       rows ``brief:adc5:digital`` and ``brief:adc5:top``.
   * - S4
     - At the probe's cost, 424 cycles of transistor-level ramp with CAL
       and start-up took about 57 CPU minutes a corner, 85 minutes of wall
       time on two cores, before any other adc5 bench.
     - major
     - The digital block is kept to 500 cells, the extracted converter is
       timed at its real size on two cores before any adc5 bench is
       written, and the CI ramp drops to 4 samples per LSB with the design
       aim at 0.75 LSB where it does not fit (section 6.5).
     - The recorded wall time of each adc5 bench in a two-core run. Not run
       yet. Pending rows ``brief:adc5:digital`` and ``brief:adc5:top``.
   * - S5
     - The alternate bench used fixed levels. 1.12 V is code 19, and with
       the trim at ff -40 C, B is near 1.185 V and T25 near 1.271 V, so
       1.27 V reads code 24 and the row fails on every sample.
     - minor
     - Each level of the alternate bench is placed at the middle of its
       code as measured at the same corner in the same run, and wrong codes
       are counted against those transitions (section 6.1).
     - The ``alternate`` bench at every corner, with its levels printed. Not
       written yet. The seam study, section 3, shows how far the
       gate levels themselves move between the corners. Pending row
       ``brief:adc5:bench_alternate``.

6. Converter budgets review
===========================

Sections 4.2, 4.3, 4.7 and 4.8 of the architecture were revised once the
double-tail comparator, the seam study and the digital block had been
measured, and one more review read the revised plan (design review of the
architecture, section 6). Its findings enter this table with the parts
that carry them. Section numbers refer to the architecture.

The findings answered so far are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With 94 fF a tap the 46.9 fC kick dipped every tap by about 0.5 V,
       and 22 to 28 mV stayed on a tap at the next rising edge. Behind
       2.5 kOhm and 60 fF the trip point lay beyond -60 mV.
     - critical
     - Each double-tail comparator samples both inputs on equal nfet hold
       capacitors through pfet_01v8 switches that open before the tail
       conducts and close after the reset. Decision time is taken from the
       CLK pin, and the budgets are judged in periodic steady state with
       all ten clocked (section 4.3).
     - ``python3 -m mouse_ladder.studies.sampled`` on commit d56356a moves
       the sampled form's trip point by 0.31 mV behind 2.5 kOhm and 60 fF
       at tt, ss and ff, where the drawn cell trips past -40 mV, and a tap
       supplies 0.9 fC a cycle instead of 32 fC (double-tail comparator,
       section 8.2). ``python3 -m mouse_ladder.studies.trip_shift`` on
       commit 7ddde5b runs ten on the seam study's ladder at ss 85 C and
       ff 85 C: trip shifts of -1.56 to -3.12 mV, the last on the
       3.125 mV budget, 1.6 to 2.6 mV left on the taps at the next rising
       edge, and node B swinging 126 to 172 mV over a cycle (double-tail
       comparator, section 8.4). Both are schematic runs. The kickback bench on the extracted ladder
       is not written. Pending rows ``brief:adc5:dtcomp`` and
       ``brief:adc5:bench_kickback``.
   * - R4
     - Ten comparators used 1.34 of their 1.4 mW, which leaves about
       18 fF of clocked capacitance a comparator for longer clocked devices
       and the input switches.
     - minor
     - Supply-blocking devices are stacked under a static device where
       possible, and power is measured beside decision time and offset
       (section 4.7).
     - The same run gives the sampled form 142 fJ a decision more than the
       drawn cell on the schematic, past the 60 fJ of headroom, and 416 nA
       and 798 nA with CLK stopped low and high at ff 85 C, before any
       device is lengthened (double-tail comparator, section 8.5). Not yet
       met. Pending row ``brief:adc5:dtcomp``.
   * - R5
     - With CTL anywhere between T9 and T12, CTL at 0.922 V left code 11
       0.12 LSB wide (DNL -0.88), and CTL at T12 removed code 11.
     - minor
     - CTL is held between T9 + 0.125 LSB and T12 - 0.125 LSB, 0.853 to
       0.922 V at the nominal levels, and its distance to T10 and T11 is
       reported at every corner and crossing (section 4.2).
       Finding R8 of section 7 widens the guard to 0.25 LSB.
     - The gate-bank study reports CTL against T9 to T12 at the nine
       points and four crossings. CTL reads 0.8877 V at tt 27 C and keeps
       at least 0.95 LSB over T9 and 0.57 LSB under T12; it lies 0.04 LSB
       above T11 at ss -40 C (gate-bank study, section 8). On the extracted
       gate cells at tt, ss and ff, ``make gates`` keeps CTL at least
       1.17 LSB over T9 and 1.38 LSB under T12, and within 0.17 LSB of T10
       at ff (gate cells, section 7). The window's ends are tested just
       inside and just past them. The seam bench on the extracted cells has
       not run. Pending row ``brief:adc5:ctlgate``.

7. Gate cells after extraction review
=====================================

The first drawn gate column missed its settling aim after extraction, so
section 4.2 of the architecture was revised, and one more review read the
change (design review of the architecture, section 8). Its findings enter
the table below with the runs that cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7
     - The bank was sized on netlists without junction areas or wiring.
       After extraction C1 took 12.26 ns to settle at ss 85 C, against
       5 ns, and every cell missed in one direction.
     - critical
     - GATE is kept small: the gate is folded with GATE between its
       fingers, the standby device on GATE is a separate two-finger clamp
       of 0.42/0.15 um, the first of three booster stages stands against
       the clamp and is small, and slow gates get more current at the same
       W x L. The bank is sized again on the drawn cells, with levels read
       where GATE crosses the first stage and settling on the extracted
       column.
     - ``make gates`` on commit db68a79 settles every cell within 5 ns at
       ss 85 C but C1 falling (5.85 ns) and C11 rising (5.58 ns), after
       three tries of the drawn-bank study and the bare GATE columns (gate
       cells, section 9, and gate-bank study, sections 15, 19 and 20). The
       GATE net still carries 4.3 to 6.5 fF of wiring. Pending row
       ``brief:adc5:tgcomp``.
   * - R8, leakage
     - The small first booster stage of a NAND-type cell rests with its
       output low in PD, and a pfet_01v8 0.84/0.15 um there drew 27.1 nA at
       ff 85 C.
     - major
     - Every device of the chain that holds off a supply in PD is drawn at
       L >= 0.35 um, and all three stages stand on the PD leakage list.
     - The standby run of ``make gates`` on commit 10d7fbf lists all three
       stages of every cell, each blocking device at 0.35 um drawing
       0.002 to 0.012 nA alone at ff 85 C, and the column draws 1.33 nA
       (PD leakage list, section 2). The pd row of the converter has not
       run. Pending row ``adc5:spec:pd_current``.
   * - R8, window
     - The 5 ns aim used the whole half cycle, leaving nothing for the
       capture flop's setup, for CTL before a step across the standby
       boundary or for a code narrowed to 0.6 LSB.
     - major
     - The track-and-hold tracks for 2.5 ns after each rising edge and
       holds 7.5 ns before the next capture, the alternate bench steps VIN
       at that point, and the 5 ns aim at 0.5 LSB stays (architecture,
       sections 4.2, 5 and 6.1).
     - The alternate row at every corner. The bench is not written yet.
       Pending row ``brief:adc5:bench_alternate``.
   * - R8, CTL
     - CTL at T9 + 0.125 LSB leaves code 9 3.1 mV wide, which the CI ramp
       at 6.25 mV a sample finds in half of its phases only.
     - major
     - CTL is held between T9 + 0.25 LSB and T12 - 0.25 LSB, and its
       distance from T10 and T11 is reported at every point and crossing.
     - The drawn-bank study keeps CTL at least 0.93 LSB over T9 and
       0.40 LSB under T12 at every point and crossing (gate-bank study,
       section 17), and ``make gates`` on commit 10d7fbf at least 1.29 and
       1.42 LSB on the extracted cells at tt, ss and ff (gate cells,
       section 7). Both guards are tested just inside and just past
       0.25 LSB. The ramp is not written yet. Pending row
       ``adc5:spec:dnl``.
   * - R8, lag
     - The gates lag the sampled taps on the CI ramp by about 7.4 ns,
       0.09 LSB at code 21, which the seam budget did not hold.
     - major
     - The seam budget counts the lag per code, 0.64 LSB at code 21
       against 0.75 LSB (architecture, section 4.4).
     - The seam bench on the extracted converter. Not written yet.
       Pending row ``brief:adc5:bench_seam``.
