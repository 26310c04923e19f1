============
Seam study
============

1. Design
=========

The converter makes its lower 21 decisions with threshold gates and its
upper ten with double-tail comparators on a resistor ladder (architecture,
section 2). The gate levels T1 to T21 are set by transistor thresholds and
move with process and temperature. The ladder taps T22 to T31 are set by
resistor ratios of VDDA and do not. Code 21, from the gate at T21 to the tap
at T22, is the seam between the two.

The architecture, section 4.4, closes the seam by moving the ladder to the
gates. The replica is a copy of the C21 comparator, drawn as the same cell,
with its input on node B, the bottom of the upper sub-ladder. The digital
block compares B with the replica threshold on every clock edge and steps a
6-bit trim code that moves B. A binary search after CAL finds the code within
eight cycles, and tracking afterwards moves it by at most one step every 64
cycles. The top of the sub-ladder, node A, is T31 and is held at
1.400 V x VDDA/1.8 V by the ratio of the two trim parts, so the ten upper
codes are each (A - B)/10 wide and stay inside the input range. The trim
moves B in 64 steps of at most 6.25 mV over 0.95 to 1.34 V.

The scheme corrects the seam only. Everything that the gates do among
themselves stays, so the bank must keep its own levels in step over the
corners. The plan's seam budget gives the bank 0.4 LSB for neighbouring
gates that part, and the design aims to keep every pair of neighbours within
that.

This part of the study sizes the 21 gates and the control gate, measures
their levels at every corner and temperature, and measures the mismatch
between the gate at T21 and its replica. The second part sizes the ladder
and the trim parts against these figures.

2. Gate sizes
=============

2.1 Method
----------

Each gate is the threshold-gate generator's own schematic with its standby
input released. Below 0.8 V the gates are NOR-types or inverters in
pfet_01v8. From 0.8 V up the VIN pull-up devices are pfet_01v8_lvt, and the
standby and dummy devices stay pfet_01v8. NOR-types and inverters serve the
levels below the standby boundary at 0.8875 V and NAND-types those above it.
The control gate may be of either family.

``python3 -m mouse_ladder.measure.study`` sizes them in four steps. The runs
of this study were made on commit cee40ab, where the study and seam modules
still stood at the top of the package as ``mouse_ladder.study`` and
``mouse_ladder.seam``. They have since moved, unchanged, to
``mouse_ladder/measure/``.

1. A coarse grid at tt, -40, 27 and 85 C. In pfet_01v8 it runs the
   inverter and nor2 to nor4 with wn and wp of 0.42, 1, 2, 4 and 8 um and
   ln and lp of 0.15, 0.5 and 1 um. In pfet_01v8_lvt it runs the inverter,
   nor2 to nor4 and nand2 to nand4 with wn of 0.42, 1, 2 and 4 um, wp of
   0.42, 1, 2, 4 and 8 um, ln of 0.15, 0.5 and 1 um and lp of 0.35, 0.5 and
   1 um.
2. For each level the ten shapes (kind, ln and lp) whose sizing nearest
   the level lies within 3 LSB and drifts least from -40 to 85 C. Each
   level also takes the shapes listed for the levels up to two away, so
   that neighbouring gates can share one shape.
3. Tuning at tt and 27 C. A shape below its level widens its pfets and one
   above widens its nfets, doubling until the level is crossed and then
   halving the bracket on a 10 nm grid, up to 8 um. A tuned sizing is kept
   if it lies within a quarter LSB, 6.25 mV, of its level.
4. The kept sizings are run at tt, ss and ff, each at -40, 27 and 85 C.

The choice from the kept sizings is made in two ways. The first takes the
least drift from -40 to 85 C at tt at each level alone, as the
threshold-gate study did. The second takes the whole bank at once. The
parting of two neighbours is how far the step between their levels departs
from one LSB, at the worst of the nine corner and temperature points. The
bank is chosen first for the least sum of the squared partings past the aim
of 0.4 LSB, and then for the least drift summed over the 21 levels. The
control gate is then the one that stays nearest the middle of code 10,
measured between the chosen gates at T10 and T11, at its worst point, and
after that the one that drifts least. Only the chosen sizings are run
through the model check of all five sections, and a refused one is dropped
before the choice is made again.

