=================
Primitive library
=================

1. Design
=========

The primitive library ``prims`` holds the matched devices that the converter
is drawn from. Each primitive is a Python generator in ``mouse_ladder/primitives/``. It
takes sizes as arguments, checks them, and writes a Magic Tcl script for the
layout and an xschem schematic and symbol, which xschem netlists for LVS.
Devices are painted directly in Magic, with diffusion, poly, local
interconnect and contacts, so that the fingers of two devices can share one
strip of diffusion.

Every transistor row follows the same plan. Gate fingers of one width and
length alternate with source and drain columns on a single diffusion strip. A
dummy finger stands at each end of the row, with its gate and its outer
column tied to the body rail. Gates join in poly straps above or below the
row, and sources, drains and straps reach horizontal met2 buses through met1
columns. A tap ring closes around the whole row and carries the body net B on
li and met1.

The ladder segment is drawn on its own plan, described in section 6. Its
res_high_po units lie end to end on one poly strip, and each contact head
between two units is a tap.

2. Guard ring
=============

The guard ring is a ptap ring around an nfet row or an ntap ring in its
n-well around a pfet row. Its diffusion carries one row of contacts along the
centre line, with a closed li strap and a closed met1 strap on top, and its
met1 is labelled as the body port. The ring has the parameters below.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Parameter
     - Default
     - Meaning
   * - kind
     - ptap
     - ``ptap`` for an nfet row, ``ntap`` with n-well for a pfet row
   * - ring_width
     - 0.41 um
     - tap width, at least 0.41 um so that a contact keeps its enclosure
   * - contact_pitch
     - 0.5 um
     - contact pitch along each side, at least 0.36 um

A ring holds no device, so LVS has nothing to compare in a ring alone. The
ring is therefore signed off around the devices of every instance in
section 9, in the three widths 0.41, 0.6 and 0.8 um.

3. Clocked tail
===============

The clocked tail is one nfet_01v8 or pfet_01v8 with a number of fingers that
share diffusion, a gate strap above the row, and a dummy at each end. The
source and drain columns alternate, so with an odd finger count the column
beside the right dummy is a drain. Its parameters are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Parameter
     - Default
     - Meaning
   * - polarity
     - n
     - ``n`` for nfet_01v8, ``p`` for pfet_01v8
   * - w
     - 2.0 um
     - width of one finger
   * - l
     - 0.15 um
     - gate length
   * - fingers
     - 4
     - 1 to 32 fingers
   * - ring_width, contact_pitch
     - 0.41, 0.5 um
     - guard ring, as in section 2

The tail has the ports below. Each is a label on its met2 bus, except B,
which is the ring's met1.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - D
     - inout
     - drain, bus above the row
   * - G
     - in
     - gate, bus above the drain bus
   * - S
     - inout
     - source, bus below the row
   * - B
     - inout
     - body and dummy rail, the guard ring

4. Common-centroid input pair
=============================

The input pair is two matched devices, A on G1 and B on G2, in ABBA order on
one row, with the source shared between neighbouring fingers. A gates join
in a strap above the row and B gates in a strap below it, at equal distance
from the diffusion. Each ABBA group holds two fingers of each device, so the
finger count per device must be even. A dummy stands at each end, with its
inner column on D1. The pair takes the parameters of the clocked tail, with
the finger count counted per device and bounded to 2 to 32, and has the ports
below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - D1, D2
     - inout
     - drains of devices A and B
   * - G1, G2
     - in
     - gates of devices A and B
   * - S
     - inout
     - shared source
   * - B
     - inout
     - body and dummy rail, the guard ring

5. Cross-coupled latch pair
===========================

The latch pair is two devices whose gates cross to each other's drains.
Device A drains into D1 and is gated by D2, and device B drains into D2 and
is gated by D1. Fingers lie in groups of eight in the order AABBBBAA, each
pair of fingers sharing its drain column, so that both devices see the same
neighbours and D1 and D2 have the same number of columns. D1 rises to its
met2 bus above the row and D2 falls to its bus below it. The A gates are
strapped below the row and the B gates above it, and the source has a bus on
each side. Both gate straps span every device finger and every bus spans the
whole row, so the two drains meet the same wiring, one mirrored above the
other. The pair takes the parameters of the clocked tail, with the finger
count counted per device, a multiple of 4 from 4 to 32. Its ports are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - D1
     - inout
     - drain of device A and gate of device B
   * - D2
     - inout
     - drain of device B and gate of device A
   * - S
     - inout
     - shared source, a bus on each side of the row
   * - B
     - inout
     - body and dummy rail, the guard ring

