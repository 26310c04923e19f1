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
40 nA a micron at ff 85 C. The gate cells keep that rule for their pfets.
Their booster and LOWER nfets that block a supply stay at the table's
L = 0.15 um, where they leak 0.03 to 0.1 nA each. Drawing them long would
move the boosters further from the table's, and it was not tried. That
departure from the rule is carried by the pending row
``brief:adc5:tgcomp``.

2. Gate cells
=============

The 23 gate cells were read by ``make gates`` on commit f55ad8d, with the
column wired as in the converter and PD high (gate cells, section 8). Each
device below has half the supply or more across it at VIN = 1.025 V, on an
operating point of the schematic netlists, and was then simulated alone at
its terminal voltages. A right dummy is the end dummy of a primitive row
whose drain is the gate's output.

================  =============================================  ===================  ===============
Cells             Device                                         Size (um)            Alone (nA)
================  =============================================  ===================  ===============
C1                gate VIN pfet_01v8_lvt, the right pfet dummy   1/1                  0.004, 0.002
C2 to C10         gate standby pfet, the right pfet dummy        1 to 1.2 at >= 0.5   0.001, 0.002
C1 to C10, CTL    booster input nfet, the right nfet dummy       0.84/0.15            0.031 each
C11 to C21        gate upper VIN nfet, the right nfet dummy      1.11 to 4.25/0.56    0.007 to 0.018
C11 to C21        booster input and standby pfets                2.33/0.35            0.002 each
CTL               gate standby pfet, the right pfet dummy        6.13/0.5             0.001, 0.002
CTL               drive input and standby pfets                  4.67/0.35            0.002 each
CTL               LOWER input and standby nfets, two halves      2/0.15               0.098 each
CTL               UPPER standby pfet and dummy, two halves       9.33/0.35            0.001, 0.002
================  =============================================  ===================  ===============

The extracted column draws 1.49 nA in all, the largest of VIN at 0.625,
1.025 and 1.425 V, and ``ctlgate`` alone 0.48 nA.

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