2.2 Choice
----------

The two choices are compared below, from ``python3 -m mouse_ladder.measure.study
--jobs 8`` on commit cee40ab, which took 15 minutes on eight cores. The
parting in row k is that of the pair k and k + 1 over the nine corner and
temperature points, from the gate outputs of the sweep.

==  =========  ===============================  ==========  =============  ==============================  ==========  =============
k   Level (V)  Least drift alone                Drift (mV)  Parting (LSB)  Chosen bank                     Drift (mV)  Parting (LSB)
==  =========  ===============================  ==========  =============  ==============================  ==========  =============
1   0.650      nor3_n1x0.15_p4.67x0.5           +1.2        0.08           inv_n2x1_p0.45x0.5              -6.3        0.26
2   0.675      inv_n0.42x0.5_p0.43x1            +2.1        0.80           nor3_n2x1_p1.12x0.15            -4.4        0.64
3   0.700      nor3_n2x0.5_p2.11x0.15           -0.5        0.67           nor3_n4x1_p4.07x0.15            +18.3       0.47
4   0.725      nor3_n1x0.15_p2.33x0.15          +4.6        0.30           nor3_n4.97x1_p8x0.15            +35.6       0.36
5   0.750      inv_n2.08x0.15_p1x0.15           -2.2        1.10           nor2_n4x1_p4.15x0.15            +45.8       0.42
6   0.775      nor2_n0.44x0.15_p1x0.15          +6.4        1.70           inv_n8x0.5_p4.12x0.15           +34.8       0.85
7   0.800      nor2_n4.55x1_p8x0.5_lvt          +0.9        0.33           nor2_n2.02x1_p8x1_lvt           +5.7        0.33
8   0.825      nor4_n0.42x1_p2.1x0.35_lvt       +0.6        0.33           inv_n5.09x1_p8x1_lvt            +12.8       0.22
9   0.850      inv_n5.11x0.5_p4x0.35_lvt        +1.4        0.74           inv_n4.59x1_p4x0.5_lvt          +18.8       0.38
10  0.875      inv_n2.01x0.15_p4x0.35_lvt       -4.8        0.79           inv_n0.42x1_p0.42x0.5_lvt       +22.8       0.30
11  0.900      nand3_n4x0.15_p0.51x0.35_lvt     -0.4        0.41           nand2_n4x0.5_p0.57x0.35_lvt     +24.9       0.41
12  0.925      nand3_n2.56x0.15_p0.42x0.35_lvt  +7.4        0.39           nand2_n2.4x0.5_p0.42x0.35_lvt   +30.3       0.32
13  0.950      nand4_n4x0.15_p0.49x0.35_lvt     +15.3       0.19           nand2_n2x0.5_p0.43x0.35_lvt     +39.9       0.33
14  0.975      nand2_n1x0.15_p0.49x0.35_lvt     +24.0       0.62           nand3_n4x0.5_p0.51x0.35_lvt     +52.1       0.39
15  1.000      nand4_n2.18x0.15_p0.42x0.35_lvt  +33.1       1.25           nand3_n2.7x0.5_p0.42x0.35_lvt   +57.9       0.26
16  1.025      nand3_n4.23x0.15_p2x0.35_lvt     +46.0       0.91           nand2_n1.08x0.5_p0.42x0.35_lvt  +69.0       0.47
17  1.050      nand3_n1x0.15_p0.45x0.35_lvt     +49.7       1.07           nand3_n4x0.5_p1x0.35_lvt        +84.7       0.28
18  1.075      nand2_n0.42x0.15_p0.47x0.35_lvt  +51.3       1.42           nand3_n4x0.5_p1.23x0.35_lvt     +92.5       0.36
19  1.100      nand3_n4.34x0.15_p4x0.35_lvt     +76.5       1.18           nand2_n4.88x0.5_p4x0.35_lvt     +102.9      0.31
20  1.125      nand4_n1x0.15_p0.5x0.35_lvt      +78.5       0.67           nand2_n4.04x0.5_p4x0.35_lvt     +111.1      0.30
21  1.150      nand3_n0.42x0.15_p0.42x0.35_lvt  +77.9                      nand2_n0.42x0.5_p0.43x0.35_lvt  +114.9
==  =========  ===============================  ==========  =============  ==============================  ==========  =============

