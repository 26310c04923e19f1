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

The study has two parts. The first sizes the 21 gates and the control
gate, measures their levels at every corner and temperature, and measures
the mismatch between the gate at T21 and its replica (sections 2 to 7). The
second sizes the one-string ladder with its two trim parts, the switches and
the replica, and runs the seam at every point with all 21 gate levels and
all ten taps (sections 8 to 14).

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

``python3 -m mouse_ladder.studies.study`` sizes them in four steps. The runs
of this study were made on commit cee40ab, where the study and seam modules
still stood at the top of the package as ``mouse_ladder.study`` and
``mouse_ladder.seam``. They have since moved, unchanged, first to
``mouse_ladder/measure/`` and then to ``mouse_ladder/studies/``, and every
command of this study is given at the modules' present place.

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

The two choices are compared below, from ``python3 -m mouse_ladder.studies.study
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

The committed size table, ``mouse_ladder/studies/gate_sizes.toml``, is written by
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

The gate-bank study has since sized the bank again in one pull-up family and
written the committed table anew, so the table above is the one that
sections 3 to 14 were run with, not the one that the cells take. The
command of this section now writes its table to
``build/study/seam_gate_sizes.toml``.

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
figure of sections 3 to 6 is from ``python3 -m mouse_ladder.studies.seam levels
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
section 3 with the sizes of C21. ``python3 -m mouse_ladder.studies.seam mismatch``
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

8. Trimmed ladder
=================

8.1 Model
---------

The seam model is the plan's ladder of section 4.3 at schematic level, built
from kit devices only. One res_high_po string runs from VDDA to VSS through
a pfet_01v8 PD switch, the top trim part, node A, the ten upper segments,
node B, the bottom fixed part, the bottom trim part and an nfet_01v8 PD
switch. Each trim part has 64 taps. The 6-bit code closes one pfet_01v8
switch from a tap of the top part to the top PD switch and one nfet_01v8
switch from a tap of the bottom part to the bottom PD switch, each with its
full gate drive. The part of each trim string beyond its closed tap hangs
from that tap and carries no current.

The double-tail comparators are left out. Each of the taps T22 to T31 is
loaded by 31.1 fF, the input capacitance that the ``dt_delay`` bench prints
for the extracted cell (double-tail comparator datasheet, section 4). The
replica is the comparator of section 3, with its input on B. Switch drains
and sources carry the areas that the kit's symbols give their fingers. The
resistors carry the kit's own substrate capacitance.

``python3 -m mouse_ladder.studies.trim_study`` runs the model. Every figure
of sections 8 to 14 is from ``python3 -m mouse_ladder.studies.trim_study
--size --jobs 7`` on commit 41050e9, which took 256 s on eight cores,
unless its paragraph names another run. The sizes of section 8.3 are the
committed ``mouse_ladder/studies/ladder_sizes.toml`` that this run wrote.

8.2 Sizing
----------

B and A follow from the string alone. For B at the target of code n and A
at 1.400 V, the resistance from B to VSS is 10 R_seg B/(A - B), and the
resistance from VDDA to A is 2/7 of all that lies below A. Each step of a
trim part is the difference of two neighbouring codes, so a top step is 2/7
of the bottom step of the same code, and the fixed parts absorb the switch
resistances. The targets run from 0.94995 V in 64 steps of 6.192 mV to
1.34005 V, just over the plan's range of 0.95 to 1.34 V.

The resistance from B to VSS grows as 1/(A - B), so the steps grow from
87 Ohm at code 0 to 4.4 kOhm at code 62 at the bottom, and from 25 Ohm to
1.25 kOhm at the top. Each is drawn as one width of res_high_po, 5.73 um,
with its length from the kit's scalable model at tt and 27 C. A step under
the shortest piece of 0.5 um is drawn as pieces in parallel, and one over
25 um as pieces in series.