6. Ladder segment
=================

The ladder segment is a run of res_high_po units of one width and length on
one poly strip, which runs up the layout. Each contact head between two
units is shared by both and is a tap, so a segment of N units has the taps T0
to TN. Every tap head carries an li and met1 pad, whether or not it is
brought out as a port. A separate dummy strip of one unit stands beyond each
end of the segment, 0.52 um from its end head, and both heads of each dummy
are tied to the ring in li. A ptap ring, 0.5 um from the poly, closes around
the whole. Magic extracts a unit's length as its body plus 0.16 um of the
heads, so the body is drawn 0.16 um shorter than the unit length, and the
extracted length equals the schematic's. The segment has the parameters
below.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Parameter
     - Default
     - Meaning
   * - width
     - 1.41 um
     - one of the kit's res_high_po widths, 0.35, 0.69, 1.41, 2.85 or 5.73 um
   * - length
     - 2.0 um
     - unit length as the kit's model counts it, at least 0.5 um
   * - units
     - 16
     - 1 to 64 units
   * - taps
     - none
     - inner taps brought out as ports, numbers from 0 to units
   * - ring_width, contact_pitch
     - 0.41, 0.5 um
     - guard ring, as in section 2

The segment has the ports below. Each tap port is a label on its met1 pad.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - T0, TN
     - inout
     - the two ends of the segment, always brought out
   * - Tk
     - inout
     - tap k, counted from T0, where k is listed in taps
   * - B
     - inout
     - substrate of every unit, dummy rail and guard ring

7. Threshold gate
=================

The threshold gate is an inverter, a NOR-type or a NAND-type gate whose k
inputs are all tied to VIN, with one standby input STBY. Its switching
threshold is set by k devices side by side against k devices in series. A
NOR-type gate has k parallel nfets from OUT to VSS and k series pfets from
OUT up to VDD, so it switches low in the input range. A NAND-type gate has
k parallel pfets from VDD to OUT and k series nfets from OUT down to VSS,
so it switches high. An inverter is a gate of either kind with k = 1.

Each gate holds two standby devices. In a NOR-type gate, STBY = 1 turns on
a standby nfet beside the parallel nfets, which pulls OUT to VSS, and turns
off a standby pfet at the supply end of the series stack, between VDD and
the first series pfet. In a NAND-type gate, STBY = 0 turns on a standby
pfet beside the parallel pfets, which pulls OUT to VDD, and turns off a
standby nfet at the ground end of the series stack. A standby pfet on the
supply side of its stack leaks far less than one beside the output, as
finding L2 of the design review of the architecture shows.

The nfets stand in one row inside a ptap ring on VSS, and the pfets in a
row above it inside an n-well with an ntap ring on VDD. Each row has a
dummy at both ends, tied to its rail. The parallel row alternates OUT and
rail columns, and the rail columns inside the row reach the ring in met1.
The series row shares bare diffusion between its fingers, from the standby
fingers at the rail column to the OUT column. VIN gates are strapped on
the side of each row that faces the other row and STBY gates on the far
side. OUT and VIN are joined between the rows in met2 on the left of the
cell, and STBY runs round its right side.

A weak device is long, and a long device at the narrowest width does not
simulate in every model section, as finding L5 of the same review shows.
Each device of the series stack, the standby device included, is
therefore drawn as a number of devices in series, given by ``stack``. The
series row then holds (k + 1) x stack fingers, at most 32. The gate has the
parameters below.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Parameter
     - Default
     - Meaning
   * - kind
     - nor
     - ``nor`` forces OUT to 0 with STBY = 1, ``nand`` forces OUT to 1
       with STBY = 0
   * - k
     - 1
     - 1 to 4 inputs, all on VIN
   * - wn, wp
     - 0.42, 2.0 um
     - width of every nfet and every pfet
   * - ln, lp
     - 1.0, 0.35 um
     - gate length of one drawn nfet and one drawn pfet
   * - stack
     - 1
     - drawn devices in series for each device of the series stack
   * - ring_width, contact_pitch
     - 0.41, 0.5 um
     - both guard rings, as in section 2
   * - lvt
     - False
     - True draws the VIN pfets as pfet_01v8_lvt, with lp of at least
       0.35 um

