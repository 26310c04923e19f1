==========================
Double-tail comparator
==========================

1. Design
=========

``dtcomp`` is the clocked comparator that makes the upper ten decisions of
the converter, C22 to C31, on the ladder taps T22 to T31 (architecture,
section 4.3). It is the double-tail comparator of "Design of Low Power 5-bit
Hybrid Flash ADC", section II.C and Fig. 2, assembled from the primitives
only, and it is the first cell of the converter's configuration
``signoff/adc5.toml``. INP takes VIN and INN takes the tap. OUT is high when
INP lies above INN.

The first stage is the common-centroid input pair on a clocked tail, with
precharge devices on its drains FN and FP. The second stage is a reset pair
gated by FN and FP, two cross-coupled latch pairs and a clocked pfet tail.
Two inverters buffer the second stage's outputs DP and DN into a hold latch
of two NAND gates, which keeps the decision through the reset phase. Each
input carries a neutralisation device crossed over to the other side's
drain (design review, finding S2). A clock inverter inside the cell makes
CLKB for the second-stage tail.

The cell's blocks are listed below. Widths are per finger, and each block
also holds the end dummies of its primitive.

.. list-table::
   :header-rows: 1
   :widths: 16 16 26 42

   * - Block
     - Primitive
     - Size (W/L um x fingers)
     - Nets
   * - pair
     - input pair, n
     - 1.0/0.5 x 10 per device
     - FN, FP, gates INP and INN, source TAIL1
   * - tail
     - clocked tail, n
     - 1.5/0.15 x 1
     - TAIL1 to VSS, gate CLK
   * - precharge
     - input pair, p
     - 1.0/0.15 x 2 per device
     - FP, FN to VDD, gates CLK
   * - neutral_p, neutral_n
     - clocked tail, n
     - 1.0/0.15 x 4 each
     - gate INP on FP, gate INN on FN
   * - reset
     - input pair, n
     - 0.5/0.5 x 16 per device
     - DP, DN to VSS, gates FN and FP
   * - latch_n
     - latch pair, n
     - 0.5/0.15 x 4 per device
     - DP, DN to VSS
   * - latch_p
     - latch pair, p
     - 1.0/0.15 x 4 per device
     - DP, DN to TAIL2
   * - latch_tail
     - clocked tail, p
     - 2.0/0.15 x 4
     - TAIL2 to VDD, gate CLKB
   * - clock_n, clock_p
     - clocked tail, n and p
     - 1.0/0.15 and 2.0/0.15 x 1
     - CLK to CLKB
   * - buffer_p, buffer_n
     - threshold gate, nor, k = 1
     - wn 1.0, wp 1.0, L 0.15
     - DP to SP and DN to SN, standby held at VSS
   * - hold_out, hold_outb
     - threshold gate, nand, k = 1
     - wn 2.0, wp 1.5, L 0.15
     - OUT = NAND(OUTB, SP), OUTB = NAND(OUT, SN)

The generator ``mouse_ladder/cells/dtcomp.py`` lists the blocks and writes
the schematic from the primitives' own schematics. The layout is placed and
wired by ``mouse_ladder/cells/floorplan.py`` from the same block list, by
separate code, so that LVS compares two descriptions.

2. Ports
========

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Description
   * - INP
     - input
     - VIN, 1.15 to 1.40 V in the converter
   * - INN
     - input
     - the ladder tap, 1.15 to 1.40 V
   * - CLK
     - input
     - 100 MHz, decides on the rising edge, resets while low
   * - OUT, OUTB
     - output
     - the decision, held from the end of the decision to the next one
   * - VDD, VSS
     - supply
     - 1.8 V and ground

3. Operation
============

While CLK is low both tails are off, the precharge devices hold FN and FP
at VDD, and the reset pair holds DP and DN low. The buffers then hold SP
and SN high, and the hold latch keeps its state.

At the rising edge the first-stage tail turns on and FN and FP fall, the
side with the higher input faster. The second-stage tail turns on through
CLKB, and as FN and FP fall the reset devices let DP and DN rise. The side
whose drain falls first rises first, and the latch pairs regenerate the
difference. If INP lies above INN, DP rises, SP falls and OUT is set high.
At the falling edge the comparator resets, and OUT holds until the next
decision differs.

4. Results
==========