The switch resistances are measured rather than assumed. The sizing runs
the string at tt and 27 C, reads each switch drop over the sub-ladder
current at every code, and sizes the string again with those figures. Two
such rounds leave B within 0.1 mV of its target at every code at tt and
27 C.

The segment resistance sets the current and the recovery. At 200 Ohm a
segment, the sub-ladder is 2 kOhm and carries (A - B)/2 kOhm, 225 uA at
code 0 and 0.405 mW from VDDA, the most of any code. The switches set how far
B and A move away from tt and 27 C. The candidates tried are listed below,
from ``python3 -m mouse_ladder.studies.trim_study --candidates --jobs 8`` on
commit b8a9d8e. Each is sized by the same two rounds and run at tt 27 C,
ss -40 C, ss 85 C, ff -40 C, ff 85 C and ss -40 C 1.71 V. The recovery is
that of section 11 at ss 85 C with high passives.

====================  ==================  =====================  ============  =================  ============  ============
Candidate             Top switches (Ohm)  Bottom switches (Ohm)  A moves (mV)  Largest step (mV)  Code 32 (ns)  Code 48 (ns)
====================  ==================  =====================  ============  =================  ============  ============
short top switch      152                 355                    10.08         7.84               7.27          17.75
narrow bottom switch  187                 736                    7.57          6.84               7.97          19.23
wide bottom switch    187                 174                    3.77          6.43               7.97          20.49
chosen                152                 174                    2.82          6.44               7.77          20.35
chosen at 150 Ohm     152                 175                    3.71          6.44               5.91          15.57
====================  ==================  =====================  ============  =================  ============  ============

The first candidate draws its top switches at L = 0.15 um. Its A moves by
10.08 mV, most of it at ff 85 C at the high codes, where the 63 open top
switches leak into the taps below the closed one and the string carries
least. The others draw the top switches at L = 0.35 um. A bottom switch of
736 Ohm moves B by its own spread over the corners, and since the steps of
B grow as B falls, that spread widens them. Quartering it brings the
largest step from 6.84 to 6.43 mV and the movement of A from 7.57 to
3.77 mV. A top PD switch of twice the width takes A to 2.82 mV. A segment of
150 Ohm recovers faster but moves A further, as every switch counts for
more against a shorter string.

8.3 Sizes
---------

The chosen ladder is listed below, at tt and 27 C.

====================  =============================  ===============
Part                  Drawn                          Resistance
====================  =============================  ===============
segment, ten          one piece of 2.245 um          199.9 Ohm
top fixed part        two pieces of 13.05 um         1623.9 Ohm
bottom fixed part     three pieces of 22.515 um      4044.2 Ohm
top step 0            five parallel of 0.91 um       24.9 Ohm
top step 31           two parallel of 1.405 um       76.2 Ohm
top step 62           one piece of 20.76 um          1248.6 Ohm
bottom step 0         two parallel of 1.78 um        86.8 Ohm
bottom step 31        one piece of 3.42 um           266.5 Ohm
bottom step 62        three pieces of 24.435 um      4370.4 Ohm
====================  =============================  ===============

The string is 229 pieces of res_high_po at 5.73 um, 5722 um2 of body. The
switches are listed below.

=================  ==========  ================  =======  ===============
Switch             Device      W/L (um)          Fingers  Count
=================  ==========  ================  =======  ===============
top PD             pfet_01v8   200/0.35          20       one
top trim           pfet_01v8   60/0.35           6        64
bottom trim        nfet_01v8   8/0.15            4        64
bottom PD          nfet_01v8   20/0.35           10       one
=================  ==========  ================  =======  ===============

At tt and 27 C the two top switches come to 151.6 Ohm and the two bottom
ones to 174.1 Ohm, averaged over the codes. Both PD switches are drawn at
L = 0.35 um, as the plan asks of every device that blocks a supply in PD.
The top trim switches are too, for the leakage of the first candidate. The
bottom trim switches stay at L = 0.15 um, as the string's figures at ff 85 C
show no leakage of theirs. An nfet_01v8 of four 1 um
fingers at L = 0.15 um stops ngspice at ss -40 C on a model parameter
check, so the fingers are 2 um wide. The ladder and the replica also
simulate at sf and fs and 27 C at codes 0 and 63.