The gate has the ports below. VIN, STBY and OUT are labels on the met2
buses of the nfet row, and VDD and VSS are the met1 straps of the rings.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - VIN
     - in
     - input, the gates of all k input devices of both rows
   * - STBY
     - in
     - standby, active high for a NOR-type and active low for a NAND-type
       gate
   * - OUT
     - out
     - output
   * - VDD
     - inout
     - supply, pfet body and pfet dummies, the ntap ring
   * - VSS
     - inout
     - ground, substrate and nfet dummies, the ptap ring

With ``lvt`` set, the pfets whose gate is VIN are drawn as pfet_01v8_lvt.
These are the parallel pfets of a NAND-type gate and the series VIN pfets of
a NOR-type gate or inverter. The standby pfet and the pfet dummies stay
pfet_01v8. The option serves the upper levels. Section 7 of the
Threshold-gate study finds that from 0.825 V up the least drift of a gate in
pfet_01v8 from -40 to 85 C is about 50 mV or more, and section 8 that a
pfet_01v8_lvt pull-up cuts the drift of the NAND-type gates to between 15
and 37 % of its value. In the gth bench at tt, the reference pfet_01v8_lvt
of the two lvt instances below has a threshold of 0.25 V at 0.43/0.35 um and
0.40 V at 4/0.5 um, against 0.88 to 0.93 V for the pfet_01v8 of the other
gates.

Magic paints the type pfetlvt over the gate of each VIN pfet, and writes
the LVTN mask from it grown by 180 nm. Magic's rule lvtn.3a keeps an lvt
gate 360 nm from any other gate, and lvtn.3b keeps it 415 nm from one
across a source or drain. Where an lvt finger shares diffusion with a
pfet_01v8 finger, the column between them is therefore drawn 415 nm wide
instead of 290 nm, with its contacts and met1 centred in it. In a NAND-type
gate these are the rail column beside the left dummy and the column between
the last VIN pfet and the standby pfet. In a NOR-type gate or an inverter
they are the bare diffusion between the standby pfets and the VIN pfets and
the OUT column beside the right dummy. Every other column keeps 290 nm, so
gates without the option and the other primitives are drawn as before.
Drawn with 290 nm columns, an lvt NAND-type gate and an lvt inverter fail
both rules in the Magic DRC of signoff, and with 410 nm columns they still
fail lvtn.3b.

Besides the two instances below, 56 lvt gates were drawn in a scratch
configuration that is not kept in the repository, and they passed the DRC
and LVS of signoff. They cover NAND-type
gates with k from 1 to 4 and NOR-type gates with k from 1 to 3, wp of 0.42,
1, 2 and 4 um at lp of 0.35 and 0.5 um, wn of 0.42, 1 and 2 um, ln of 0.15,
0.5 and 1 um, and stacks of 1 and 2.

The first five instances below are a first sizing for the levels of the
architecture, section 2, with the NOR-types and the inverter below 0.875 V
and the NAND-types above 0.9 V. The two lvt instances are the gates C21 and C9
of the size table of the seam study, section 2.3. The threshold V_GTH is where OUT crosses 0.9 V in an
ngspice DC sweep of the schematic netlist at tt and 27 C. The areas and
wiring capacitances of the first five are the figures of
``signoff run signoff/prims.toml`` on commit a5342d9, where all five passed
DRC, LVS and extraction. Those of the lvt instances are the figures of
``signoff run signoff/prims.toml`` on commit cee40ab, which ended in
SIGNOFF PASS with all 23 instances clean in DRC, LVS and extraction.