Taken level by level, the least drift parts neighbours by up to 1.70 LSB at
T6 and T7 and by more than 1 LSB at six pairs. The reason is the process
corners, not temperature. Gates of different kinds and lengths move by
different amounts from tt to ss or ff, and the least-drift choice changes
kind or length at almost every level. The chosen bank keeps a few shapes
over runs of levels, nand2 and nand3 at ln = 0.5 um above the boundary and
inverters and NOR-types at ln = 1 um below it, and its worst pair parts by
0.85 LSB. It
pays in drift, 115 mV at T21 against 78 mV. The drift of T21 is taken out
by the trim, and the drift of the other levels is INL, which is a stretch
row, so the bank is chosen for its partings.

2.3 Size table
--------------

The committed size table, ``mouse_ladder/measure/gate_sizes.toml``, is written by
the run of section 2.2 and is listed below. C1 to C21 are the comparators
of the levels T1 to T21 and CTL is the control gate. The pull-up column
names the device of the VIN pfets, and the 27 C column is the threshold at
tt that the sweep read.

====  =========  =====  ==========  ==========  =======  ========  ==========
Gate  Level (V)  Kind   wn/ln (um)  wp/lp (um)  Pull-up  27 C (V)  Drift (mV)
====  =========  =====  ==========  ==========  =======  ========  ==========
C1    0.6500     inv    2/1         0.45/0.5    01v8     0.6502    -6.3
C2    0.6750     nor3   2/1         1.12/0.15   01v8     0.6752    -4.4
C3    0.7000     nor3   4/1         4.07/0.15   01v8     0.7000    +18.3
C4    0.7250     nor3   4.97/1      8/0.15      01v8     0.7250    +35.6
C5    0.7500     nor2   4/1         4.15/0.15   01v8     0.7499    +45.8
C6    0.7750     inv    8/0.5       4.12/0.15   01v8     0.7750    +34.8
C7    0.8000     nor2   2.02/1      8/1         lvt      0.8001    +5.7
C8    0.8250     inv    5.09/1      8/1         lvt      0.8249    +12.8
C9    0.8500     inv    4.59/1      4/0.5       lvt      0.8500    +18.8
C10   0.8750     inv    0.42/1      0.42/0.5    lvt      0.8749    +22.8
C11   0.9000     nand2  4/0.5       0.57/0.35   lvt      0.9005    +24.9
C12   0.9250     nand2  2.4/0.5     0.42/0.35   lvt      0.9248    +30.3
C13   0.9500     nand2  2/0.5       0.43/0.35   lvt      0.9494    +39.9
C14   0.9750     nand3  4/0.5       0.51/0.35   lvt      0.9751    +52.1
C15   1.0000     nand3  2.7/0.5     0.42/0.35   lvt      1.0002    +57.9
C16   1.0250     nand2  1.08/0.5    0.42/0.35   lvt      1.0255    +69.0
C17   1.0500     nand3  4/0.5       1/0.35      lvt      1.0495    +84.7
C18   1.0750     nand3  4/0.5       1.23/0.35   lvt      1.0747    +92.5
C19   1.1000     nand2  4.88/0.5    4/0.35      lvt      1.0999    +102.9
C20   1.1250     nand2  4.04/0.5    4/0.35      lvt      1.1248    +111.1
C21   1.1500     nand2  0.42/0.5    0.43/0.35   lvt      1.1489    +114.9
CTL   0.8875     nand4  4/0.15      0.44/0.5    lvt      0.8884    +5.4
====  =========  =====  ==========  ==========  =======  ========  ==========

2.4 Library instances
---------------------