9. Trim over the codes
======================

B and A over all 64 codes at every point are listed below. "A moves" is the
greatest less the least A over the codes, and the power is VDDA times the
ladder current at code 0.

=====================  ======  =======  ===============  =======================  ============  ==========
Point                  B0 (V)  B63 (V)  Least step (mV)  Largest step (mV, code)  A moves (mV)  Power (mW)
=====================  ======  =======  ===============  =======================  ============  ==========
tt -40 C               0.9446  1.3389   6.15             6.39 (6)                 0.92          0.418
tt 27 C                0.9499  1.3400   6.18             6.21 (19)                0.05          0.405
tt 85 C                0.9550  1.3414   6.02             6.23 (37)                0.86          0.392
ss -40 C               0.9454  1.3388   6.14             6.36 (6)                 0.70          0.417
ss 27 C                0.9507  1.3400   6.16             6.20 (50)                0.57          0.405
ss 85 C                0.9560  1.3413   5.99             6.22 (38)                1.17          0.391
ff -40 C               0.9428  1.3388   6.18             6.44 (6)                 0.97          0.419
ff 27 C                0.9491  1.3401   6.19             6.23 (6)                 0.48          0.406
ff 85 C                0.9550  1.3415   6.03             6.24 (38)                0.80          0.392
ss -40 C 1.71 V        0.8966  1.2715   5.86             6.05 (6)                 2.82          0.375
ff 85 C 1.71 V         0.9067  1.2742   5.73             5.93 (37)                1.32          0.353
tt 27 C 1.71 V         0.9015  1.2728   5.87             5.91 (36)                1.90          0.365
tt 27 C 1.89 V         0.9982  1.4073   6.48             6.51 (2)                 1.62          0.448
ss 85 C high passives  0.9562  1.3419   5.98             6.26 (37)                1.08          0.346
ff 85 C low passives   0.9539  1.3403   6.07             6.18 (48)                0.73          0.455
=====================  ======  =======  ===============  =======================  ============  ==========

At tt and 27 C, B runs from 0.9499 to 1.3400 V in steps of 6.18 to
6.21 mV and A stays within 0.05 mV of 1.4000 V. Elsewhere A moves by at
most 1.2 mV at 1.8 V, 2.8 mV at 1.71 V and 1.6 mV at 1.89 V, against the
aim of 6.25 mV. B rises with every code at every point. The steps pass
6.25 mV at -40 C, by up to 6.44 mV at ff -40 C from code 6, at 1.89 V, where
every step is VDDA/1.8 V times larger by the ratio of the string, and by
0.01 mV at ss 85 C with high passives. At -40 C the body of
every piece falls by 3.6 % while its head holds, so short pieces, whose
heads weigh more, fall less, and the trim steps part from the segments.
The misses of the step aim are listed in section 14. The largest step adds
0.004 LSB to the trim term of the plan's seam budget.

10. Seam at every point
=======================

10.1 Settled code
-----------------

The binary search after CAL keeps each bit whose trial leaves the replica
low, so it ends at the highest code at which B lies below the replica
threshold, and tracking then moves between that code and the next. For
each point the code run gives the replica output at every code. The settled
code, B, A and T22 there, the drop across the two switches at each rail,
and the margin to each end of the trim range are listed below, with the
level of C21 at the same point. The margins are in mV of B, with the codes
in brackets.

