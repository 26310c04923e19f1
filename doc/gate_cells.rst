==========
Gate cells
==========

1. Design
=========

The gate cells make the lower 21 decisions of the converter and control
which half of them is active (architecture, sections 4.2 and 4.4). Each
``tgcomp_k`` is the threshold gate of level T(k) from the size table of the
gate-bank study, followed by a gain booster, so that OUT is high when VIN
lies above T(k). ``ctlgate`` is the control gate CTL at the middle of code
10 with its own standby and the driver of the bank's two standby nets.
``replica`` is ``tgcomp_21`` drawn by the same generator call, with its
input named B for the seam node.

Every cell is built from the threshold-gate, clocked-tail and guard-ring
primitives only. ``mouse_ladder/cells/instances.py`` reads the size table
(``mouse_ladder/studies/gate_sizes.toml``) and makes one generator call per
level, ``mouse_ladder/cells/tgcomp.py`` and ``mouse_ladder/cells/ctlgate.py``
list the blocks and write the schematics, and
``mouse_ladder/cells/column.py`` places and wires them. All 23 cells are
listed in ``signoff/adc5.toml`` beside ``dtcomp``.

The gate's output node GATE sets the settling time, because the gate's
small net current near its level slews it from a rail to the first booster
stage's switching point (architecture, section 4.2). The cells keep it
small in five ways. The gate is folded into two half-width fingers with
GATE between them, so that its drain diffusion is shared, and the end
dummies of each row sit against source terminals. The GATE column between
the fingers carries li alone over the diffusion and meets m1 at one mcon
on the end facing its bus, so that no m1 runs beside the m1 of the rail
columns along the finger. Its parallel standby
device is not part of the gate but a separate clamp of two 0.42/0.15 um
fingers, the narrowest that holds GATE in standby, whose drain alone faces
the gate. The first booster stage stands against the clamp and the gate,
so that GATE runs from one to the next in straight m2 along the device
rows. The booster is a chain of three inverters, and the first is small.

Each booster stage of the table is drawn as a plain inverter. Where a
stage's output rests low in PD its pfet holds off VDD, and where it rests
high its nfet holds off VSS. That device is drawn at L = 0.35 um, the
plan's length for devices that block a supply (architecture, section
4.7), and the size table already gives every stage so. A DC sweep of the
two first stages alone at ss 85 C, an ngspice probe outside the project's
code, put both switching points at 0.80 V. GATE leaves standby rising from
VSS in the NOR-type cells and falling from VDD in the NAND-type cells, so
the NAND-type release swings GATE by 1.0 V and the NOR-type one by 0.8 V.

The blocks of the cells are listed below, with widths per device in um.

.. list-table::
   :header-rows: 1
   :widths: 14 14 32 40

   * - Cell
     - Block
     - Primitive and size
     - Nets
   * - ``tgcomp_1`` to ``tgcomp_10``
     - gate
     - NOR-type threshold gate of the table, inverter kind, folded, with
       its series standby pfet
     - VIN to GATE, standby STBY
   * -
     - clamp
     - clocked tail, nfet, two fingers of 0.42/0.15
     - GATE to VSS, gate STBY
   * -
     - stage1, stage2, stage3
     - inverters n 0.84/0.35 p 0.42/0.15, n 0.84/0.15 p 1.68/0.35,
       n 1/0.35 p 2/0.15
     - GATE to STAGE1 to STAGE2 to OUT
   * - ``tgcomp_11`` to ``tgcomp_21``, ``replica``
     - gate
     - NAND-type threshold gate of the table, nand2 kind, folded, with its
       series standby nfet
     - VIN (B) to GATE, standby STBY
   * -
     - clamp
     - clocked tail, pfet, two fingers of 0.42/0.15
     - GATE to VDD, gate STBY
   * -
     - stage1, stage2, stage3
     - inverters n 0.42/0.15 p 0.84/0.35, n 0.84/0.35 p 1.68/0.15,
       n 1/0.15 p 2/0.35
     - GATE to STAGE1 to STAGE2 to OUT
   * - ``ctlgate``
     - gate
     - NOR-type gate of the table, folded, pfet_01v8_lvt pull-ups, with its
       series standby pfet
     - VIN to GATE, standby PD
   * -
     - clamp
     - clocked tail, nfet, two fingers of 0.42/0.15
     - GATE to VSS, gate PD
   * -
     - booster
     - inverter, n 0.42/0.35 p 0.42/0.15
     - GATE to CONTROL
   * -
     - drive
     - inverter, n 1/0.15 p 4.67/0.35
     - CONTROL to CONTROLB
   * -
     - lower_1, lower_2
     - inverter, n 4.67/0.35 p 4/0.15, each half folded
     - CONTROLB to LOWER
   * -
     - upper_1, upper_2
     - one-input NOR gate, n 1/0.15 p 9.33/0.35, each half folded
     - CONTROLB to UPPER, standby PD