Every figure in this section is on the extracted netlist of commit
34dfa73, from ``signoff run signoff/adc5.toml`` and, where a row names ss or
ff under mismatch, from ``signoff sim signoff/adc5.toml dt_offset --corner
ss --samples 40`` and its ff twin. The corners are those of the converter's
specification, ss at 85 C with high passives and ff at -40 C with low
passives, all at 1.8 V.

4.1 Binding rows
----------------

The two rows that belong to the comparator alone are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 12 18 18 18

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - offset, \|mean\| + 3 sigma, 40 samples (mV)
     - 18
     - 12.2
     - 13.1
     - 12.4
   * - mean and sigma of the offset (mV)
     -
     - 0.16 and 4.02
     - -0.39 and 4.23
     - 0.86 and 3.84
   * - offset without mismatch (mV)
     -
     - -0.55
     - -1.14
     - 0.26
   * - decision time, 5 mV about the trip point (ns)
     - 1.5
     - 1.01
     - 1.21
     - 0.86

``signoff run`` judges the offset row at tt only, because it draws the
mismatch samples at the typical corner. The ss and ff columns come from the
``signoff sim`` runs named above, on the same extracted netlist and the same
bench.

4.2 Figures for the ladder and power budgets
--------------------------------------------

The benches also print the figures below, which the ladder and power
budgets of the architecture, section 4.3, take. The kick is the charge that
the comparator draws from INN from the rising edge to the falling edge. The
``dt_offset`` bench reads it from an ideal source at 1.275 V and zero
differential, and the ``dt_delay`` bench at the pin behind the tap, the
largest over its three common modes. The input capacitance is read with CLK
low, the state in which a tap sees the comparator between decisions.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - kick, ideal source at 1.275 V (fC)
     - 42.3
     - 42.4
     - 42.1
   * - kick behind the tap, largest (fC)
     - 46.9
     - 46.9
     - 46.8
   * - input capacitance (fF)
     - 31.1
     - 30.8
     - 31.4
   * - energy per decision at 100 MHz (fJ)
     - 1343
     - 1409
     - 1258
   * - trip point under the tap, furthest from zero (mV)
     - -3.2
     - -3.4
     - -2.9

Ten comparators at 100 MHz take about 1.35 mW at tt, a third of the 4 mW
active power row. A kick of 47 fC held to the ladder's droop budget of half
an LSB needs about 3.8 pF on each tap.

4.3 Neutralisation
------------------

The table below compares the cell with a copy drawn with ``neutralised =
False``, outside the specification. The extracted columns come from the
same benches run by ``signoff sim`` on a copy of the project whose instance
table draws the comparator without the two neutralisation devices. The
schematic columns come from ``python3 -m mouse_ladder.studies.kick``,
which runs the delay bench on both schematics.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure at tt
     - neutralised, extracted
     - without, extracted
     - neutralised, schematic
     - without, schematic
   * - kick behind the tap (fC)
     - 46.9
     - 38.9
     - 36.8
     - 31.0
   * - input capacitance (fF)
     - 31.1
     - 24.8
     - 13.9
     - 10.9
   * - energy per decision (fJ)
     - 1343
     - 1213
     - 775
     - 725
   * - decision time (ns)
     - 1.01
     - 0.96
     - 0.55
     - 0.53

The neutralisation devices raise the kick by about a fifth instead of
lowering it. In a double-tail first stage FN and FP both fall to VSS in
every decision, so a device crossed over from one input to the other side's
drain adds to the common-mode charge that a tap supplies, and cancels only
the difference between the two sides. The plan's expectation that crossed
devices let the taps do with little capacitance does not hold for this
comparator. The taps need the capacitance that the kick above sets, and a
form of neutralisation that cancels common-mode charge is an open proposal
on the pending row ``brief:adc5:ladder``.

5. Layout
=========

The cell is one column of rows, bottom to top: tail, input pair, a channel
for the INP and INN leads, the neutralisation devices, precharge, reset,
latch_n with clock_n, latch_p, latch_tail with clock_p, the buffers and the
hold latch. Matched blocks that share a row are drawn mirrored, and matched
nets run on trunks mirrored about the centre line. VSS and VDD are 2 um
met4 rails at the left and right edges, INP and INN enter on met3 at the
left, OUT and OUTB leave on met3 at the right, and CLK runs the full height
so that a column of comparators can share it. The cell measures 2105 um²
and carries 204 fF of extracted wiring capacitance.