.. list-table::
   :header-rows: 1
   :widths: 16 10 6 12 12 8 12 12 12

   * - Instance
     - Kind
     - k
     - wn/ln (um)
     - wp/lp (um)
     - Stack
     - V_GTH (V)
     - Area (um2)
     - Wiring (fF)
   * - gate_inv
     - nor
     - 1
     - 0.42/1.0
     - 2.0/0.35
     - 1
     - 0.791
     - 81.56
     - 10.68
   * - gate_nor2
     - nor
     - 2
     - 0.42/1.0
     - 2.0/0.35
     - 1
     - 0.724
     - 96.34
     - 13.21
   * - gate_nor3
     - nor
     - 3
     - 0.42/1.0
     - 1.5/0.35
     - 1
     - 0.677
     - 106.26
     - 13.86
   * - gate_nand2
     - nand
     - 2
     - 0.42/0.5
     - 2.0/0.25
     - 2
     - 0.945
     - 94.85
     - 13.62
   * - gate_nand3
     - nand
     - 3
     - 0.42/2.0
     - 4.0/0.25
     - 2
     - 1.054
     - 358.79
     - 25.80
   * - gate_nand2_lvt
     - nand, lvt
     - 2
     - 0.42/0.5
     - 0.43/0.35
     - 1
     - 1.149
     - 58.42
     - 10.75
   * - gate_inv_lvt
     - nor, lvt
     - 1
     - 4.59/1.0
     - 4.0/0.5
     - 1
     - 0.850
     - 125.49
     - 15.47

gate_nand3 is drawn with 0.6 um rings at a 0.4 um contact pitch, the others
with the defaults.

The gth and gate_standby benches name a gate by its kind, with the suffix
``_lvt`` for an lvt gate, so that the figures of gate_nand2_lvt read
nand2_lvt_vgth and nand2_lvt_idd_na. The reference pfet that feeds
equation (1) for an lvt gate is pfet_01v8_lvt of the gate's size. In the
run above, the least gain over all seven gates is 16.5 at ff, that of
gate_nand2_lvt, and the largest standby current is still that of gate_nand3.
Neither lvt instance draws more than 0.012 nA in standby at any corner.

The threshold-gate study measures these instances against equation (1) of
the paper over the corners and from -40 to 85 C, and sweeps their sizing.

8. Size checks
==============

A generator refuses a size that the kit cannot draw or that does not
simulate, and the error names the parameter. For transistors, a width below
0.42 um, a length below 0.15 um, or below 0.35 um for pfet_01v8_lvt, and a
value off the 5 nm grid are refused first. Every other size is run through a
one-device operating point at VGS = VDS = 0.9 V in each of the model
sections tt, ss, ff, sf and fs of the kit's combined library, and it is
refused unless all five give a drain current. The results are kept in
``build/cache/model_check.json``, so each size is simulated once. W = 0.42
um at L = 20 um, for example, fails at ss, and pfet_01v8_lvt at W = 0.42 um
and L = 30 um fails in all five sections.

The input pair refuses an odd finger count and the latch pair a count that
is no multiple of 4. The ladder segment refuses a width that is not one of
the kit's five, a length below 0.5 um or off the grid, a unit count outside
1 to 64, and a tap number outside 0 to the unit count.

The threshold gate names its own parameters, so a size drawn as its nfets
fails on ``wn`` or ``ln``. It also refuses a kind other than ``nor`` or
``nand``, a k outside 1 to 4, and a stack that is no whole number of at
least 1 or that puts more than 32 fingers in the series row. With ``lvt``
set, it checks pfet_01v8_lvt at wp and lp as well as pfet_01v8, which the
standby and dummy pfets use, and it refuses an lp below 0.35 um on ``lp``
before any model is run. An lvt that is neither True nor False is refused.

9. Instances
============

The instances in ``signoff/prims.toml`` cover small, converter-typical and
large sizes of both polarities, with one and several finger pairs, and four
ladder segments in four of the five widths. The threshold gates are listed
with their figures in section 7. The typical pair is the
8/0.5 um input device of the double-tail comparator, and the large pfet tail
is a PD switch at L = 0.35 um. All sixteen pass DRC, LVS and extraction. The
areas and wiring capacitances below are the figures of
``signoff run signoff/prims.toml`` in ``.ci/run`` on a clean clone of
commit 1d0b4ec.