Two gates of the table are drawn in the primitive library, gate_nand2_lvt
with the sizes of C21 and gate_inv_lvt with those of C9.
``signoff run signoff/prims.toml`` on commit cee40ab ended in SIGNOFF PASS
with both clean in DRC, LVS and extraction, at 58.42 and 125.49 um2. On the
extracted layouts at tt and 27 C the ``gth`` bench read 1.1489 V for
gate_nand2_lvt and 0.8500 V for gate_inv_lvt, against 1.1489 and 0.8500 V
from the sweep of the schematic. At ss and ff it read 1.1493 and 1.1358 V
for gate_nand2_lvt and 0.8466 and 0.8534 V for gate_inv_lvt, each at its
corner's own temperature. The least gain of the bench is 16.5, from
gate_nand2_lvt at ff, against the limit of 10. gate_inv_lvt draws 41 uA of
crowbar current at its threshold at tt, against 9 uA for gate_nand2_lvt and
0.5 to 3 uA for the first five gates of the library.

3. Levels over corners and temperature
======================================

Each comparator is its gate of the size table followed by a booster
inverter, an nfet_01v8 of 0.42/0.15 um and a pfet_01v8 of 1.0/0.15 um. This
booster is a first cut for the tgcomp cell. The level is the input at which
the booster output rises through half the supply. All 21 comparators and the
control gate share one supply in one deck, whose DC sweep runs VIN from 0.55
to 1.30 V in 0.2 mV steps. The points are tt, ss and ff, each at -40, 27 and
85 C at 1.8 V, and the two crossings ss -40 C and ff 85 C at 1.71 V. Every
figure of sections 3 to 6 is from ``python3 -m mouse_ladder.measure.seam levels
--jobs 6`` on commit cee40ab.

The levels at every point are listed below.

=======  ========  =======  =======  ========  =======  =======  ========  =======  =======  ===============  ==============
k        tt -40 C  tt 27 C  tt 85 C  ss -40 C  ss 27 C  ss 85 C  ff -40 C  ff 27 C  ff 85 C  ss -40 C 1.71 V  ff 85 C 1.71 V
=======  ========  =======  =======  ========  =======  =======  ========  =======  =======  ===============  ==============
1        0.6546    0.6502   0.6478   0.6583    0.6547   0.6519   0.6501    0.6452   0.6432   0.6269           0.6208
2        0.6789    0.6753   0.6735   0.6775    0.6744   0.6724   0.6803    0.6764   0.6747   0.6510           0.6553
3        0.6907    0.7001   0.7080   0.6866    0.6952   0.7023   0.6965    0.7069   0.7154   0.6557           0.6911
4        0.7060    0.7251   0.7405   0.7000    0.7170   0.7310   0.7142    0.7356   0.7520   0.6663           0.7234
5        0.7263    0.7501   0.7706   0.7176    0.7394   0.7584   0.7381    0.7642   0.7860   0.6824           0.7547
6        0.7594    0.7753   0.7913   0.7473    0.7639   0.7796   0.7754    0.7903   0.8060   0.7136           0.7777
7        0.7993    0.8002   0.8044   0.7900    0.7917   0.7965   0.8057    0.8064   0.8102   0.7614           0.7821
8        0.8197    0.8250   0.8319   0.8070    0.8131   0.8206   0.8299    0.8348   0.8413   0.7763           0.8107
9        0.8420    0.8502   0.8594   0.8270    0.8360   0.8458   0.8546    0.8626   0.8716   0.7969           0.8410
10       0.8651    0.8750   0.8863   0.8431    0.8517   0.8613   0.8809    0.8928   0.9056   0.8123           0.8727
11       0.8915    0.9009   0.9137   0.8683    0.8759   0.8873   0.9118    0.9236   0.9380   0.8393           0.9064
12       0.9125    0.9251   0.9403   0.8825    0.8923   0.9053   0.9395    0.9550   0.9722   0.8524           0.9385
13       0.9320    0.9497   0.9693   0.8996    0.9144   0.9319   0.9613    0.9819   1.0035   0.8673           0.9674
14       0.9515    0.9755   1.0005   0.9166    0.9382   0.9615   0.9832    1.0097   1.0366   0.8815           0.9978
15       0.9730    1.0005   1.0283   0.9321    0.9563   0.9816   1.0107    1.0414   1.0715   0.8957           1.0308
16       0.9926    1.0259   1.0587   0.9519    0.9823   1.0131   1.0296    1.0657   1.1005   0.9131           1.0574
17       1.0080    1.0499   1.0900   0.9706    1.0108   1.0495   1.0426    1.0868   1.1287   0.9278           1.0825
18       1.0288    1.0750   1.1185   0.9886    1.0338   1.0764   1.0660    1.1136   1.1581   0.9432           1.1096
19       1.0484    1.1003   1.1480   1.0048    1.0565   1.1039   1.0891    1.1416   1.1898   0.9549           1.1371
20       1.0688    1.1252   1.1766   1.0222    1.0785   1.1296   1.1126    1.1695   1.2213   0.9700           1.1663
21       1.0914    1.1493   1.2027   1.0395    1.0962   1.1489   1.1382    1.1975   1.2514   0.9886           1.1966
ctlgate  0.8882    0.8885   0.8922   0.8741    0.8738   0.8772   0.8910    0.8982   0.9045   0.8463           0.8785
=======  ========  =======  =======  ========  =======  =======  ========  =======  =======  ===============  ==============