The drive stage is the table's first driver stage. LOWER gets the table's
whole last stage, and UPPER half of it, because the eleven NAND-type gates
that it holds have under half the standby gate area of the ten below.
From GATE to LOWER the control gate also has three stages.

2. Ports
========

The ports of ``tgcomp_k`` and ``replica`` are listed below, in their order
along the left edge from the top.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Description
   * - VIN (B in ``replica``)
     - input
     - the converter input, or node B of the ladder for the replica
   * - STBY
     - input
     - standby, active high in C1 to C10 and active low in C11 to C21 and
       the replica
   * - OUT
     - output
     - T(k), high when the input lies above the level
   * - VDD, VSS
     - supply
     - 1.8 V and ground, m4 rails along the left and right edges

The ports of ``ctlgate`` are listed below, in the same way.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Description
   * - VIN
     - input
     - the converter input
   * - PD
     - input
     - power-down, active high
   * - LOWER
     - output
     - standby of C1 to C10, high when VIN lies above CTL and in PD
   * - UPPER
     - output
     - standby of C11 to C21, low when VIN lies below CTL and in PD
   * - VDD, VSS
     - supply
     - as above

3. Operation
============

When VIN lies below CTL, CONTROL and LOWER are low and C1 to C10 decide,
while UPPER holds C11 to C21 in standby with OUT low. When VIN lies above
CTL, LOWER holds C1 to C10 in standby with OUT high, and C11 to C21 decide.
PD forces the CTL gate's output low through its own standby input, so
CONTROL and LOWER go high, and the last stage of UPPER pulls UPPER low
through its standby input. Every gate of the bank is then in standby. The
replica is released by PDB, which the converter top is to provide.

The standby levels of the three cases are listed below.

=============  =======  =======  =====================  =====================
Case           LOWER    UPPER    C1 to C10              C11 to C21
=============  =======  =======  =====================  =====================
VIN below CTL  low      low      decide                 standby, OUT low
VIN above CTL  high     high     standby, OUT high      decide
PD             high     low      standby, OUT high      standby, OUT low
=============  =======  =======  =====================  =====================

4. Column
=========

The cells stand in one column ordered by level, with the VIN bus along its
left edge. Each cell has its own ptap ring tied to VSS where the VSS rail
crosses it, an m4 VSS rail along its left edge and an m4 VDD rail along its
right edge, both over the full height. Every cell takes the height of the
tallest cell of the bank, at least 25.8 um, with its port slots and ring,
so the rails of stacked cells join by abutment. The signal ports leave the
left edge in m3 at the same heights in every cell, one slot each, counted
down from the top in the order of section 2. With the committed table the
tallest cell is ``tgcomp_2``, whose 31.99 um nfet stands in two folded
halves, and the pitch, the outer height of the ring, is 29.9 um. The p+
implant of the ring reaches 0.125 um past it at the top and the bottom,
so the cells' GDS boxes below are 30.15 um tall and stacked cells overlap
on that implant.