.. list-table::
   :header-rows: 1
   :widths: 20 14 8 8 10 10 12 10

   * - Instance
     - Generator
     - W (um)
     - L (um)
     - Fingers
     - Ring (um)
     - Area (um2)
     - Wiring (fF)
   * - tail_n_small
     - clocked tail
     - 0.42
     - 0.15
     - 1 n
     - 0.41
     - 15.38
     - 1.16
   * - tail_n_typical
     - clocked tail
     - 2.0
     - 0.15
     - 4 n
     - 0.41
     - 28.84
     - 4.52
   * - tail_p_typical
     - clocked tail
     - 2.0
     - 0.15
     - 4 p
     - 0.41
     - 30.05
     - 9.47
   * - tail_p_large
     - clocked tail
     - 4.0
     - 0.35
     - 8 p
     - 0.6
     - 77.53
     - 22.38
   * - pair_n_small
     - input pair
     - 0.84
     - 0.15
     - 2 + 2 n
     - 0.41
     - 28.29
     - 3.97
   * - pair_n_typical
     - input pair
     - 2.0
     - 0.5
     - 4 + 4 n
     - 0.41
     - 72.08
     - 11.18
   * - pair_p_typical
     - input pair
     - 2.0
     - 0.5
     - 4 + 4 p
     - 0.41
     - 73.98
     - 22.42
   * - pair_n_large
     - input pair
     - 4.0
     - 1.0
     - 8 + 8 n
     - 0.8
     - 261.94
     - 35.29
   * - latch_n_small
     - latch pair
     - 0.42
     - 0.15
     - 4 + 4 n
     - 0.41
     - 33.14
     - 6.58
   * - latch_n_typical
     - latch pair
     - 1.0
     - 0.15
     - 4 + 4 n
     - 0.41
     - 36.82
     - 7.67
   * - latch_p_typical
     - latch pair
     - 1.0
     - 0.15
     - 4 + 4 p
     - 0.41
     - 38.17
     - 13.81
   * - latch_n_large
     - latch pair
     - 2.0
     - 0.3
     - 8 + 8 n
     - 0.6
     - 92.92
     - 18.62
   * - ladder_small
     - ladder segment
     - 0.35
     - 1.0
     - 4 units
     - 0.41
     - 66.77
     - 3.41
   * - ladder_typical
     - ladder segment
     - 1.41
     - 2.0
     - 16 units
     - 0.41
     - 283.93
     - 14.30
   * - ladder_long
     - ladder segment
     - 0.69
     - 10.0
     - 8 units
     - 0.41
     - 357.67
     - 6.82
   * - ladder_wide
     - ladder segment
     - 2.85
     - 4.0
     - 4 units
     - 0.6
     - 243.64
     - 5.71

10. Geometry tests
==================

The tests read each drawn layout back with KLayout, trace its nets from the
port labels, and check the matching rules below. In the run of ``make test``
by ``.ci/run`` on commit 1d0b4ec no instance failed any of them.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Rule
     - Check
   * - common centroid
     - the area-weighted gate centroids of G1 and G2, or of the two latch
       devices, agree within 5 nm in x and y
   * - mirrored wiring
     - D1, D2 and S of every pair and latch map onto themselves about the
       vertical centre line of the row, on poly, li, met1 and met2
   * - end dummies
     - the first and last gate of every row are on B, or on the row's rail
       in a threshold gate, and the lowest and highest resistor units have
       both heads on B
   * - dummy ties
     - each dummy gate and the diffusion outside it are on B, or on the
       row's rail
   * - taps on metal
     - every tap head of a ladder segment reaches met1, no two taps share
       a net, and each brought-out tap k is on the net Tk
   * - closed ring
     - the tap is one polygon with one hole, two in a threshold gate, and
       all diffusion, or all poly of a ladder segment, lies inside a ring
   * - standby at the rail
     - the series row of a threshold gate runs from its rail through the
       standby fingers and the VIN fingers to OUT, with bare diffusion
       between the fingers
   * - parallel row
     - every device of the parallel row of a threshold gate lies between
       OUT and the rail
   * - low-threshold gates
     - LVTN covers every VIN pfet of an lvt gate whole and touches no other
       gate, and a gate without the option has no LVTN
   * - lvt columns
     - a column is 415 nm wide where an lvt gate meets another gate and
       290 nm everywhere else

The low-threshold rules came with the lvt option and were not part of the
run on commit 1d0b4ec. They passed, with the whole suite of 491 tests, in
``python3 -m pytest -q tests`` on commit cee40ab. The same run also reads
the netlist that ``signoff extract`` writes for each lvt instance, which
must hold pfet_01v8_lvt on every VIN pfet and pfet_01v8 on the standby and
dummy pfets.