6. Special cases
================

The first decision after the operating point starts with the pair's common
source near VCM - VT instead of near VSS. During sizing its trip point under
the tap lay up to 6 mV from that of the decisions after it, at ss. The delay
bench therefore measures the third and fourth decisions, and its trip search
reads the second of two.

The kick through the tap moves the trip point from the -0.55 mV that the
ideal sources give to -3.2 mV at tt (table 4.2), so the delay bench finds
the trip point under the tap first and places its 5 mV of overdrive about
it. The ``dt_offset`` bench uses ideal sources and
measures the comparator alone.

An ABBA row has one more drain column on D1 than on D2. The input pair
drains D1 into FN and the precharge pair into FP, so that the two extra
columns face each other, and the input and reset pairs use narrow fingers,
so that the extra column is small. The reset pair's extra column stays on
DP. Without mismatch the offset is within 1.2 mV at every corner.

The hold latch loads DP and DN differently in each of its two states. Driven
straight from DP and DN, it gave the comparator a hysteresis of some
millivolts, so the buffers stand between them.

7. Faults and tests
===================

The planted fault ``tests/faults/dtcomp_half_width.patch`` draws the INN
device at half the width of the INP device, each in a row of its own. The
offset row fails on it at -135.8 mV, \|mean\| + 3 sigma at tt. The search brackets over 0.6 V
first and prints the bound where no crossing exists, so a grossly
unbalanced pair fails the row by value (design review, finding L4).

``tests/test_decision.py`` holds the tests of the bench code. It runs the
offset search in ngspice against a behavioural comparator with trip points
inside and just past each end of the bracket and with a swapped sense. It
checks the worst picks in both orders, missing and garbled bench lines, and
the charge figures against a hand value. It compares the bisected offset of
one mismatch sample with a slow differential ramp on the same netlist, and
the decision-time difference between 5 mV and 0.5 mV with the latch time
constant C/gm at its balanced point.

8. Sampled inputs
=================

8.1 Design
----------

The plan samples both inputs of each double-tail comparator, so that the
taps never carry the decision's charge (architecture, section 4.3, and
design review, R1). ``dtcomp.Params(sampled=True)`` draws that form from
the same primitives. It is sized at schematic level in this section and
is not yet the cell that ``signoff/adc5.toml`` signs off.

Each input reaches the pair through a pfet_01v8 switch onto a hold node,
HP behind INP and HN behind INN, and each hold node carries an nfet
capacitor to VSS. The switch gate SWG is the NAND of CLKB and CLKDB, where
CLKDB is CLKB delayed by two inverters at L = 0.5 um. When CLK rises, CLKB
falls and SWG rises one gate later, which opens both switches. The tail
stands in series with an enable device whose gate is SWG, so the first
stage conducts only once CLK and SWG are both high, and the decision's
charge comes from the hold capacitors. When CLK falls the tail turns off at
once and the reset returns that charge to the hold nodes. SWG falls and
closes the switches only when CLKDB rises, 0.42 ns after CLK falls at tt
and 0.49 ns at ss 85 C. SWG opens the switches 0.10 ns after CLK rises at
tt. The neutralisation devices are dropped, since the
hold capacitors take the common-mode charge that they could not cancel.

The blocks that the sampled form adds or changes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 16 26 42

   * - Block
     - Primitive
     - Size (W/L um x fingers)
     - Nets
   * - switch_p, switch_n
     - clocked tail, p
     - 2.0/0.15 x 1
     - INP to HP and INN to HN, gate SWG, body VDD
   * - capacitor_p, capacitor_n
     - clocked tail, n
     - 5.0/1.0 x 5
     - gate on HP and on HN, source and drain VSS
   * - tail
     - clocked tail, n
     - 3.0/0.15 x 1
     - TAIL1 to TAILS, gate CLK
   * - enable
     - clocked tail, n
     - 3.0/0.15 x 1
     - TAILS to VSS, gate SWG
   * - sample
     - threshold gate, nand, k = 1
     - wn 2.0, wp 2.0, L 0.15
     - SWG = NAND(CLKB, CLKDB)
   * - delay_1, delay_2
     - threshold gate, inverter
     - wn 0.42, wp 0.84, L 0.5
     - CLKB to DELAY1 to CLKDB
   * - clock_n, clock_p
     - clocked tail, n and p
     - 1.5/0.15 and 3.0/0.15 x 1
     - CLK to CLKB

