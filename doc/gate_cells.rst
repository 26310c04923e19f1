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

Every cell is built from the threshold-gate and guard-ring primitives only.
``mouse_ladder/cells/instances.py`` reads the size table
(``mouse_ladder/studies/gate_sizes.toml``) and makes one generator call per
level, ``mouse_ladder/cells/tgcomp.py`` and ``mouse_ladder/cells/ctlgate.py``
list the blocks and write the schematics, and
``mouse_ladder/cells/column.py`` places and wires them. All 23 cells are
listed in ``signoff/adc5.toml`` beside ``dtcomp``.

The table gives each booster and driver stage as a plain inverter at
L = 0.15 um. A cell draws it as a one-input threshold gate whose standby
device is tied on, in series with the input device, which is drawn twice
as wide. Where a stage's output rests low in PD, its pfets hold off VDD. A
pfet_01v8 at L = 0.15 um leaks about 40 nA a micron at ff 85 C. A first
drawing with all stages at L = 0.15 um, put through the standby run of
section 8 before it was committed, drew 135 nA in each NAND-type cell and
542 nA in ``ctlgate``. Those pfets are therefore drawn at L = 0.35 um, the
plan's length for devices that block a supply, and wider by the same
factor. The stages that rest high keep the table's L = 0.15 um, where
their nfets leak 0.03 to 0.1 nA each.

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
     - NOR-type threshold gate of the table, inverter kind
     - VIN to GATE, standby STBY
   * -
     - booster
     - nand, k = 1, wn 0.84/0.15, wp 1/0.15
     - GATE to OUT, standby tied to VDD
   * - ``tgcomp_11`` to ``tgcomp_21``, ``replica``
     - gate
     - NAND-type threshold gate of the table, nand2 kind
     - VIN (B) to GATE, standby STBY
   * -
     - booster
     - nand, k = 1, wn 0.84/0.15, wp 2.33/0.35
     - GATE to OUT, standby tied to VDD
   * - ``ctlgate``
     - gate
     - nor2 of the table, 1/0.5 and 6.13/0.5, pfet_01v8_lvt pull-ups
     - VIN to GATE, standby PD
   * -
     - booster
     - nand, k = 1, wn 0.84/0.15, wp 1/0.15
     - GATE to CONTROL
   * -
     - drive
     - nand, k = 1, wn 2/0.15, wp 4.67/0.35
     - CONTROL to CONTROLB
   * -
     - lower_1, lower_2
     - nor, k = 1, wn 2/0.15, wp 8/0.15, two halves
     - CONTROLB to LOWER, standby tied to VSS
   * -
     - upper_1, upper_2
     - nor, k = 1, wn 1/0.15, wp 9.33/0.35, two halves
     - CONTROLB to UPPER, standby PD

The drive stage is the table's first driver stage. LOWER gets the table's
whole last stage. UPPER gets half of it, because the eleven NAND-type gates
that it holds have under half the standby gate area of the ten below. Each
last stage is drawn as two halves, since a whole one would stand taller
than the column pitch.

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
right edge, both over the full height. Every cell is 25.8 um tall, the
height of the tallest, ``tgcomp_2``, with its port slots and ring, so the
rails of stacked cells join by abutment. The signal ports leave the left
edge in m3 at the same heights in every cell, one slot each, counted down
from the top in the order of section 2.

The cell sizes from the LVS figures of ``signoff run signoff/adc5.toml`` on
commit f55ad8d are listed below.

====================  ===========  ===========  ============
Cell                  Width (um)   Height (um)  Area (um2)
====================  ===========  ===========  ============
``tgcomp_1``          13.10        25.8         337.87
``tgcomp_2`` to 9     13.00        25.8         335.26 each
``tgcomp_10``         14.61        25.8         376.94
``tgcomp_11`` to 21   12.98        25.8         335.00 each
``ctlgate``           33.18        25.8         856.00
``replica``           12.98        25.8         335.00
column, 23 cells      33.18 most   593.4        8272.89
====================  ===========  ===========  ============

The column pitch is the cell height, 25.8 um. ``ctlgate`` is the one wide
cell, and it stands between C10 and C11 by its level.

5. Cells
========