The schematic netlist of each threshold gate is also checked. Walked from
its rail, the series stack must meet the standby devices first and reach OUT
through the VIN devices, and a hand-made netlist with the standby pfet
beside the output must read otherwise. Only the VIN pfets may take the model
pfet_01v8_lvt, and only in an lvt gate. An ngspice DC sweep of VIN from 0 to
1.8 V at tt and 27 C must hold OUT within 50 mV of the forced level with
STBY in standby, and must swing OUT from rail to rail with STBY released.

The ladder rules are also run on layouts drawn wrong on purpose by the
tests. Floating dummy heads, two tap labels swapped and a tap pad removed are
each found.

11. Latch drain balance
=======================

``make balance`` reads the netlists that ``signoff extract`` writes for the
latch pairs and sums every capacitance on D1 and on D2, couplings counted
whole. The imbalance is the difference as a percentage of the smaller total,
and the limit is 2 %. The figures below are from ``make balance`` in
``.ci/run`` on commit 1d0b4ec.

.. list-table::
   :header-rows: 1
   :widths: 25 20 20 20

   * - Instance
     - D1 (fF)
     - D2 (fF)
     - Imbalance
   * - latch_n_small
     - 3.073
     - 3.051
     - 0.74 %
   * - latch_n_typical
     - 3.573
     - 3.550
     - 0.64 %
   * - latch_p_typical
     - 3.589
     - 3.566
     - 0.66 %
   * - latch_n_large
     - 9.434
     - 9.429
     - 0.05 %

The sums were compared once with an ngspice AC simulation of the extracted
capacitors of latch_n_typical in the balance tests, and agree within 0.1 %.

12. Ladder tap ratio
====================

``make taps`` holds each extracted ladder segment between 1.8 V on its top
end and 0 V on T0, with B at 0 V, and reads the voltage of one brought-out
tap and the current from the top end in an ngspice operating point at tt and
30 C, the nominal temperature of the resistor models. The hand calculation
takes the kit's sheet resistance of 325 ohm per square and head resistance
of 345.83 ohm um. The model narrows the body by 1 nm, adds 0.247 um to its
length and puts both heads into one resistor 0.156 um wider than the body,
so a 1.41 by 2 um unit is 518.29 ohm of body and 221.01 ohm of heads,
739.30 ohm in all. The tap voltage must lie within 0.5 % of the span of
k/N of it, and the current within 2 % of the hand value. A tap taken one
unit off moves tap 5 of 16 by 6.25 % of the span, and a missing unit moves
it by 2.1 % and the current by 6.7 %, so either fails. The figures below are
from ``make taps`` in ``.ci/run`` on commit 1d0b4ec.

.. list-table::
   :header-rows: 1
   :widths: 20 8 14 14 14 14

   * - Instance
     - Tap
     - V (V)
     - Ratio error
     - I (uA)
     - Current error
   * - ladder_small
     - T2
     - 0.90000
     - 0.0000 %
     - 229.573
     - 0.00 %
   * - ladder_typical
     - T5
     - 0.56250
     - 0.0000 %
     - 152.171
     - 0.00 %
   * - ladder_long
     - T4
     - 0.90000
     - 0.0000 %
     - 42.916
     - 0.00 %
   * - ladder_wide
     - T1
     - 0.45000
     - 0.0000 %
     - 750.538
     - 0.00 %

The agreement is exact to the printed digits because the extracted netlist
holds the kit's own devices at the drawn lengths and no wire resistance. The
check therefore proves the order and count of the units between the ports,
not the model. The tests also run it on written segments with a unit
missing, which fail.

13. Faults
==========

signoff plants each patch of ``tests/faults/`` in a copy of the project and
requires the check named below to fail. All three were caught in the run
on commit 1d0b4ec.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Patch
     - Fault
     - Caught by
   * - no_guard_ring
     - the row generator draws no guard ring, so the body port loses its
       label, and in a threshold gate VDD and VSS lose theirs
     - LVS
   * - latch_short_straps
     - the latch straps and buses cover only their own fingers, so D1 and
       D2 see different wiring
     - ``make balance``, over 2 %
   * - ladder_taps_shifted
     - every tap label of a segment below its top end sits one unit high
     - LVS