The error of each level against T(k) in mV is listed below.

==  ========  =======  =======  ========  =======  =======  ========  =======  =======  ===============  ==============
k   tt -40 C  tt 27 C  tt 85 C  ss -40 C  ss 27 C  ss 85 C  ff -40 C  ff 27 C  ff 85 C  ss -40 C 1.71 V  ff 85 C 1.71 V
==  ========  =======  =======  ========  =======  =======  ========  =======  =======  ===============  ==============
1   +4.6      +0.2     -2.2     +8.3      +4.7     +1.9     +0.1      -4.8     -6.8     -23.1            -29.2
2   +3.9      +0.3     -1.5     +2.5      -0.6     -2.6     +5.3      +1.4     -0.3     -24.0            -19.7
3   -9.3      +0.1     +8.0     -13.4     -4.8     +2.3     -3.5      +6.9     +15.4    -44.3            -8.9
4   -19.0     +0.1     +15.5    -25.0     -8.0     +6.0     -10.8     +10.6    +27.0    -58.7            -1.6
5   -23.7     +0.1     +20.6    -32.4     -10.6    +8.4     -11.9     +14.2    +36.0    -67.6            +4.7
6   -15.6     +0.3     +16.3    -27.7     -11.1    +4.6     +0.4      +15.3    +31.0    -61.4            +2.7
7   -0.7      +0.2     +4.4     -10.0     -8.3     -3.5     +5.7      +6.4     +10.2    -38.6            -17.9
8   -5.3      -0.0     +6.9     -18.0     -11.9    -4.4     +4.9      +9.8     +16.3    -48.7            -14.3
9   -8.0      +0.2     +9.4     -23.0     -14.0    -4.2     +4.6      +12.6    +21.6    -53.1            -9.0
10  -9.9      +0.0     +11.3    -31.9     -23.3    -13.7    +5.9      +17.8    +30.6    -62.7            -2.3
11  -8.5      +0.9     +13.7    -31.7     -24.1    -12.7    +11.8     +23.6    +38.0    -60.7            +6.4
12  -12.5     +0.1     +15.3    -42.5     -32.7    -19.7    +14.5     +30.0    +47.2    -72.6            +13.5
13  -18.0     -0.3     +19.3    -50.4     -35.5    -18.1    +11.3     +31.9    +53.5    -82.7            +17.4
14  -23.5     +0.5     +25.5    -58.4     -36.8    -13.5    +8.2      +34.7    +61.6    -93.5            +22.8
15  -27.0     +0.5     +28.3    -67.9     -43.7    -18.4    +10.7     +41.4    +71.5    -104.3           +30.8
16  -32.4     +0.9     +33.7    -73.1     -42.7    -11.9    +4.6      +40.7    +75.5    -111.9           +32.4
17  -42.0     -0.1     +40.0    -79.4     -39.3    -0.5     -7.4      +36.8    +78.7    -122.2           +32.5
18  -46.2     -0.0     +43.5    -86.4     -41.2    +1.4     -9.0      +38.6    +83.1    -131.8           +34.6
19  -51.6     +0.3     +48.0    -95.2     -43.5    +3.9     -10.9     +41.6    +89.8    -145.1           +37.1
20  -56.2     +0.2     +51.6    -102.8    -46.5    +4.6     -12.4     +44.5    +96.3    -155.0           +41.3
21  -58.6     -0.7     +52.7    -110.5    -53.8    -1.1     -11.8     +47.5    +101.5   -161.4           +46.6
==  ========  =======  =======  ========  =======  =======  ========  =======  =======  ===============  ==============

