======================
Threshold-gate study
======================

1. Design
=========

The lower 21 levels of the converter are threshold gates, inverters and
NOR-type and NAND-type gates whose inputs are all tied to VIN, as in "Design
of Low Power 5-bit Hybrid Flash ADC", section II.B. This study measures the
five gate instances of the primitive library against equation (1) of that
section, over the three corners of the specification and from -40 to 85 C,
and sweeps gate sizings to find those whose threshold moves least with
temperature. Its numbers feed the seam design of the converter.

The instances are those of the primitive guide, section 7. They are a first
sizing for the levels of the converter and are listed again below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 8 18 18 10

   * - Instance
     - Kind
     - M
     - wn/ln (um)
     - wp/lp (um)
     - Stack
   * - gate_inv
     - nor
     - 1
     - 0.42/1.0
     - 2.0/0.35
     - 1
   * - gate_nor2
     - nor
     - 2
     - 0.42/1.0
     - 2.0/0.35
     - 1
   * - gate_nor3
     - nor
     - 3
     - 0.42/1.0
     - 1.5/0.35
     - 1
   * - gate_nand2
     - nand
     - 1/2
     - 0.42/0.5
     - 2.0/0.25
     - 2
   * - gate_nand3
     - nand
     - 1/3
     - 0.42/2.0
     - 4.0/0.25
     - 2

2. Method
=========

2.1 Benches
-----------

The ``gth`` bench sweeps VIN from 0 to 1.9 V in 0.5 mV steps with every
gate's standby input released, on the netlists that signoff extracts from
the layouts. V_GTH is the input at which the output falls through VDD/2.
The gain is the magnitude of dVout/dVin at that point, and the crowbar current is the
gate's own supply current there. The ``gate_standby`` bench holds every gate
in standby, sweeps VIN from 0.625 to 1.425 V and reports the largest supply
current of any gate, after checking that each output stays within 10 % of
VDD of its forced rail. Both decks are written from the instance table, and
a post step turns what they print into the figures of the specification.

2.2 Equation (1)
----------------

Equation (1) gives V_GTH = (VDD - VTH + M x VTH)/(M + 1). M is counted as
the paper counts it, from the inputs alone: 1 for an inverter, k for a
k-input NOR and 1/k for a k-input NAND. The standby device in the series
stack is on with its gate at a rail and is not counted, so the drop across
it is part of the deviation.

VTH is taken from the models at each corner and temperature. The bench
holds a reference nfet_01v8 and pfet_01v8 of the gate's own drawn size at
VGS = VDS = VDD/2 and reads the BSIM4 threshold ``vth`` that ngspice
reports for each. Equation (1) has one VTH, so it is fed the mean of VTN and
\|VTP\|. The same figures also give the split form
(VDD - \|VTP\| + M x VTN)/(M + 1), which keeps the two thresholds apart.

3. Equation (1) against the gates
=================================

The table below gives the measured threshold, the equation (1) value and
their difference in mV for each gate at the three corners of the
specification, tt at 27 C, ss at 85 C and ff at -40 C. All figures are from
``signoff run signoff/prims.toml`` on commit 1ad1241.

.. list-table::
   :header-rows: 1
   :widths: 12 9 9 9 9 9 9 9 9 9

   * - Gate
     - tt V_GTH
     - tt eq. (1)
     - tt dev.
     - ss V_GTH
     - ss eq. (1)
     - ss dev.
     - ff V_GTH
     - ff eq. (1)
     - ff dev.
   * - inv
     - 0.791
     - 0.900
     - -109.0
     - 0.842
     - 0.900
     - -58.3
     - 0.735
     - 0.900
     - -164.6
   * - nor2
     - 0.723
     - 0.851
     - -127.9
     - 0.757
     - 0.831
     - -74.0
     - 0.688
     - 0.875
     - -187.0
   * - nor3
     - 0.677
     - 0.824
     - -146.8
     - 0.699
     - 0.794
     - -95.5
     - 0.656
     - 0.859
     - -202.7
   * - nand2
     - 0.945
     - 0.951
     - -6.4
     - 1.024
     - 0.970
     - 54.5
     - 0.859
     - 0.930
     - -71.2
   * - nand3
     - 1.054
     - 0.988
     - 66.1
     - 1.158
     - 1.017
     - 141.4
     - 0.931
     - 0.952
     - -21.2