The cell sizes of the layouts that ``signoff run signoff/adc5.toml`` signed
off in DRC and LVS on commit db68a79 are listed below.

====================  ===========  ===========  ============
Cell                  Width (um)   Height (um)  Area (um2)
====================  ===========  ===========  ============
``tgcomp_1``          25.26        30.15        761.59
``tgcomp_2`` to 9     23.10        30.15        696.47 each
``tgcomp_10``         23.56        30.15        710.33
``tgcomp_11`` to 21   24.61        30.15        741.99 each
``ctlgate``           42.73        30.15        1288.31
``replica``           24.61        30.15        741.99
column, 23 cells      42.73 most   687.95       17235.87 in all
====================  ===========  ===========  ============

``ctlgate`` is the one wide cell, and it stands between C10 and C11 by its
level.

5. Cells
========

Every figure of sections 5 to 9 is on the extracted cells of commit
db68a79. The levels, CTL margins, standby currents and settling times come
from ``make gates``, which extracts the cells with ``signoff extract`` and
runs ``python3 -m mouse_ladder.measure.gates``. The mismatch row comes from
``signoff run signoff/adc5.toml`` on the same commit. The GATE figure is
all the extracted capacitance of the GATE net other than that of the
devices themselves, summed by the drawn-bank study's ``gate_wiring`` over
the netlists of that ``make gates`` run. Sigma is the drawn-bank study's,
from the try whose sizes the table holds (gate-bank study, section 16), the
one-sigma spread of the cell with its whole booster chain over 40 tt_mm
samples. The standby current is at ff 85 C with PD high, the
largest of VIN at 0.625, 1.025 and 1.425 V.

The cell table is listed below. Levels are in V, at tt 27 C, at ss 85 C
with high passives and at ff -40 C with low passives, all at 1.8 V.

=======  =====  =======================  =======  =======  =======  ==========  ==========  =========
Cell     Kind   Gate wn/ln, wp/lp        tt       ss       ff       Sigma (mV)  GATE (fF)   PD (nA)
=======  =====  =======================  =======  =======  =======  ==========  ==========  =========
C1       inv    13.35/0.35, 1.41/0.71    0.6499   0.6266   0.6819   1.86        5.13        0.04
C2       inv    31.99/0.62, 2.16/0.35    0.6751   0.6556   0.7019   1.24        6.23        0.04
C3       inv    20.69/0.62, 2.16/0.35    0.7001   0.6829   0.7241   1.45        5.48        0.04
C4       inv    14.01/0.62, 2.17/0.35    0.7249   0.7099   0.7461   1.68        5.04        0.04
C5       inv    10.04/0.62, 2.11/0.35    0.7501   0.7356   0.7701   1.97        4.77        0.04
C6       inv    7.3/0.62, 2.09/0.35      0.7751   0.7621   0.7926   2.28        4.59        0.04
C7       inv    5.53/0.62, 2.11/0.35     0.8001   0.7891   0.8146   2.59        4.47        0.04
C8       inv    4.27/0.62, 2.11/0.35     0.8249   0.8159   0.8364   2.95        4.39        0.04
C9       inv    3.37/0.62, 2.11/0.35     0.8499   0.8429   0.8581   3.33        4.33        0.04
C10      inv    3.72/0.91, 2.38/0.35     0.8751   0.8704   0.8786   3.14        4.38        0.04
C11      nand2  14.71/0.41, 3.3/0.41     0.9001   0.8956   0.9046   2.60        6.00        0.11
C12      nand2  11.91/0.41, 3.36/0.41    0.9251   0.9221   0.9271   2.81        5.85        0.09
C13      nand2  9.62/0.41, 3.36/0.41     0.9499   0.9481   0.9499   3.01        5.73        0.08
C14      nand2  7.85/0.41, 3.36/0.41     0.9749   0.9746   0.9726   3.20        5.63        0.07
C15      nand2  6.48/0.41, 3.38/0.41     1.0001   1.0011   0.9951   3.40        5.55        0.07
C16      nand2  5.35/0.41, 3.41/0.41     1.0249   1.0274   1.0176   3.60        5.49        0.06
C17      nand2  4.36/0.41, 3.43/0.41     1.0501   1.0546   1.0401   3.85        5.44        0.06
C18      nand2  4.18/0.41, 4.09/0.41     1.0749   1.0809   1.0624   3.84        5.53        0.06
C19      nand2  4.31/0.41, 5.33/0.41     1.1001   1.1071   1.0854   3.70        5.73        0.06
C20      nand2  4.55/0.41, 7.18/0.41     1.1251   1.1334   1.1086   3.55        6.03        0.06
C21      nand2  4.79/0.41, 9.76/0.41     1.1499   1.1591   1.1319   3.42        6.45        0.06
CTL      nor3   2/0.35, 18.08/0.35       0.8874   0.8866   0.8904   2.64        6.44        0.12
replica  nand2  4.79/0.41, 9.76/0.41     1.1499   1.1591   1.1319   as C21      6.45        0.06
=======  =====  =======================  =======  =======  =======  ==========  ==========  =========