At tt and 27 C every level lies within 1 mV of T(k). At tt, T21 rises by
53 mV from 27 to 85 C and falls by 58 mV from 27 to -40 C, while the levels
below 0.8 V move by at most 24 mV. At 27 C the ss corner lowers the
NAND-type half by 24 to 54 mV. At 1.71 V every level lies below its value at
1.8 V at the same corner and temperature, T21 by 51 mV at ss -40 C. The bank moves as a
whole much more than its neighbours part, which is the part of the error
that the seam trim of section 5 takes out at T21 and leaves as INL below it.

4. Neighbours
=============

The difference between neighbours, (T(k + 1) - T(k))/LSB - 1, is listed
below for every pair at every point. It is the DNL of code k inside the
gate bank.

=====  ========  =======  =======  ========  =======  =======  ========  =======  =======  ===============  ==============
pair   tt -40 C  tt 27 C  tt 85 C  ss -40 C  ss 27 C  ss 85 C  ff -40 C  ff 27 C  ff 85 C  ss -40 C 1.71 V  ff 85 C 1.71 V
=====  ========  =======  =======  ========  =======  =======  ========  =======  =======  ===============  ==============
1-2    -0.03     +0.00    +0.03    -0.23     -0.21    -0.18    +0.21     +0.25    +0.26    -0.04            +0.38
2-3    -0.53     -0.01    +0.38    -0.64     -0.17    +0.20    -0.35     +0.22    +0.63    -0.81            +0.43
3-4    -0.39     -0.00    +0.30    -0.46     -0.13    +0.15    -0.29     +0.15    +0.47    -0.58            +0.29
4-5    -0.19     +0.00    +0.20    -0.30     -0.10    +0.10    -0.05     +0.15    +0.36    -0.36            +0.25
5-6    +0.33     +0.01    -0.17    +0.19     -0.02    -0.15    +0.49     +0.04    -0.20    +0.25            -0.08
6-7    +0.59     -0.00    -0.48    +0.71     +0.12    -0.32    +0.22     -0.36    -0.83    +0.91            -0.82
7-8    -0.18     -0.01    +0.10    -0.32     -0.15    -0.03    -0.03     +0.14    +0.24    -0.40            +0.14
8-9    -0.11     +0.01    +0.10    -0.20     -0.08    +0.01    -0.01     +0.11    +0.21    -0.18            +0.21
9-10   -0.08     -0.01    +0.08    -0.36     -0.37    -0.38    +0.05     +0.21    +0.36    -0.39            +0.27
10-11  +0.06     +0.03    +0.09    +0.01     -0.03    +0.04    +0.24     +0.23    +0.30    +0.08            +0.35
11-12  -0.16     -0.03    +0.07    -0.43     -0.34    -0.28    +0.11     +0.26    +0.37    -0.48            +0.28
12-13  -0.22     -0.01    +0.16    -0.32     -0.11    +0.06    -0.12     +0.08    +0.25    -0.40            +0.16
13-14  -0.22     +0.03    +0.25    -0.32     -0.05    +0.18    -0.13     +0.11    +0.32    -0.43            +0.22
14-15  -0.14     +0.00    +0.11    -0.38     -0.28    -0.20    +0.10     +0.27    +0.40    -0.43            +0.32
15-16  -0.22     +0.01    +0.22    -0.21     +0.04    +0.26    -0.24     -0.03    +0.16    -0.30            +0.07
16-17  -0.38     -0.04    +0.25    -0.25     +0.14    +0.46    -0.48     -0.16    +0.13    -0.41            +0.01
17-18  -0.17     +0.00    +0.14    -0.28     -0.08    +0.07    -0.06     +0.07    +0.18    -0.38            +0.08
18-19  -0.22     +0.01    +0.18    -0.35     -0.09    +0.10    -0.08     +0.12    +0.27    -0.53            +0.10
19-20  -0.18     -0.00    +0.14    -0.30     -0.12    +0.03    -0.06     +0.12    +0.26    -0.40            +0.17
20-21  -0.10     -0.04    +0.04    -0.31     -0.29    -0.23    +0.02     +0.12    +0.20    -0.26            +0.21
worst  +0.59     -0.04    -0.48    +0.71     -0.37    +0.46    +0.49     -0.36    -0.83    +0.91            -0.82
=====  ========  =======  =======  ========  =======  =======  ========  =======  =======  ===============  ==============