=====================  ====  =======  ======  ======  =======  =============  ================  ==========  ===========
Point                  Code  C21 (V)  B (V)   A (V)   T22 (V)  Top drop (mV)  Bottom drop (mV)  Low margin  High margin
=====================  ====  =======  ======  ======  =======  =============  ================  ==========  ===========
tt -40 C               22    1.0893   1.0837  1.3995  1.1153   23.0           21.6              139 (22)    255 (41)
tt 27 C                32    1.1503   1.1481  1.4000  1.1733   19.1           21.9              198 (32)    192 (31)
tt 85 C                40    1.2053   1.1996  1.4013  1.2198   15.4           20.5              245 (40)    142 (23)
ss -40 C               14    1.0397   1.0337  1.3990  1.0702   28.2           27.9              88 (14)     305 (49)
ss 27 C                24    1.1006   1.0987  1.3995  1.1288   24.1           28.7              148 (24)    241 (39)
ss 85 C                32    1.1553   1.1503  1.4007  1.1753   20.2           27.8              194 (32)    191 (31)
ff -40 C               30    1.1362   1.1330  1.3993  1.1596   18.4           14.8              190 (30)    206 (33)
ff 27 C                39    1.1974   1.1914  1.4002  1.2123   15.0           16.5              242 (39)    149 (24)
ff 85 C                48    1.2530   1.2495  1.4019  1.2648   11.0           14.8              295 (48)    92 (15)
ss -40 C 1.71 V        14    0.9852   0.9806  1.3267  1.0152   30.1           27.7              84 (14)     291 (49)
ff 85 C 1.71 V         49    1.1957   1.1925  1.3313  1.2064   10.9           14.0              286 (49)    82 (14)
tt 27 C 1.71 V         32    1.0941   1.0899  1.3288  1.1138   19.9           21.7              188 (32)    183 (31)
tt 27 C 1.89 V         32    1.2073   1.2062  1.4710  1.2326   18.5           22.3              208 (32)    201 (31)
ss 85 C high passives  32    1.1553   1.1509  1.4020  1.1760   17.9           24.6              195 (32)    191 (31)
ff 85 C low passives   48    1.2530   1.2477  1.4000  1.2630   12.9           17.2              294 (48)    93 (15)
=====================  ====  =======  ======  ======  =======  =============  ================  ==========  ===========

The least margin is 84 mV and 14 codes below, at ss -40 C and 1.71 V, and
82 mV and 14 codes above, at ff 85 C and 1.71 V. At the nine points at 1.8 V
the codes run from 14 to 48. The switch drops stay within 31 mV of their
rails.

10.2 DNL
--------

The DNL of codes 1 to 30 is formed from the 21 gate levels of the same
point, from the level run of section 3 with C21 at the replica's sizes, and
from the nine taps T22 to T30 and A as T31 at the settled code. The DNL of
largest magnitude at the settled code and one code up, the DNL of code 21
and the INL of largest magnitude among T1 to T31 at the settled code are
listed below. The INL is given two ways. The endpoint INL is measured from
the line through T1 and T31, in LSB of that line, which is the fit of the
specification's INL row. The absolute INL is measured from the transfer
function, 0.625 V + k x 25 mV, in LSB of 25 mV. The ladder column is VDDA
times the ladder current at the settled code, and the replica column is the
replica's supply current. The ladder draws 0.12 to 0.34 mW.

The endpoint column is from
``python3 -m mouse_ladder.studies.trim_study --jobs 3`` on commit d141b62
with the linearity functions and INL columns of commit 27477e4, which took
269 s. The trim study of commit d141b62 reads its gate table through a
misnamed call, ``study.loadseam._simple``, which this run set back to
``study.load_table``. Every other column of the run agrees with the run of
section 8.1 to the last digit listed.

Both INL columns were read from the levels T1 to T31 in order of k. The
linearity code now reads INL from the transitions that the encoder gives,
by code density, as it reads DNL, so two neighbouring levels that stand
out of order read no INL. Where a point holds such a pair its INL would
read differently today. The trim study was not run again with that
reading.