The tail and the enable device are each twice the old tail, so that the
stack keeps its current. In an earlier run of the same study a stack of
4.5 um devices decided 0.06 ns faster at ss but spread the offset from
4.44 to 5.05 mV one sigma, because the first stage then integrates for
less time.

8.2 Schematic table
-------------------

``python3 -m mouse_ladder.studies.sampled`` on commit d56356a runs the cell
of sections 1 to 7 and the sampled form on their schematics at the
converter's corners. Decision time, energy and the tap capacitance come
from the delay bench of section 4, and the offset from the offset bench
over 40 mismatch samples of the corner's mismatch library. The trip shift
is the trip point with INN behind 2.5 kOhm and 60 fF, the hardest network
of the plan's probe, less the trip point on ideal sources, each found in
periodic steady state at the fifth decision with the bisection of the
delay bench. The charge is what each input pin takes in while its switch
is closed, and for the unsampled cell while CLK is high. The results are
listed below.

=================  ======  ==========  ==========  ============  ===========  =======  =======  ===========  ==========
Cell and corner    tdec    Trip (mV)   Shift (mV)  Offset mean,  Offset,      VIN q    Tap q    Energy (fJ)  Tap C (fF)
                   (ns)                            sigma (mV)    bound (mV)   (fC)     (fC)
=================  ======  ==========  ==========  ============  ===========  =======  =======  ===========  ==========
unsampled, tt      0.548   1.17        < -41       1.74, 4.07    13.94        32.40    32.41    726.0        13.9
unsampled, ss      0.660   1.02        < -41       1.71, 4.24    14.43        32.47    32.47    761.3        13.6
unsampled, ff      0.470   1.17        < -41       1.79, 3.89    13.45        32.13    32.14    675.8        14.3
sampled, tt        0.632   1.17        +0.31       2.18, 4.23    14.87        0.87     0.87     866.7        216.3
sampled, ss        0.754   1.17        +0.31       2.17, 4.44    15.49        0.91     0.91     903.7        214.5
sampled, ff        0.547   1.33        +0.31       2.24, 4.02    14.30        0.79     0.79     808.3        218.5
=================  ======  ==========  ==========  ============  ===========  =======  =======  ===========  ==========

Behind the network the unsampled cell trips past the 40 mV bracket of the
search, as the plan's probe found. The sampled form moves by 0.31 mV, two
steps of the bisection, against the 3.125 mV budget, and the charge that a
tap supplies falls from 32 fC a decision to 0.9 fC. The decision time
grows by 0.09 ns at ss, the offset bound by 1.06 mV, and the energy by
142 fJ. The tap sees 215 fF with CLK low, where it saw 14 fF.

The other figures of the same run are listed below.

========================================================  ==========  ==========
Figure                                                    Unsampled   Sampled
========================================================  ==========  ==========
area estimate (um2)                                       2083        3173
hold node less VIN after the step to code 28, ss 85 C     ..          -2.59 mV
hold node after the step back to code 3, ss 85 C          ..          0.918 V
supply current, CLK stopped low, ff 85 C                  264.1 nA    416.4 nA
supply current, CLK stopped high, ff 85 C                 718.5 nA    797.6 nA
========================================================  ==========  ==========

The area is the drawn cell's area scaled by the ring areas of each cell's
blocks drawn alone, and half of the growth is the two hold capacitors. VIN
steps at a rising edge, and the hold node is read at the next one, so the
switch has the reset phase alone to follow it. After the step up it stays
within the 3.125 mV of the plan. After the step down the pfet switch loses
its drive near 0.9 V and HP stops at 0.918 V, which is 257 mV under T22, so
every comparator still decides low, as the plan expects below the taps.

8.3 Hand checks
---------------

Four figures of the same run were compared once with a hand figure or a
second simulation, as listed below.

=====================================  ===============================================  ==========  ======
Figure                                 Hand or second run                               Value       Run
=====================================  ===============================================  ==========  ======
trip on ideal sources, tt              offset bench without mismatch, one decision      1.28 mV     1.17 mV
tap capacitance, tt                    8.32 fF/um2 of gate oxide over 25 um2            208 fF      216 fF
charge a tap takes a cycle, tt         half the switch's channel, 8.32 fF/um2 x 0.3     1.03 fC     0.87 fC
                                       um2 x (1.275 - 0.45) V