Every VIN pull-up is pfet_01v8_lvt. Every gate spreads by at most 3.85 mV
one sigma, within the 4.2 mV bound. The column's standby current is
1.33 nA at ff 85 C, against the analog part's share of 0.5 uA at ff 85 C
(architecture, section 4.7).

The GATE net carries 4.33 to 6.45 fF of wiring, against the 1 fF that the
plan aims at for the wire from the gate to its booster. It grows with the
gate's widths, from 4.33 fF on C9, whose nfet is 3.37 um wide, to 6.45 fF
on C21, whose pfets are 9.76 um wide. The m2 that joins the gate's bus to
the clamp and the first stage in the next blocks is its largest part
(gate-bank study, section 20).

6. Levels after extraction
==========================

``make gates`` reads each cell's level at each corner on three netlists:
the size table as the drawn-bank study reads it, the cell's schematic and
the extracted cell. The study and ``make gates`` read a level where GATE
crosses the switching point of the cell's own first booster stage on a DC
sweep of VIN in 0.25 mV steps, since the chain's gain then takes OUT
through half the supply there. The table's level and the extracted one are
listed below, with the largest difference over the three corners.

=======  ========  ========  ========  ========  ========  ========  ===========
Cell     tt table  tt drawn  ss table  ss drawn  ff table  ff drawn  Worst (LSB)
=======  ========  ========  ========  ========  ========  ========  ===========
C1       0.6499    0.6499    0.6266    0.6266    0.6819    0.6819    +0.000
C2       0.6751    0.6751    0.6556    0.6556    0.7019    0.7019    +0.000
C3       0.7001    0.7001    0.6829    0.6829    0.7241    0.7241    +0.000
C4       0.7249    0.7249    0.7099    0.7099    0.7461    0.7461    +0.000
C5       0.7501    0.7501    0.7356    0.7356    0.7701    0.7701    +0.000
C6       0.7751    0.7751    0.7621    0.7621    0.7926    0.7926    +0.000
C7       0.8001    0.8001    0.7891    0.7891    0.8146    0.8146    +0.000
C8       0.8249    0.8249    0.8159    0.8159    0.8364    0.8364    +0.000
C9       0.8499    0.8499    0.8429    0.8429    0.8581    0.8581    +0.000
C10      0.8751    0.8751    0.8704    0.8704    0.8786    0.8786    +0.000
C11      0.9001    0.9001    0.8956    0.8956    0.9046    0.9046    +0.000
C12      0.9251    0.9251    0.9221    0.9221    0.9271    0.9271    +0.000
C13      0.9499    0.9499    0.9481    0.9481    0.9499    0.9499    +0.000
C14      0.9749    0.9749    0.9746    0.9746    0.9726    0.9726    +0.000
C15      1.0001    1.0001    1.0011    1.0011    0.9951    0.9951    +0.000
C16      1.0249    1.0249    1.0274    1.0274    1.0176    1.0176    +0.000
C17      1.0501    1.0501    1.0546    1.0546    1.0401    1.0401    +0.000
C18      1.0749    1.0749    1.0809    1.0809    1.0624    1.0624    +0.000
C19      1.1001    1.1001    1.1071    1.1071    1.0854    1.0854    +0.000
C20      1.1251    1.1251    1.1334    1.1334    1.1086    1.1086    +0.000
C21      1.1499    1.1499    1.1591    1.1591    1.1319    1.1319    +0.000
CTL      0.8874    0.8874    0.8866    0.8866    0.8904    0.8904    +0.000
replica  1.1499    1.1499    1.1591    1.1591    1.1319    1.1319    +0.000
=======  ========  ========  ========  ========  ========  ========  ===========