=====================  ====  ======  ================  ===========  =================  =================  ===========  ============
Point                  Code  DNL 21  Worst DNL (code)  One code up  Endpoint INL (at)  Absolute INL (at)  Ladder (mW)  Replica (uA)
=====================  ====  ======  ================  ===========  =================  =================  ===========  ============
tt -40 C               22    +0.04   +0.59 (6)         +0.59 (6)    -2.49 (T21)        -2.43 (T21)        0.290        76.0
tt 27 C                32    -0.08   -0.08 (21)        +0.14 (21)   -0.07 (T22)        -0.07 (T22)        0.227        91.9
tt 85 C                40    -0.42   -0.48 (6)         -0.48 (6)    +2.20 (T21)        +2.21 (T21)        0.177        99.3
ss -40 C               14    +0.22   +0.71 (6)         +0.71 (6)    -4.55 (T21)        -4.41 (T21)        0.336        50.4
ss 27 C                24    +0.13   -0.37 (9)         -0.37 (9)    -2.04 (T21)        -1.98 (T21)        0.271        66.3
ss 85 C                32    -0.20   +0.46 (16)        +0.46 (16)   -0.85 (T12)        -0.79 (T12)        0.221        74.1
ff -40 C               30    -0.06   +0.49 (5)         +0.49 (5)    -0.60 (T22)        -0.61 (T22)        0.244        110.5
ff 27 C                39    -0.41   -0.41 (21)        -0.36 (6)    +1.94 (T21)        +1.90 (T21)        0.188        120.3
ff 85 C                48    -0.53   -0.83 (6)         -0.83 (6)    +4.11 (T21)        +4.12 (T21)        0.134        130.3
ss -40 C 1.71 V        14    +0.20   +0.91 (6)         +0.91 (6)    -4.64 (T21)        -6.59 (T21)        0.303        36.6
ff 85 C 1.71 V         49    -0.57   -0.82 (6)         -0.82 (6)    +4.27 (T21)        -2.75 (T31)        0.116        109.8
tt 27 C 1.71 V         32    -0.21   -0.21 (21)        -0.20 (2)    +0.46 (T11)        -2.85 (T31)        0.204        72.3
tt 27 C 1.89 V         32    +0.01   +0.19 (18)        +0.25 (21)   -0.30 (T12)        +2.84 (T31)        0.250        112.5
ss 85 C high passives  32    -0.17   +0.46 (16)        +0.46 (16)   -0.86 (T12)        -0.79 (T12)        0.195        74.8
ff 85 C low passives   48    -0.60   -0.83 (6)         -0.83 (6)    +4.17 (T21)        +4.12 (T21)        0.156        129.7
=====================  ====  ======  ================  ===========  =================  =================  ===========  ============

Code 21 stays within 0.60 LSB at every point, and within 0.53 LSB at the
nine points at 1.8 V. Its width follows (A - B)/10 and narrows as B rises
when hot, as the plan expects. The worst codes of the converter are those
of the gate bank, code 6 above all, where T6 and T7 meet across a change of
pull-up device (section 4). At the nine points the worst is 0.83 LSB at
ff 85 C, within the design aim of 0.875 LSB. At ss -40 C and 1.71 V code 6
reads +0.91 LSB at both trim codes, past the aim. This is a listed miss and
stays in the study. The DNL of every code at every point is in the run's
output.

11. Recovery after PD
=====================

After a PD of any length the taps start drained. The recovery run sets every
node of the string, the tap loads and the switch nodes to 0 V, holds PD high
for 1 ns and lets it fall in 0.1 ns. The time to half an LSB is the time
from the fall until a tap last leaves 12.5 mV about its value in the
operating point with PD low, and the slowest of B, T22 to T30 and A is
listed. The runs at ss and 85 C with high passives are listed below, at the
settled code of that point and at codes across the range.

=====  ===========  =====================
Code   Slowest tap  To half an LSB (ns)
=====  ===========  =====================
0      T26          3.21
16     T24          4.33
32     B            7.77
48     B            20.35
63     B            89.85
=====  ===========  =====================