The largest deviation is -202.7 mV, gate_nor3 at ff and -40 C. Equation (1)
misses in two ways. Its single VTH puts every inverter at VDD/2, while
\|VTP\| of pfet_01v8 lies 0.23 to 0.41 V above VTN in these runs, which pulls
the NOR-types and the inverter 58 to 203 mV below it. The split form
corrects much of that for the NOR-types, as the next table shows. Its count
of M also ignores the sizing, and the gates are sized on purpose to reach
their levels, which is why the NAND-types, with wide pfets against long
nfets, read well above either form.

The thresholds that the bench read and the split form at tt and 27 C are
listed below, from the same run.

.. list-table::
   :header-rows: 1
   :widths: 14 16 16 16 16

   * - Gate
     - VTN (V)
     - \|VTP\| (V)
     - Split form (V)
     - Deviation (mV)
   * - inv
     - 0.577
     - 0.931
     - 0.723
     - 68.3
   * - nor2
     - 0.577
     - 0.931
     - 0.674
     - 49.4
   * - nor3
     - 0.577
     - 0.920
     - 0.653
     - 24.7
   * - nand2
     - 0.612
     - 0.880
     - 0.817
     - 127.4
   * - nand3
     - 0.546
     - 0.901
     - 0.811
     - 243.6

4. Temperature drift
====================

The drift of each gate from -40 to 85 C is the threshold at 85 C less the
threshold at -40 C, at one process corner. The figures are from
``signoff sim signoff/prims.toml gth --corner tt --at temp=-40,27,85`` and
the same command at ss and ff with ``--at temp=-40,85``, on commit 1ad1241.

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11

   * - Gate
     - tt -40 C
     - tt 27 C
     - tt 85 C
     - tt drift (mV)
     - ss drift (mV)
     - ff drift (mV)
     - tt drift (LSB)
   * - inv
     - 0.736
     - 0.791
     - 0.842
     - 105.9
     - 104.1
     - 106.9
     - 4.2
   * - nor2
     - 0.694
     - 0.723
     - 0.751
     - 57.3
     - 58.0
     - 56.2
     - 2.3
   * - nor3
     - 0.666
     - 0.677
     - 0.688
     - 22.5
     - 24.5
     - 20.3
     - 0.9
   * - nand2
     - 0.849
     - 0.945
     - 1.034
     - 184.8
     - 180.3
     - 188.4
     - 7.4
   * - nand3
     - 0.917
     - 1.054
     - 1.174
     - 257.1
     - 253.6
     - 260.9
     - 10.3

From ss at -40 C to ff at 85 C, the crossing of case 5 of the second review
of the architecture, gate_nand2 moved from 0.844 to 1.047 V, or 203 mV, and
gate_nand3 from 0.905 to 1.192 V, or 287 mV, in the same runs.

Every gate rises when hot. At one temperature the three process corners
lie within 34 mV of each other, so temperature sets most of the spread. The
exception is gate_nor3, whose 22 mV drift is about as large as its 18 mV
spread over process at -40 C. The drift grows with the level, from 22 mV for gate_nor3
near 0.68 V to 257 mV for gate_nand3 near 1.05 V.

5. Gain and crowbar current
===========================

The gain and crowbar current at the threshold are listed below for the three
corners of the specification, from the run of section 3. The least gain,
44.5 at tt, is the figure of the gate_gain row, whose limit is at least 10.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 16 16 16

   * - Gate
     - Gain tt
     - Gain ss
     - Gain ff
     - Crowbar tt (uA)
     - Crowbar ss (uA)
     - Crowbar ff (uA)
   * - inv
     - 84.9
     - 73.8
     - 97.6
     - 2.30
     - 2.99
     - 1.31
   * - nor2
     - 119.2
     - 102.6
     - 137.2
     - 2.27
     - 3.00
     - 1.27
   * - nor3
     - 134.2
     - 117.2
     - 149.7
     - 1.82
     - 2.36
     - 1.07
   * - nand2
     - 54.6
     - 55.7
     - 53.6
     - 1.82
     - 1.93
     - 1.37
   * - nand3
     - 44.5
     - 46.2
     - 45.1
     - 0.70
     - 0.72
     - 0.54

A gate whose input sits at its threshold draws 0.5 to 3 uA, so 21 active
gates near their levels draw tens of microamperes. This is why PD and the
standby control put every gate that is not deciding into standby.

6. Standby current
==================

The largest supply current of any gate in standby is listed below. The
first three figures are from ``signoff run signoff/prims.toml`` on commit
1ad1241. The last is from
``signoff sim signoff/prims.toml gate_standby --corner ff --at temp=85``
on the same commit, the leakage case of the design review, finding L2.

