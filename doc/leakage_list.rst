=================
PD leakage list
=================

1. Design
=========

The PD row of the specification allows 1 uA at ff 85 C, of which the
analog part has 0.5 uA (architecture, section 4.7). In PD every block
rests with its supplies held off by devices that are off, and this list
names those devices, one in each leakage path, with the current each draws
alone at ff 85 C. A block enters the list once it is drawn and its
standby run has been made.

The plan draws every device that blocks a supply at L >= 0.35 um
(architecture, section 4.3), because a pfet_01v8 at L = 0.15 um leaks about
40 nA a micron at ff 85 C. The gate cells keep that rule for every device
of the booster chain, the control gate's driver and LOWER and UPPER, so
that all three booster stages of each cell stand in the list below.

2. Gate cells
=============

The 23 gate cells were read by ``make gates`` on commit 10d7fbf, with the
column wired as in the converter and PD high (gate cells, section 8). Each
device below has half the supply or more across it at VIN = 1.025 V, on an
operating point of the schematic netlists, and was then simulated alone at
its terminal voltages. A dummy is the end dummy of a primitive row whose
drain is the stage's output, and each device of a folded gate is listed
with its two halves.

================  ===============================================  ===================  ===============
Cells             Device                                           Size (um)            Alone (nA)
================  ===============================================  ===================  ===============
C1 to C10         stage 1 nfet and its dummy                       0.84/0.35            0.007 each
C1 to C10         stage 2 pfet and its dummy                       1.68/0.35            0.002 each
C1 to C10         stage 3 nfet and its dummy                       1/0.35               0.007 each
C1                gate series standby pfet, two halves             0.705/0.71           0.001 each
C2 to C10         gate series standby pfet, two halves             1.045 to 1.19/0.35   0.001 each
C11 to C21        stage 1 pfet and its dummy                       0.84/0.35            0.002 each
C11 to C21        stage 2 nfet and its dummy                       0.84/0.35            0.007 each
C11 to C21        stage 3 pfet and its dummy                       2/0.35               0.002 each
C11 to C21        gate upper VIN nfet, two halves                  2.09 to 7.355/0.41   0.013 to 0.035
CTL               booster nfet and its dummy                       0.42/0.35            0.012 each
CTL               drive pfet and its dummy                         4.67/0.35            0.002 each
CTL               LOWER nfet, two halves in each of two stages     2.335/0.35           0.013 each
CTL               UPPER standby pfet, two halves in each stage     4.665/0.35           0.001 each
CTL               gate series standby pfet, two halves             9.04/0.35            0.001 each
================  ===============================================  ===================  ===============

The replica is listed with C21. The extracted column draws 1.33 nA in all,
the largest of VIN at 0.625, 1.025 and 1.425 V, and ``ctlgate`` alone
0.12 nA.

3. Blocks not listed yet
========================

The blocks below block a supply in PD but have no standby run on a drawn
cell yet. Each stands in a pending row of ``signoff/pending``.

- The double-tail comparator, whose tails, clock inverter and hold latch
  are drawn at L = 0.15 um (``brief:adc5:top``).
- The ladder's PD switches (``brief:adc5:ladder``).
- The static gate at the CLK pin of the converter top (``brief:adc5:top``).
- The digital block on VDDD, by its Liberty estimate for now
  (``brief:adc5:digital``).