At ss 85 C with high passives the loop holds code 32, and the slowest tap
settles in 7.77 ns, within the aim of 10 ns. The recovery slows with the
code, because the string grows as B nears A, and the top trim part carries
one switch drain for every code between its closed tap and A. At
ff 85 C with low passives the loop holds code 48, where B takes 12.95 ns.
This is a listed miss of the aim at the hot fast point.

With 3.8 pF on every tap, the decoupling that the double-tail comparator's
kick would need (double-tail comparator datasheet, section 4.3), T24 takes
537 ns at code 32 at ss 85 C with high passives. The ladder cannot both
recover in one cycle and hold such decoupling within its 1 mW.

12. Hand checks
===============

Three figures were compared once with a hand calculation at tt and 27 C,
at the settled code 32. The hand figures are listed below beside the runs.

=============================  ===========  ==========  =====
Figure                         Hand         Run         Ratio
=============================  ===========  ==========  =====
T22                            1.1733 V     1.1733 V    1.000
bottom trim switch drop        12.08 mV     12.43 mV    0.972
recovery to half an LSB        6.83 ns      6.27 ns     1.089
=============================  ===========  ==========  =====

The tap voltage is the divider of the piece resistances from the kit's sheet
figures with the sized switch resistances. The switch drop is the string
current of that divider through 767 Ohm um over 8 um, the on resistance of
a one-device run at 20 mV. The recovery sums, over the nodes between the
two closed taps, each node's capacitance times the resistance that it sees
to the rails. The capacitances are the tap loads, the kit's substrate
capacitance of each piece and the zero-bias junctions of each switch drain.
For a uniform line held at both ends this sum is RC/6 and the slowest mode
RC/pi^2, so the sum is scaled by 6/pi^2, and the slowest tap comes from
0 V to within 12.5 mV of its 1.40 V in tau ln(1.40/0.0125), with tau
1.45 ns by hand.

13. Replica
===========

C21 and the replica are one cell, the nand2 of the size table at
wn = 3.36/0.5 um and wp = 4.02/0.35 um in pfet_01v8_lvt, with the booster
of section 3. The nfets are eight times the table's. The pfets are widened
a little more, because eight times the table's pfet puts the level at
1.132 V. At these sizes the level is 1.1503 V at tt and 27 C, where the
table's C21 reads 1.1489 V (section 10.1). The bank of section 10 carries
C21 at the same sizes.

``python3 -m mouse_ladder.studies.trim_study --mismatch`` on commit 94b1b01
runs the 40 pairs of section 7 at these sizes. The difference spreads by
5.31 mV with a mean of -0.14 mV, 16.07 mV or 0.64 LSB \|mean\| + 3 sigma, and
one gate by 3.51 mV, within the 4.2 mV that the gate_mismatch row needs.
The difference is not in the corner runs, and it adds to the DNL of code 21.

The replica sits at its own threshold by construction and draws 37 to
130 uA from VDDA while the converter runs, up to 0.23 mW, of the 4 mW of the
active power row. PD puts it in standby.

14. What the scheme leaves uncorrected
======================================

The trim takes the movement of T21 out at the seam. Everything else stays.
The gate levels keep their errors of section 3, so the absolute INL at T21
reaches -4.41 LSB at ss -40 C and +4.12 LSB at ff 85 C, and -6.59 LSB at
ss -40 C and 1.71 V. A follows VDDA, so T31 stands 2.7 to 2.9 LSB off
1.400 V at 1.71 and 1.89 V, an absolute INL that is a gain error.

The specification's INL row takes the endpoint fit, which leaves out the
offset of T1 and the gain. The endpoint INL at T21 reaches -4.55 LSB at
ss -40 C and +4.11 LSB at ff 85 C, and -4.64 LSB at ss -40 C and 1.71 V
and +4.27 LSB at ff 85 C and 1.71 V. These figures are from the run named
in section 10.2, which also lists both kinds at every point. The stretch
INL row, at most 1.0 LSB, is expected to fail at nine of the fifteen
points, at tt -40 C and tt 85 C as well as at ss and ff, until the gates
themselves are trimmed, as the plan says. It holds only at tt 27 C at all
three supplies, at ss 85 C, also with high passives, and at ff -40 C.