Every extracted level equals the table's to the last printed digit, 0.1 mV, at
all three corners, within the 0.125 LSB that the plan allows. A DC level
does not see the wiring capacitance, and the table is now read on the same
drawn chain, so the offset of up to 0.162 LSB that the plain table booster
left on the first drawn cells is gone.

7. Control gate and mismatch
============================

CTL against T9 to T12 of the extracted levels at the same corner is listed
below, in LSB.

======  ========  ======  ======  =========
Corner  Above T9  To T10  To T11  Below T12
======  ========  ======  ======  =========
tt      1.500     0.490   0.510   1.509
ss      1.750     0.650   0.360   1.420
ff      1.290     0.470   0.570   1.470
======  ========  ======  ======  =========

CTL stays inside T9 + 0.25 LSB to T12 - 0.25 LSB at every corner, by at
least 1.29 LSB over T9 and 1.42 LSB under T12 (design review, R8). It comes
within 0.36 LSB of T11 at ss. At the other points and crossings the
gate-bank study reads it on the drawn schematics (gate-bank study,
section 17).

The ``tg_mismatch`` bench reads the extracted C21 and the replica on one
sweep, in each of 40 tt_mm samples with signoff's fixed seeds, then sets
MC_MM_SWITCH to 0 and reads C21 again, so that the shift is taken from the
same cell in the same run. Its figures are listed below. The row's figure
is signoff's, and the statistics of the two figures are read from the post
logs of the same 40 sample runs.

==============================  ===============================  ==================
Figure                          40 samples at tt 27 C            Row
==============================  ===============================  ==================
C21 shift, mean and one sigma   -0.25 and 3.45 mV                ..
C21 shift, mean +- 3 sigma      -10.61 to 10.12 mV               gate_mismatch, met
C21 less replica, mean, sigma   -0.07 and 4.07 mV                ..
C21 less replica, extremes      -8.80 and 9.30 mV                ..
==============================  ===============================  ==================

The gate_mismatch row holds within 12.5 mV. The spread of C21 less the
replica, 4.07 mV one sigma, is 1.18 times C21's own and 0.16 LSB.

8. Standby
==========

``make gates`` wires the extracted column as in the converter, with PD
high, each cell on a supply of its own, at ff 85 C with low passives. Each
cell's current is listed in section 5, and the column draws 1.33 nA in
all. The devices that hold off a supply are found on an operating point of
the schematic netlists at VIN = 1.025 V, as every device with half the
supply or more across it, which picks one device in each leakage path.
Each such device is then simulated alone at its terminal voltages, and
every one of them is listed, with the current it draws alone, in the PD
leakage list of the converter. All three booster stages of every cell are
among them.

For C21 the cell draws 0.054 nA and its blocking devices alone 0.050 nA,
which ``make gates`` checks within 20 %. The replica is listed with C21.

9. Settling
===========