.. list-table::
   :header-rows: 1
   :widths: 30 25 25

   * - Corner
     - Largest current (nA)
     - Gate
   * - tt, 27 C
     - 0.015
     - gate_nand3
   * - ss, 85 C
     - 0.019
     - gate_nand3
   * - ff, -40 C
     - 0.014
     - gate_nand3
   * - ff, 85 C
     - 0.023
     - gate_nand3

All are far below the limit of 10 nA. Currents this small are close to what
ngspice's default gmin of 1e-12 S alone lets through at 1.8 V, so they bound
the leakage rather than measure it.

7. Sizing for the least drift
=============================

The sweep of ``python3 -m mouse_ladder.study`` draws each candidate from the
threshold-gate generator's own schematic, with stack 1 and the standby input
released, and finds its threshold at tt by a DC sweep in 2 mV steps at
-40, 27 and 85 C. It runs every gate kind from the inverter to nor4 and
nand4 with wn and wp of 0.42, 1, 2, 4 and 8 um and ln and lp of 0.15, 0.5
and 1 um, 1575 sizings in all. For each level of the converter it keeps the
sizings of the right family within half an LSB of the level at 27 C, NOR-type
and inverter below the standby boundary and NAND-type above it, and chooses
the one that drifts least from -40 to 85 C. The table below is from that
command on commit 1ad1241.

The sweep reads the schematic, not the layout. Run on the sizings of
gate_inv, gate_nor2 and gate_nor3 at tt and 27 C with the code of commit
117d1ba, it gave 0.7910, 0.7235 and 0.6774 V, within 0.01 mV of the ``gth``
bench on the extracted layouts in section 3. A test repeats the comparison
for gate_nor2.

.. list-table::
   :header-rows: 1
   :widths: 12 12 16 16 14 14

   * - Level (V)
     - Gate
     - wn/ln (um)
     - wp/lp (um)
     - 27 C (V)
     - Drift (mV)
   * - 0.650
     - nor2
     - 0.42/1.0
     - 0.42/0.5
     - 0.656
     - -0.3
   * - 0.675
     - inv
     - 1.0/0.5
     - 0.42/0.5
     - 0.681
     - 0.2
   * - 0.700
     - nor2
     - 8.0/0.5
     - 4.0/0.15
     - 0.692
     - -0.3
   * - 0.725
     - nor3
     - 1.0/0.15
     - 2.0/0.15
     - 0.718
     - 0.2
   * - 0.750
     - inv
     - 4.0/0.15
     - 2.0/0.15
     - 0.743
     - 0.5
   * - 0.775
     - nor2
     - 0.42/0.15
     - 1.0/0.15
     - 0.778
     - 6.9
   * - 0.800
     - inv
     - 0.42/0.15
     - 0.42/0.15
     - 0.807
     - 10.4
   * - 0.825
     - inv
     - 4.0/0.15
     - 8.0/0.15
     - 0.822
     - 49.5
   * - 0.850
     - inv
     - 1.0/0.15
     - 2.0/0.15
     - 0.850
     - 51.6
   * - 0.875
     - inv
     - 0.42/0.15
     - 1.0/0.15
     - 0.872
     - 46.3
   * - 0.900
     - nand3
     - 4.0/0.15
     - 1.0/0.15
     - 0.888
     - 74.2
   * - 0.925
     - nand2
     - 0.42/0.15
     - 0.42/0.15
     - 0.934
     - 97.0
   * - 0.950
     - nand3
     - 2.0/0.15
     - 1.0/0.15
     - 0.942
     - 108.6
   * - 0.975
     - nand3
     - 0.42/0.15
     - 0.42/0.15
     - 0.985
     - 128.9
   * - 1.000
     - nand3
     - 1.0/0.15
     - 1.0/0.15
     - 1.001
     - 143.8
   * - 1.025
     - nand4
     - 0.42/0.15
     - 0.42/0.15
     - 1.019
     - 150.1
   * - 1.050
     - nand4
     - 1.0/0.15
     - 1.0/0.15
     - 1.038
     - 167.1
   * - 1.075
     - nand3
     - 0.42/0.15
     - 1.0/0.15
     - 1.063
     - 179.4
   * - 1.100
     - nand4
     - 0.42/0.15
     - 1.0/0.15
     - 1.097
     - 199.8
   * - 1.125
     - nand4
     - 0.42/0.15
     - 2.0/0.15
     - 1.118
     - 222.9
   * - 1.150
     - nand3
     - 0.42/0.15
     - 8.0/0.15
     - 1.142
     - 247.1