The misses of the design aims are listed below.

==================================  ===============================  =========
Point                               Figure                           Aim
==================================  ===============================  =========
tt -40 C                            B steps by 6.39 mV from code 6   6.25 mV
ss -40 C                            B steps by 6.36 mV from code 6   6.25 mV
ff -40 C                            B steps by 6.44 mV from code 6   6.25 mV
tt 27 C 1.89 V                      B steps by 6.51 mV from code 2   6.25 mV
ss 85 C high passives               B steps by 6.26 mV from code 37  6.25 mV
ss -40 C 1.71 V, trim code 14       DNL of code 6 is +0.91 LSB       0.875 LSB
ss -40 C 1.71 V, trim code 15       DNL of code 6 is +0.91 LSB       0.875 LSB
ff 85 C low passives, trim code 48  B recovers in 12.95 ns           10 ns
==================================  ===============================  =========

The sizes handed to the drawn ladder and replica are those of section 8.3
and section 13, committed in ``mouse_ladder/studies/ladder_sizes.toml``.

15. Open points
===============

The design aim for DNL is met at the nine corner and temperature points,
where the worst code reads 0.83 LSB, and missed at ss -40 C and 1.71 V, where
code 6 reads +0.91 LSB (section 10.2). The seam itself is not the cause,
since code 21 stays within 0.60 LSB everywhere. Code 6 is the pair T6 and T7 of
the gate bank, where the pull-up changes from pfet_01v8 to pfet_01v8_lvt
(section 4). The change that would close it is to draw the pull-ups of C1
to C6 in pfet_01v8_lvt too, so that the whole bank below the boundary
shares one pull-up device. The threshold-gate study found pfet_01v8 to
drift less below 0.8 V, but the trim now takes the movement of the bank out
at the seam, and the bank is chosen for its partings, not its drift. A
second change is to choose the bank from one shape for each family, sized
by width alone, so that all its levels move together from tt to ss and ff.
Both need a new run of the sweep with the corners in its coarse grid.

The recovery from drained taps misses its aim of 10 ns at ff 85 C with low
passives, where the loop holds code 48 and B takes 12.95 ns. The top trim
switches set it, with one drain on the string for every code below the
closed tap. A segment of 150 Ohm takes code 48 at ss from 20.35 to
15.57 ns for a third more ladder current (section 8.2). Narrower top trim switches at a
matched ratio to the bottom ones, or a coarse and fine selection that puts
fewer drains on the string, would take more off it, and the ladder row
carries the choice.

The steps of B pass 6.25 mV at -40 C, by up to 0.19 mV, because the heads
of the short pieces carry no temperature coefficient. Drawing each top step
from the same pieces as its bottom step, two in parallel below and seven
above, would hold the ratio at every temperature, at nine pieces a step. At 1.89 V every step is larger by the ratio of the supply.

The taps cannot carry the 3.8 pF that the double-tail comparator's kick
would need and still recover in one cycle (section 11). The kick must come
down at the comparator, by a common-mode neutralisation or a smaller pair.

The mismatch of the gates is not in the corner runs. One gate of the
table's C21 spreads by 9.4 mV, 0.38 LSB, which enters the DNL of every code
of the bank. C21 and the replica are drawn at eight times the nfet width
and spread by 16.1 mV between them (section 13). The tgcomp cell must size
its other gates for matching as well as for their levels, and the seam and
DNL benches of the converter will judge the result.

The chosen inverters carry large crowbar currents at their thresholds, 41 uA
for C9, and the replica draws up to 130 uA at its threshold. The power bench
of the converter will weigh them against the 4 mW of the active power row.