Every figure of sections 5 to 9 is on the extracted cells of commit
f55ad8d. The levels, CTL margins, standby currents and settling times come
from ``make gates``, which extracts the cells with ``signoff extract`` and
runs ``python3 -m mouse_ladder.measure.gates``. The mismatch figures come
from ``signoff run signoff/adc5.toml`` on the same commit. Sigma is the
gate-bank study's one-sigma spread of each gate's schematic over 40 tt_mm
samples (gate-bank study, section 6), except for C21, where it is the
extracted cell's (section 7). The standby current is at ff 85 C with PD
high, the largest of VIN at 0.625, 1.025 and 1.425 V.

The cell table is listed below. Levels are in V, at tt 27 C, at ss 85 C
with high passives and at ff -40 C with low passives, all at 1.8 V.

=======  =====  ====================  =======  =======  =======  ==========  =========
Cell     Kind   Gate wn/ln, wp/lp     tt       ss       ff       Sigma (mV)  PD (nA)
=======  =====  ====================  =======  =======  =======  ==========  =========
C1       inv    6.97/0.5, 1/1         0.6505   0.6310   0.6789   2.24        0.07
C2       inv    11.86/1.1, 1.19/0.55  0.6754   0.6569   0.7005   1.55        0.07
C3       inv    7.87/1.1, 1.19/0.55   0.7007   0.6844   0.7229   1.81        0.07
C4       inv    5.67/1.1, 1.2/0.55    0.7256   0.7109   0.7456   2.09        0.07
C5       inv    4.05/1.1, 1.17/0.55   0.7506   0.7379   0.7677   2.43        0.07
C6       inv    2.99/1.1, 1.16/0.55   0.7754   0.7658   0.7881   2.79        0.07
C7       inv    2.28/1.1, 1.17/0.55   0.8012   0.7933   0.8111   3.17        0.07
C8       inv    1.78/1.1, 1.17/0.55   0.8263   0.8201   0.8333   3.57        0.07
C9       inv    1.42/1.1, 1.17/0.55   0.8512   0.8469   0.8552   3.98        0.07
C10      inv    1.38/1.5, 1/0.5       0.8764   0.8717   0.8802   4.14        0.07
C11      nand2  4.25/0.56, 1.21/0.56  0.9027   0.9004   0.9041   2.51        0.04
C12      nand2  3.43/0.56, 1.23/0.56  0.9281   0.9276   0.9267   2.71        0.04
C13      nand2  2.74/0.56, 1.23/0.56  0.9533   0.9547   0.9491   2.93        0.03
C14      nand2  2.19/0.56, 1.23/0.56  0.9784   0.9820   0.9709   3.16        0.03
C15      nand2  1.77/0.56, 1.24/0.56  1.0038   1.0099   0.9928   3.40        0.03
C16      nand2  1.44/0.56, 1.25/0.56  1.0290   1.0377   1.0146   3.65        0.02
C17      nand2  1.18/0.56, 1.26/0.56  1.0538   1.0651   1.0359   3.90        0.02
C18      nand2  1.11/0.56, 1.5/0.56   1.0789   1.0927   1.0573   3.87        0.02
C19      nand2  1.11/0.56, 1.96/0.56  1.1036   1.1194   1.0787   3.68        0.02
C20      nand2  1.11/0.56, 2.63/0.56  1.1289   1.1461   1.1009   3.44        0.02
C21      nand2  1.11/0.56, 3.58/0.56  1.1540   1.1733   1.1231   3.12        0.02
CTL      nor2   1/0.5, 6.13/0.5       0.8881   0.8931   0.8844   3.22        0.48
replica  nand2  1.11/0.56, 3.58/0.56  1.1540   1.1733   1.1231   as C21      0.02
=======  =====  ====================  =======  =======  =======  ==========  =========

Every VIN pull-up is pfet_01v8_lvt. The column's standby current is
1.49 nA at ff 85 C, against the analog part's share of 0.5 uA at ff 85 C
(architecture, section 4.7).

6. Levels after extraction
==========================

``make gates`` reads each cell's level where OUT rises through half the
supply on a DC sweep of VIN in 0.25 mV steps, on three netlists at each
corner: the size table's own schematic (each gate with the study's plain
booster), the cell's schematic and the extracted cell. The cell's schematic
and the extracted cell agree within 0.1 mV at every corner, since a DC
level does not see the wiring capacitance. The table's level and the
extracted one are listed below, with the largest difference over the three
corners.