Up to 0.8 V a sizing with a drift under 11 mV exists at every level, and up
to 0.75 V the sweep holds sizings that drift either way, so a drift near
zero can be chosen. From 0.825 V the least drift jumps to about 50 mV, and
above the boundary it grows with the level to 247 mV at 1.15 V, 10 LSB.
The reason is the pfet. With VIN at V_GTH its source-gate voltage is
VDD - V_GTH, which nears \|VTP\|, 0.88 to 0.93 V at tt, as V_GTH rises toward
0.9 V and falls below it beyond. The pull-up then runs in weak inversion, whose current
rises steeply with temperature, and the threshold follows it upward.

A second sweep, ``python3 -m mouse_ladder.study --lvt`` on commit 117d1ba,
replaces the VIN pfets with pfet_01v8_lvt at L = 0.35 um. The standby and
dummy devices stay pfet_01v8. It runs the same kinds with wn of 0.42, 1 and
2 um, wp of 0.42, 1, 2 and 4 um and ln of 0.15, 0.5 and 1 um, 252 sizings,
and the table below gives its choice at the levels from 0.8 V up where it
found a sizing within half an LSB.

.. list-table::
   :header-rows: 1
   :widths: 12 12 16 16 14 14

   * - Level (V)
     - Gate
     - wn/ln (um)
     - wp/lp (um)
     - 27 C (V)
     - Drift (mV)
   * - 0.800
     - nor3
     - 0.42/1.0
     - 1.0/0.35
     - 0.807
     - -5.0
   * - 0.825
     - nor4
     - 0.42/1.0
     - 2.0/0.35
     - 0.821
     - -1.0
   * - 0.850
     - nor3
     - 0.42/0.5
     - 2.0/0.35
     - 0.840
     - -0.5
   * - 0.875
     - inv
     - 2.0/0.15
     - 4.0/0.35
     - 0.876
     - -4.7
   * - 0.950
     - nand3
     - 2.0/0.15
     - 0.42/0.35
     - 0.952
     - 16.3
   * - 1.000
     - nand4
     - 2.0/0.15
     - 0.42/0.35
     - 1.010
     - 36.7
   * - 1.025
     - nand2
     - 2.0/0.15
     - 2.0/0.35
     - 1.029
     - 50.2
   * - 1.050
     - nand2
     - 0.42/0.15
     - 0.42/0.35
     - 1.060
     - 44.5
   * - 1.100
     - nand4
     - 1.0/0.15
     - 0.42/0.35
     - 1.103
     - 68.6
   * - 1.125
     - nand3
     - 2.0/0.15
     - 2.0/0.35
     - 1.118
     - 82.0
   * - 1.150
     - nand3
     - 0.42/0.15
     - 0.42/0.35
     - 1.151
     - 77.9

With the low-threshold pfet the NOR-types and the inverter hold within 5 mV
from 0.8 to 0.875 V, and the NAND-types drift 16 to 82 mV from 0.95 to
1.15 V, 15 to 37 % of the pfet_01v8 figures at the same levels. Its coarser grid found no
NAND-type within half an LSB of 0.9, 0.925, 0.975 and 1.075 V, so those
levels are not yet covered. Below 0.8 V pfet_01v8 does better.

8. Consequences for the converter
=================================

The gates up to 0.8 V can be sized to drift by 11 mV or less, but the
NAND-type gates of the upper levels, drawn in pfet_01v8 as the primitive
library draws them now, drift by 74 to 247 mV from -40 to 85 C. That is
3 LSB at 0.9 V and 10 LSB at 1.15 V, the level of T21, where the gates meet
the ladder tap at T22, which does not drift. Over ss at -40 C to ff at 85 C the spread is larger
still, 287 mV for gate_nand3, which is why case 5 of the second review asks
for a trim range of at least 300 mV.

Two ways follow from these runs. The NAND-type gates above 0.9 V can take
pfet_01v8_lvt in their pull-up, which the threshold-gate generator did not
draw when these runs were made, to cut the drift to between 15 and 37 % of
its value. Whatever device they use, the seam
still needs a trim of the gates to the ladder over temperature, because
82 mV at 1.125 V remains 3 LSB. The sizing tables above are the starting
point for the gate bank of the converter. The sizes of the five library
instances were a first cut and were not chosen by this sweep.

The generator has since gained the pfet_01v8_lvt pull-up (primitive guide,
section 7), and the sweep command has grown into the sizing of the seam
study, whose section 2 describes it. The figures of sections 7 and 8 are
those of the command as it stood on the commits named there.
