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
offset row fails on it at -135.8 mV, |mean| + 3 sigma at tt. The search brackets over 0.6 V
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

8. Left open
============

The offset row is met with about a quarter of its limit to spare, and the
decision time with a fifth. The kick is larger than the ladder plan assumed,
as section 4.3 states. The cell's boundary is its drawn extent, and a column
of comparators will need about 340 nm between the n-well of one cell and the
tap ring of the next. CLKB couples 0.9 fF more to DP than to DN.