=======  ========  ========  ========  ========  ========  ========  ===========
Cell     tt table  tt drawn  ss table  ss drawn  ff table  ff drawn  Worst (LSB)
=======  ========  ========  ========  ========  ========  ========  ===========
C1       0.6501    0.6505    0.6303    0.6310    0.6787    0.6789    +0.028
C2       0.6750    0.6754    0.6560    0.6569    0.7002    0.7005    +0.033
C3       0.7002    0.7007    0.6835    0.6844    0.7226    0.7229    +0.034
C4       0.7251    0.7256    0.7100    0.7109    0.7453    0.7456    +0.036
C5       0.7500    0.7506    0.7369    0.7379    0.7674    0.7677    +0.039
C6       0.7748    0.7754    0.7648    0.7658    0.7878    0.7881    +0.043
C7       0.8005    0.8012    0.7921    0.7933    0.8107    0.8111    +0.046
C8       0.8256    0.8263    0.8189    0.8201    0.8329    0.8333    +0.049
C9       0.8504    0.8512    0.8456    0.8469    0.8547    0.8552    +0.052
C10      0.8756    0.8764    0.8702    0.8717    0.8797    0.8802    +0.058
C11      0.9000    0.9027    0.8973    0.9004    0.9016    0.9041    +0.123
C12      0.9252    0.9281    0.9244    0.9276    0.9240    0.9267    +0.128
C13      0.9503    0.9533    0.9513    0.9547    0.9463    0.9491    +0.134
C14      0.9752    0.9784    0.9786    0.9820    0.9679    0.9709    +0.139
C15      1.0005    1.0038    1.0063    1.0099    0.9897    0.9928    +0.144
C16      1.0256    1.0290    1.0340    1.0377    1.0113    1.0146    +0.149
C17      1.0503    1.0538    1.0613    1.0651    1.0325    1.0359    +0.153
C18      1.0753    1.0789    1.0889    1.0927    1.0539    1.0573    +0.154
C19      1.1000    1.1036    1.1155    1.1194    1.0752    1.0787    +0.154
C20      1.1253    1.1289    1.1423    1.1461    1.0974    1.1009    +0.153
C21      1.1501    1.1540    1.1693    1.1733    1.1193    1.1231    +0.162
CTL      0.8877    0.8881    0.8922    0.8931    0.8843    0.8844    +0.035
replica  1.1501    1.1540    1.1693    1.1733    1.1193    1.1231    +0.162
=======  ========  ========  ========  ========  ========  ========  ===========

C12 to C21 and the replica stand more than 0.125 LSB above the table, by
up to 0.162 LSB (4.1 mV, C21 at ss). The cause is the booster of the
NAND-type cells. Its pfets are drawn at L = 0.35 um against leakage
(section 1), and a pfet_01v8 at that length has a higher threshold than at
0.15 um, so the booster switches lower than the table's inverter. An
ngspice probe of the two boosters alone, outside the project's code, put
their switching points at 0.75 V and 0.89 V at tt 27 C. No pfet_01v8 width
up to 6 um at L = 0.35 um, and no weaker nfet, brought the drawn booster
above 0.81 V in that probe, and the same probe leaked 0.38 uA a micron
through a pfet_01v8_lvt at L = 0.35 um at ff 85 C, so the
difference is listed rather than drawn away. It moves C11 to C21 together:
neighbours within the NAND-type half part by at most 0.01 LSB more than in
the table, code 10 widens by 0.065 to 0.081 LSB, and the replica moves with
C21, so that node B follows. Sizing the NAND-type half again with the drawn
booster in the gate-bank study would take it back, and the pending row
``brief:adc5:tgcomp`` carries it.

7. Control gate and mismatch
============================

CTL against T9 to T12 of the extracted levels at the same corner is listed
below, in LSB.

======  ========  ======  ======  =========
Corner  Above T9  To T10  To T11  Below T12
======  ========  ======  ======  =========
tt      1.479     0.468   0.585   1.599
ss      1.847     0.859   0.290   1.379
ff      1.168     0.166   0.788   1.692
======  ========  ======  ======  =========

CTL stays inside T9 + 0.125 LSB to T12 - 0.125 LSB at every corner, by at
least 1.17 LSB over T9 and 1.38 LSB under T12 (design review, R5). It comes
within 0.17 LSB of T10 at ff and 0.29 LSB of T11 at ss.