``make gates`` steps VIN in the wired column at ss 85 C with high passives,
from the far end of the range to half an LSB past each cell's level, and
later from the other end to half an LSB below it, and reads the time until
OUT stays within 10 % of the supply of its final value. For CTL it reads
LOWER. ngspice reads the last crossing of the band's edge a second time,
and the two readings must agree within 50 ps. The results are listed below
in ns.

=======  ======  =======  =======  ======  =======
Cell     Rising  Falling  Cell     Rising  Falling
=======  ======  =======  =======  ======  =======
C1       1.81    5.85     C12      4.93    1.79
C2       2.31    4.47     C13      4.75    1.79
C3       2.21    4.02     C14      4.66    1.83
C4       2.15    3.79     C15      4.65    1.85
C5       2.17    3.75     C16      4.66    1.89
C6       2.21    3.73     C17      4.71    1.93
C7       2.25    3.74     C18      4.64    1.89
C8       2.33    3.87     C19      4.56    1.79
C9       2.45    4.06     C20      4.50    1.71
C10      2.55    4.51     C21      4.44    1.64
C11      5.58    1.79     CTL      3.42    2.74
=======  ======  =======  =======  ======  =======

Two steps miss 5 ns, C1 falling in 5.85 ns and C11 rising in 5.58 ns.
Both are releases from standby. C1 leaves standby slowest, because near
0.63 V its nfets are driven least past their threshold. C11 waits for CTL,
which its step passes by only 0.86 LSB at ss, before UPPER releases it.
LOWER itself settles in 3.42 ns and 2.74 ns. The same column at the first
drawn sizes took up to 12.26 ns for C1, the first try of the drawn-bank
study 10.86 ns for C10, and the chosen try 6.08 ns for C1 before the GATE
columns lost their m1 (gate-bank study, sections 15 and 20).

10. Checks and tests
====================

The figures of this datasheet are product code with tests in
``tests/test_gates.py``: each limit is tried just inside and just past it,
each worst-case pick with unequal values in both orders, and each reader
with a missing or garbled input, which fails. ``make gates`` fails on two
self-checks and on any settling miss that ``signoff/pending`` does not
list under the cell's row by its name. The extracted DC level of
``tgcomp_21`` at tt, 1.14987 V, is compared within 0.5 mV with a second
simulation, a ramp of VIN over 20 mV in 2 us on its schematic carrying the
extracted capacitances as written-in capacitors, read from the written wave
where OUT first rises through half the supply, 1.15003 V. The schematic
does not name the nodes inside the folded series stacks, so their 0.345 fF
is left out of that ramp and counted, up to 1 fF, which at the ramp's
10 mV/us draws 10 pA. The standby current of ``tgcomp_21`` is compared with
the sum of its blocking devices simulated alone (section 8). Unmet design
figures are printed with their count and do not fail the command, since
``signoff/pending`` lists them.

11. Left open
=============

The misses below stand in ``signoff/pending``, under ``brief:adc5:tgcomp``.

- C1 falling and C11 rising settle in 5.85 and 5.58 ns at ss 85 C, past
  5 ns (section 9), after three tries of the drawn-bank study and the
  bare GATE columns (gate-bank study, sections 15 and 20).
- The GATE net carries 4.3 to 6.5 fF of wiring against the plan's 1 fF
  (section 5).
- The bank draws 1.290 mW on average over a uniform input at tt 27 C,
  past its 1.2 mW share, and the plan's remedy, the replica enabled for a
  few cycles of each tracking window, is not built (gate-bank study,
  section 18).
- The gate-bank study's own misses stay: neighbours part by up to
  0.52 LSB at ff 85 C and 0.64 LSB at ss -40 C 1.71 V, code 0 is missing
  at 85 C, and codes 21 to 30 widen at ss -40 C.
- Levels after extraction are read at the three corners of the
  specification only, and at the other points and crossings on the drawn
  schematics of the study.