hold node after the step up, ss        625 mV x exp(-4.4 ns / (3.43 kOhm x 216 fF))     1.6 mV      2.6 mV
=====================================  ===============================================  ==========  ======

The switch's 3.43 kOhm is an operating point of the pfet alone at ss 85 C
with 1.3375 V on its source and 10 mV across it, and 4.4 ns is the time
from SWG's fall at ss to the next rising edge. That check agrees only to a
factor of 1.6, since the switch is not linear over the first part of the
step.

8.4 Ten comparators behind the ladder
-------------------------------------

``python3 -m mouse_ladder.studies.trip_shift`` on commit 7ddde5b puts ten
sampled comparators on T22 to T31 of the seam study's trimmed string, in
place of its tap loads, at the code that the loop settles on, and clocks
them together in periodic steady state (seam study, section 11). It
bisects the trip of C22, C26 and C31, the comparators by VIN at 1.15,
1.275 and 1.40 V, with all ten running, and subtracts the trip of the same
comparator alone on an ideal source at its tap's voltage. The trip shifts
are listed below in mV.

=====  ================================  ================================
Gate   ss 85 C, high passives, code 32   ff 85 C, low passives, code 48
=====  ================================  ================================
C22    -3.12                             -2.34
C26    -2.50                             -1.72
C31    -1.72                             -1.56
=====  ================================  ================================

Every shift is negative, and C22 at ss lies on the 3.125 mV budget within
the bisection's 0.16 mV. The same run reads every tap just before the
rising edge that follows five decisions, against the string's operating
point with the switches closed, at VIN of 1.15, 1.275 and 1.40 V. The taps
stand 1.6 to 2.3 mV low at ss and 2.2 to 2.6 mV low at ff, within the 6.25
mV of the kickback row. The shifts have the sign and about the size of what
stays on the taps. Node B, which carries no comparator, swings by 126 to
129 mV over a cycle at ss and 168 to 172 mV at ff. At ss and 1.275 V it is
highest 0.17 ns after a rising edge and lowest just after the switches
close, so the switches' edges kick the taps next to it. That breaks the
plan's aim that B stay free of kicks, since the replica reads it.

8.5 What stays open
-------------------

The sampled form is not laid out, so none of its figures is extracted. Its
decision time at ss is 0.754 ns on the schematic against 0.660 ns for the
unsampled cell, whose extracted figure is 1.21 ns, so the 1.5 ns row will
be tight after extraction. Its energy is 142 fJ over the unsampled cell's
on the schematic, and the comparator line of the power budget has about 60
uW, 60 fJ a decision, of headroom (architecture, section 4.8). Its supply
current with CLK stopped is 416 nA low and 798 nA high at ff 85 C, against
20 nA a cell (architecture, section 4.7). With CLK low most of it flows
through SWG's NAND pfets, the hold latch's pfets and the second-stage tail,
all at L = 0.15 um. A probe outside the project's code drew SWG's NAND
pfets, every device of the hold latch, the second-stage tail, the buffers'
nfets and the clock inverter's nfet at L = 0.35 um with the same W/L. It
cut the current with CLK low to 62 nA but slowed the decision at ss to 1.17
ns on the schematic. Among those devices the clock inverter's nfet and
SWG's NAND pfet switch on at the rising edge, on the path from CLK to the
tail. Stacking them under a static PD device, which needs a PD port on the
cell, is the plan's other way (architecture, section 4.7). The layout and
the redraw for leakage are the steps that follow. The recovery with the new
tap load, the kicks on node B and the tap residual that brings C22 to the
trip-shift budget are open too. They stand in the pending row
``brief:adc5:dtcomp``.

9. Left open
============

The offset row is met with about a quarter of its limit to spare, and the
decision time with a fifth. The kick is larger than the ladder plan assumed,
as section 4.3 states. The cell's boundary is its drawn extent, and a column
of comparators will need about 340 nm between the n-well of one cell and the
tap ring of the next. CLKB couples 0.9 fF more to DP than to DN. The cell
leaks 264 nA with CLK stopped low and 719 nA with it high at ff 85 C, and
the sampled form of section 8, which the plan asks for, is sized on its
schematic only.