At the nine corner and temperature points, 13 pairs lie past the aim of
0.4 LSB, and at the two crossings another 12. The worst is the pair T6 and
T7, where the pull-up changes from pfet_01v8 to pfet_01v8_lvt, at -0.83 LSB
at ff 85 C and +0.91 LSB at ss -40 C 1.71 V. The next are the pfet_01v8
pairs T2 to T4, up to 0.64 LSB at the points and 0.81 LSB at the crossing.
Above the boundary no pair passes 0.48 LSB at the nine points. The misses at
the nine points are listed below.

========  ========  ==========
Pair      Point     Difference
========  ========  ==========
T2, T3    tt -40 C  -0.53
T6, T7    tt -40 C  +0.59
T6, T7    tt 85 C   -0.48
T2, T3    ss -40 C  -0.64
T3, T4    ss -40 C  -0.46
T6, T7    ss -40 C  +0.71
T11, T12  ss -40 C  -0.43
T16, T17  ss 85 C   +0.46
T5, T6    ff -40 C  +0.49
T16, T17  ff -40 C  -0.48
T2, T3    ff 85 C   +0.63
T3, T4    ff 85 C   +0.47
T6, T7    ff 85 C   -0.83
========  ========  ==========

At ss -40 C and 1.71 V the pairs T2 and T3, T3 and T4, T6 and T7, T7 and T8,
T11 to T15, T16 and T17 and T18 and T19 part by 0.40 to 0.91 LSB. At ff
85 C and 1.71 V the pairs T2 and T3 and T6 and T7 part by 0.43 and 0.82 LSB.
Every pair stays within 0.91 LSB, so no code of the bank closes at any of
the points, but the design aim is not met and these misses stay listed.

5. Seam gate
============

The level of C21 at every point and how far it moves from its level at tt
and 27 C are listed below, with the control gate of section 6.

===============  =======  ==========  =======  =======  =========  =======  ======
point            T21 (V)  moved (mV)  CTL (V)  over T9  under T12  off mid  inside
===============  =======  ==========  =======  =======  =========  =======  ======
tt -40 C         1.0914   -58.0       0.8882   +1.85    +0.97      +0.40    yes
tt 27 C          1.1493   +0.0        0.8885   +1.53    +1.46      +0.02    yes
tt 85 C          1.2027   +53.4       0.8922   +1.31    +1.93      -0.31    yes
ss -40 C         1.0395   -109.8      0.8741   +1.88    +0.34      +0.74    yes
ss 27 C          1.0962   -53.1       0.8738   +1.51    +0.74      +0.40    yes
ss 85 C          1.1489   -0.5        0.8772   +1.26    +1.13      +0.11    yes
ff -40 C         1.1382   -11.1       0.8910   +1.46    +1.94      -0.22    yes
ff 27 C          1.1975   +48.1       0.8982   +1.42    +2.27      -0.40    yes
ff 85 C          1.2514   +102.1      0.9045   +1.32    +2.71      -0.69    yes
ss -40 C 1.71 V  0.9886   -160.7      0.8463   +1.97    +0.25      +0.82    yes
ff 85 C 1.71 V   1.1966   +47.3       0.8785   +1.50    +2.40      -0.44    yes
===============  =======  ==========  =======  =======  =========  =======  ======