The ``tg_mismatch`` bench reads the extracted C21 and the replica on one
sweep, in each of 40 tt_mm samples with signoff's fixed seeds, then sets
MC_MM_SWITCH to 0 and reads C21 again, so that the shift is taken from the
same cell in the same run. Its figures are listed below. The row's figure
is signoff's, and the statistics of C21 less the replica are read from the
post logs of the same 40 sample runs.

==============================  ===============================  ==================
Figure                          40 samples at tt 27 C            Row
==============================  ===============================  ==================
C21 shift, mean and one sigma   -0.49 and 3.12 mV                ..
C21 shift, mean +- 3 sigma      -9.86 to 8.88 mV                 gate_mismatch, met
C21 less replica, mean, sigma   -1.00 and 5.09 mV                ..
C21 less replica, extremes      -12.27 and 11.63 mV              ..
==============================  ===============================  ==================

The gate_mismatch row holds within 12.5 mV. The spread of C21 less the
replica, 5.09 mV one sigma, is 1.63 times C21's own and 0.2 LSB, which the
seam budget of the architecture, section 4.4, does not list as an entry of
its own.

8. Standby
==========

``make gates`` wires the extracted column as in the converter, with PD
high, each cell on a supply of its own, at ff 85 C with low passives. Each
cell's current is listed in section 5, and the column draws 1.49 nA in
all. The devices that hold off a supply are found on an operating point of
the schematic netlists at VIN = 1.025 V, as every device with half the
supply or more across it, which picks one device in each leakage path.
Each such device is then simulated alone at its terminal voltages, and
every one of them is listed, with the current it draws alone, in the PD
leakage list of the converter.

For C21 the cell draws 0.021 nA and its blocking devices alone 0.020 nA,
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
C1       4.92    12.26    C12      7.79    5.32
C2       4.79    9.90     C13      7.63    5.55
C3       4.75    8.91     C14      7.76    5.87
C4       4.79    8.49     C15      8.04    6.23
C5       5.04    8.42     C16      8.44    6.64
C6       5.33    8.48     C17      8.96    7.13
C7       5.70    8.74     C18      8.75    6.81
C8       6.15    9.19     C19      8.31    6.25
C9       6.67    9.86     C20      8.02    5.77
C10      7.85    11.82    C21      7.81    5.41
C11      8.85    5.18     CTL      5.19    4.84
=======  ======  =======  =======  ======  =======

The slowest cell is C1, which settles 12.26 ns after VIN falls past it
from the top of the range, against the plan's 5 ns. The same runs on the
cells' schematic netlists, whose devices carry no diffusion areas, gave
6.13 ns for C1, and on the extracted netlists with their wiring
capacitances taken out 7.57 ns. Those two runs used the same code with
the netlist folder changed. About 7 fF of wiring on the gate's output node
and the junctions together double the time in which the weak threshold
gate pulls that node past the booster's switching point. Every cell misses
5 ns in at least one direction.

10. Checks and tests
====================

The figures of this datasheet are product code with tests in
``tests/test_gates.py``: each limit is tried just inside and just past it,
each worst-case pick with unequal values in both orders, and each reader
with a missing or garbled input, which fails. ``make gates`` fails on two
self-checks. The extracted DC level of ``tgcomp_21`` at tt, 1.15397 V, is
compared within 0.5 mV with a second simulation, a ramp of VIN over 20 mV
in 2 us on its schematic carrying the extracted capacitances as
written-in capacitors, read from the written wave where OUT first rises
through half the supply, 1.15408 V, in ``make gates`` on commit 75d01c4.
The standby current of ``tgcomp_21``
is compared with the sum of its blocking devices simulated alone
(section 8). Unmet design figures are printed with their count and do not
fail the command, since ``signoff/pending`` lists them.

11. Left open
=============

The misses below stand in ``signoff/pending``, under ``brief:adc5:tgcomp``
and ``brief:adc5:ctlgate``.

- Every cell settles slower than 5 ns at ss 85 C, C1 in 12.26 ns
  (section 9). The gate-bank study sized the bank on netlists without
  junction areas or wiring.
- C12 to C21 and the replica read 0.128 to 0.162 LSB above the size table
  (section 6).
- The gate-bank study's own misses stay: neighbours part by up to 0.58 LSB
  at ff 85 C, code 0 is missing at 85 C, and codes 21 to 30 widen at
  ss -40 C.
- Levels after extraction are read at the three corners of the
  specification only, not at the other points and crossings of the
  gate-bank study.