C21 moves from -160.7 to +102.1 mV about tt 27 C, 262.8 mV in all, from
0.9886 V at ss -40 C 1.71 V to 1.2514 V at ff 85 C. This is the range that
the trim must cover with the replica on node B. The trim range of the plan,
0.95 to 1.34 V for B, holds it with 39 mV to spare at the bottom and 89 mV
at the top. At the nine points at 1.8 V alone C21 spans 1.0395 to 1.2514 V,
212 mV.

6. Control gate
===============

The control gate sits at mid code 10, 0.8875 V, and must stay between T9
and T12 at every point (architecture, section 4.2). In the table of
section 5, "over T9" and "under T12" are its margins to the measured levels
T9 and T12 at the same point in LSB, and "off mid" is its distance from the
middle of T10 and T11. It lies inside the window at every point. The least
margin is 0.25 LSB under T12 at ss -40 C 1.71 V and 0.34 LSB at ss -40 C,
where the NAND-type half falls further than the control gate, a nand4 at
ln = 0.15 um. It stands up to 0.82 LSB off the middle of code 10.

7. Mismatch
===========

C21 and the replica are two instances of one cell, the comparator of
section 3 with the sizes of C21. ``python3 -m mouse_ladder.measure.seam mismatch``
on commit cee40ab runs 40 such pairs in one deck on the kit's tt_mm
section, with ngspice's seed 1, at 27 C. The kit draws mismatch for every
instance, so each pair is one sample. The spread of the difference, C21
less the replica, is listed below, with the same run at four times the
widths (``--scale 4``).

=======================  ==========  ===========  ======================  ================
Sizes of C21             Mean (mV)   Sigma (mV)   abs(mean) + 3 sigma     One gate's sigma
=======================  ==========  ===========  ======================  ================
as in the table          -2.30       14.00        44.28 mV, 1.77 LSB      9.42 mV
widths times 4           -0.48       6.96         21.35 mV, 0.85 LSB      4.61 mV
=======================  ==========  ===========  ======================  ================

The difference spreads 1.49 and 1.51 times one gate's spread, near the
square root of two, and four times the area halves it, as the area law
expects. As a second simulation,
``signoff sim signoff/prims.toml gth --corner tt --samples 40`` on commit
cee40ab drew 40 samples of the extracted gate_nand2_lvt with signoff's own
seeds. Its threshold spread by 8.67 mV, against 9.42 mV for one gate of the
pairs above, 8 % apart, within the sampling error of 40 samples.

The seam budget of the plan, section 4.4, has no entry for this difference.
At the table's sizes it reaches 1.77 LSB, so C21 and the replica must be
drawn larger than the bank's other gates. The gate_mismatch stretch row of
the specification bounds one gate's shift at 12.5 mV, \|mean\| + 3 sigma,
which needs one gate's sigma near 4.2 mV, or about five times the area of
the table's sizing by the area law.

8. Open points
==============

The design aim for neighbours is not met. Thirteen pairs at the nine points
and another twelve at the crossings part by 0.40 to 0.91 LSB. Two changes
would close most of them. The first is to draw the pull-ups of C1 to C6 in
pfet_01v8_lvt too, so that the whole bank below the boundary shares one
pull-up device and T6 and T7 no longer meet across a device change. The
threshold-gate study found pfet_01v8 to drift less below 0.8 V, but the
chosen bank already trades drift for tracking there. The second is to
choose the bank from one shape for each family, sized by width alone, so
that all its levels move together from tt to ss and ff. Both need a new run
of the sweep with the corners in its coarse grid.

The corners move the whole bank by up to 110 mV at ss -40 C and 102 mV at
ff 85 C at T21. The trim takes this out at the seam, and below it the
movement is INL, which the plan expects to fail at ss and ff until the gates
themselves are trimmed.

The mismatch of the gates is not in the corner runs. One gate of the
table's C21 spreads by 9.4 mV, 0.38 LSB, which enters the DNL of every code
of the bank. The tgcomp cell must size its gates for matching as well as for
their levels, and the seam and DNL benches of the converter will judge the
result.

The chosen inverters carry large crowbar currents at their thresholds, 41 uA
for C9. The power bench of the converter will weigh them against the 4 mW
of the active power row.
