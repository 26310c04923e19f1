=================
Gate-bank study
=================

1. Design
=========

The threshold-gate bank makes the lower 21 decisions of the converter and
the standby decision at mid code 10 (architecture, sections 2 and 4.2).
Each comparator C1 to C21 is a threshold gate followed by a booster
inverter, so that its output T(k) is 1 when VIN lies above its level. C1 to
C10 are NOR-type gates or inverters and C11 to C21 NAND-type gates. CTL is
one more gate at 0.8875 V whose boosted output, through a standby driver,
is the standby input of both halves: above CTL the NOR-type half is forced
to T = 1 and below it the NAND-type half to T = 0.

This study sizes the bank again at schematic level, so that the cells of
the next step are drawn once. It replaces the gate table of the seam study
(seam study, section 2), whose bank parted neighbours by up to 0.91 LSB
where the pull-up changed family, whose gates spread by 9.4 mV one sigma,
and which had no bound on settling, power or input load. The aims are
listed below.

==============================================  ==========================================
Aim                                              Value
==============================================  ==========================================
VIN pull-up family                               pfet_01v8_lvt for every gate, unless a
                                                 change of family costs at most 0.4 LSB
One gate's threshold spread, one sigma           at most 4.2 mV, 40 tt_mm samples at tt 27 C
Neighbouring levels, nine corner points          within 0.4 LSB
Neighbouring levels, crossings                   within 0.5 LSB
CTL at tt 27 C                                   0.853 to 0.922 V (T9 + 0.125 LSB to
                                                 T12 - 0.125 LSB)
Boosted output settling at ss 85 C               within 5 ns of a step to 0.5 LSB past the level
Bank, CTL, boosters and replica at tt            at most 1.2 mW over a uniform input
Every size                                       simulates in tt, ss, ff, sf and fs
==============================================  ==========================================

The nine points are tt, ss and ff at -40, 27 and 85 C and 1.8 V. The
crossings are ss -40 C and ff 85 C at 1.71 V, and tt 27 C with high and
with low passives.

2. Method
=========

2.1 Shapes and tuning
---------------------

``python3 -m mouse_ladder.studies.bank`` sizes the bank. Every gate is the
threshold-gate generator's own schematic, and every VIN pull-up is
pfet_01v8_lvt. A shape is a kind with its two lengths. The search runs
every shape of the grid below, starts each at 1 um for both widths, and
tunes one width at tt 27 C until the gate's output falls through half the
supply at its level. A gate below its level widens its pfets and one above
widens its nfets, doubling and then halving the bracket on a 10 nm grid up
to 16 um. A tuned gate is kept where it lies within a quarter LSB of its
level. Every kept gate is then swept at the nine points and the four
crossings.

The grid of the search is listed below.

==================  ==============================  ======================  ======================
Gates               Kinds                           ln (um)                 lp (um)
==================  ==============================  ======================  ======================
C1 to C10 and CTL   inv, nor2, nor3, nor4           0.35, 0.5, 0.75, 1,     0.35, 0.5, 1, 2
                                                    1.5, 2
C11 to C21 and CTL  nand2, nand3, nand4             0.5, 1, 2               0.5, 1, 2
C1 to C6, mixed     inv, nor2, nor3, nor4 in        0.5, 1, 2               0.5, 1, 2
                    pfet_01v8
==================  ==============================  ======================  ======================

2.2 Choice
----------

The bank is built of four runs, each of one shape tuned by width alone:
C1, C2 to C9, C10 and C11 to C21. Within a run the gates share their kind
and lengths, so that neighbours move together over the corners. C1 and C10
stand alone because C1 needs the strongest pull-down of the bank and C10
meets the change of kind at the standby boundary. The parting of two
neighbours is (T(k + 1) - T(k))/LSB - 1 at one point. A bank's score is its
worst parting as a share of the aim at that point, 0.4 LSB at the nine
points and 0.5 LSB at the crossings, so a score of 1 meets both aims. The
banks are ranked by score and then by gate area.

The control gate is the fastest gate, by its longer length, that lands
inside its window at tt 27 C and keeps at least 0.5 LSB from T9 and from
T12 of the same bank at every point and crossing.

2.3 Settling
------------

Each comparator drives the capture of the next rising edge, and when VIN
crosses the standby boundary the gate must first leave standby. The
settling bench therefore runs the whole bank as it is wired in the
converter, at ss 85 C. CTL's booster drives two inverters, an nfet of
1/0.15 um with a pfet of 2/0.15 um and an nfet of 4/0.15 um with a pfet of
8/0.15 um, whose output is the standby input of all 21 gates. For each
gate VIN starts at 0.625 V, steps to 0.5 LSB above the gate's level at
ss 85 C, then to 1.425 V, and then to 0.5 LSB below the level, each step
30 ns after the last. The settling time is the time from the step until the
boosted output enters and stays within 10 % of the supply of its rail.

A gate leaves standby through devices whose current falls and whose
capacitance grows with their length. Its settling grows about with its
number of parallel devices times the square of its nfet length, the
release figure of the study. The best bank is tried first. Where it misses
5 ns, each run whose slowest gate took t is held to a release figure below
its last one times 5 ns / t, no run grows, and the best bank within that is
tried next, up to five banks. Of the banks tried, the study keeps the one
whose worse aim, score or slowest settling over 5 ns, is missed by least.

Scaling a run for matching (section 2.4) moves how it follows the corners,
so after matching each lone gate, C1 and C10, is chosen again among the
search's gates at its level that leave standby no slower. Each is run as a
comparator at every point beside the matched bank, and one that joins its
neighbours better, with its own sigma within 4.2 mV, takes its place.

2.4 Matching, power and load
----------------------------

The gates of each bank tried are each drawn 40 times in one run of the kit's tt_mm
section at 27 C with ngspice's seed 1. The kit draws mismatch for every
instance, so each copy is one sample. Where a gate of a run spreads by more
than 4.2 mV, every gate of the run is scaled in W and L by the worst
sigma over 4.0 mV and tuned back to its level, up to three times. The
target sits inside the bound by half the sampling error of 40 samples.

The current of each comparator is taken with its own supply at its own
level and at 1.025 V, with its standby released. The bank's power is the
mean supply power of the wired bank with the replica, a copy of C21 with
its input at C21's level, over a DC sweep of VIN from 0.625 to 1.425 V in
1 mV steps at tt 27 C. The input capacitance of the wired bank is the
imaginary part of the VIN current at 1 MHz over 2 pi f.

2.5 DNL yield
-------------

The yield is a behavioural draw of 1,000 converters at every point and
crossing with Python's generator seeded at 16. Each converter takes the 21
comparator levels of the point, each moved by a normal draw with its gate's
sigma. Node B is the replica's level, C21's level at the point with a draw
of its own at C21's sigma, plus the trim's rounding, uniform over one
6.25 mV step. A is 1.400 V times the supply over 1.8 V. T22 to T30 divide
A - B in ten, and each double-tail trip point adds a normal draw with the
comparator's offset sigma at its process (4.02, 4.23 and 3.84 mV at tt, ss
and ff, from the double-tail comparator datasheet, section 4). The codes
come from the encoder model of the linearity code, so a bubble gives the
code that the converter would give. A converter passes when every \|DNL\| of
codes 1 to 30 is at most 1 LSB and no code is missing between 0.625 and
1.425 V.

3. Pull-up family
=================

The study tried the bank in one family and the best mixed bank, whose C1
to C6 pull up through pfet_01v8 as in the seam study's table. Both tries
are listed below, from the gate thresholds of the search, with the worst
neighbour difference of each and where it lies.

============================  ====================================================================  ====================  ============================
Try                           Shapes (C1, C2 to C9, C10, C11 to C21)                                Worst at the points   Worst at the crossings
============================  ====================================================================  ====================  ============================
one family, pfet_01v8_lvt     nor2 0.75/1, inv 2/0.5, inv 2/0.35, nand3 0.5/0.5                     +0.37 (T1, ff 85 C)   -0.48 (T10, ss -40 C 1.71 V)
mixed, C1 to C6 in pfet_01v8  inv 0.5/0.5, inv 1/0.5, inv 0.35/0.35, nand2 0.5/0.5                  +2.61 (T6, ff -40 C)  +2.59 (T6, ss -40 C 1.71 V)
============================  ====================================================================  ====================  ============================

In the mixed try the change of family parts T6 and T7 by up to 2.61 LSB at
the points, far past the 0.4 LSB that would allow it, so every pull-up is
drawn in pfet_01v8_lvt. The shapes are given as kind and ln/lp in um. The
mixed try takes its runs from the 12 best of each part, and its C1 to C6
run is the one that joins the lvt gates best. The two families drift apart
with temperature. From -40 to 85 C the pfet_01v8 gates C1 to C6 of the
seam study's table drifted by -6 to +46 mV and the lvt gates C1 to C6 of
this study drift by -60 to -11 mV, so no pfet_01v8 run meets an lvt run
within the aim at both ends of the range.

The one-family bank pays for this at the bottom of the range. An lvt gate
at 0.65 V falls when hot, and of all C1 sizings of the search the highest
level at ff 85 C is 0.6251 V (nor2 2/0.35), 0.1 mV above the bottom of the
input range. Below 0.625 V code 0 lies outside the range and counts as a
missing code, which the DNL yield of section 10 shows.

4. Settling tries
=================

``python3 -m mouse_ladder.studies.bank --reuse --jobs 8`` on commit
240eb5f made every figure of sections 4 to 12 and wrote the size table. It
took 20 minutes on eight cores. The shape search that it reused was made
in four parts while the grid grew, each with the module's own tuning and
sweep, and kept in ``build/study/bank/search.json``. The same command on
commit 38bfe26, before lone gates were chosen again, chose the same bank
and gave the same figures from section 5 on.

Three banks were tried. Each was matched (section 6) and its lone gates
chosen again before its levels at every point and its settling were run,
so the neighbour figures below are those of the matched gates. The shapes
are given as kind and ln/lp in um for C1, C2 to C9, C10 and C11 to C21, as
the search ranked them.

===  =========================================================  =====================  ============================  ========================
Try  Shapes                                                     Worst at the points    Worst at the crossings        Slowest settling (ns)
===  =========================================================  =====================  ============================  ========================
1    nor2 0.75/1, inv 2/0.5, inv 2/0.35, nand3 0.5/0.5          +0.39 (T10, ff 85 C)   -0.42 (T16, ss -40 C 1.71 V)  9.04 (C2 falling)
2    inv 0.5/1, inv 1/0.5, inv 1.5/0.5, nand2 0.5/0.5           +0.58 (T10, ff 85 C)   -0.65 (T10, ss -40 C 1.71 V)  5.75 (C1 falling)
3    nor2 0.35/1, inv 0.75/0.35, inv 1/0.35, nand2 0.5/0.5      -0.63 (T10, ss -40 C)  -0.79 (T10, ss -40 C 1.71 V)  4.78 (C1 falling)
===  =========================================================  =====================  ============================  ========================

No bank meets both aims. Try 1 parts its neighbours within both aims, but
leaves standby in 9.04 ns, because its NOR-type gates pull down through
2 um nfets. Try 3 settles within 5 ns, but its shorter pull-downs follow
the NAND-type half less well at the standby boundary, T10 to T11, where the
kind changes, and part it by 0.79 LSB at ss -40 C 1.71 V. The study keeps
try 2, whose worse aim is missed by least: its worst neighbour difference
is 1.45 times the aim and its slowest settling 1.15 times, against 1.81 for
try 1 and 1.58 for try 3. In try 2 no other gate at C1's or C10's level
that leaves standby as fast joined its matched neighbours better, so both
stayed as the search chose them.

5. Size table
=============

The size table that the run of section 4 wrote is listed below. The
committed table, ``mouse_ladder/studies/gate_sizes.toml``, has since been
written again by the drawn-bank sizing of sections 14 to 16, which
starts from this one. Every VIN pull-up is pfet_01v8_lvt. The 27 C column
is the gate's own threshold at tt, where its output falls through half the
supply, and the drift runs from -40 to 85 C at tt. Every comparator's booster is an nfet of 0.42/0.15 um and a
pfet of 1/0.15 um, and the table also holds CTL's standby driver of
section 2.3.

====  =========  =====  ==========  ==========  ========  ==========
Gate  Level (V)  Kind   wn/ln (um)  wp/lp (um)  27 C (V)  Drift (mV)
====  =========  =====  ==========  ==========  ========  ==========
C1    0.6500     inv    6.97/0.5    1/1         0.6500    -59.7
C2    0.6750     inv    11.86/1.1   1.19/0.55   0.6749    -46.4
C3    0.7000     inv    7.87/1.1    1.19/0.55   0.7001    -38.1
C4    0.7250     inv    5.67/1.1    1.2/0.55    0.7250    -30.8
C5    0.7500     inv    4.05/1.1    1.17/0.55   0.7499    -22.1
C6    0.7750     inv    2.99/1.1    1.16/0.55   0.7747    -11.2
C7    0.8000     inv    2.28/1.1    1.17/0.55   0.8004    -2.9
C8    0.8250     inv    1.78/1.1    1.17/0.55   0.8254    +5.3
C9    0.8500     inv    1.42/1.1    1.17/0.55   0.8502    +13.3
C10   0.8750     inv    1.38/1.5    1/0.5       0.8754    +21.0
C11   0.9000     nand2  4.25/0.56   1.21/0.56   0.8999    +38.2
C12   0.9250     nand2  3.43/0.56   1.23/0.56   0.9251    +48.1
C13   0.9500     nand2  2.74/0.56   1.23/0.56   0.9501    +58.1
C14   0.9750     nand2  2.19/0.56   1.23/0.56   0.9750    +68.6
C15   1.0000     nand2  1.77/0.56   1.24/0.56   1.0003    +79.1
C16   1.0250     nand2  1.44/0.56   1.25/0.56   1.0254    +89.4
C17   1.0500     nand2  1.18/0.56   1.26/0.56   1.0501    +99.4
C18   1.0750     nand2  1.11/0.56   1.5/0.56    1.0751    +111.3
C19   1.1000     nand2  1.11/0.56   1.96/0.56   1.0998    +123.6
C20   1.1250     nand2  1.11/0.56   2.63/0.56   1.1251    +135.7
C21   1.1500     nand2  1.11/0.56   3.58/0.56   1.1499    +147.7
CTL   0.8875     nor2   1/0.5       6.13/0.5    0.8875    +27.2
====  =========  =====  ==========  ==========  ========  ==========

``sizes.check_mos`` ran every device of the table in tt, ss, ff, sf and fs,
and each simulates in all five. The replica is drawn as C21 by the same
generator call, so it takes these sizes too. The trim study's replica
widths in ``ladder_sizes.toml`` belong to the seam study's table and give
way to C21 above when the ladder is drawn.

6. Matching
===========

Each gate was drawn 40 times at tt 27 C. In the first attempt C9 and C17
to C19 spread by more than 4.2 mV, so the runs C2 to C9 and C11 to C21 were
scaled in W and L by 1.10 and 1.11 (their worst sigma over 4.0 mV) and
tuned back to their levels. C1, C10 and CTL were left as they were. The
sigma of every gate before and after is listed below.

====  ================  ================  ======
Gate  First sigma (mV)  Final sigma (mV)  Scaled
====  ================  ================  ======
C1    2.24              2.24              no
C2    1.68              1.55              yes
C3    1.97              1.81              yes
C4    2.28              2.09              yes
C5    2.65              2.43              yes
C6    3.04              2.79              yes
C7    3.46              3.17              yes
C8    3.91              3.57              yes
C9    4.39              3.98              yes
C10   4.14              4.14              no
C11   2.76              2.51              yes
C12   2.99              2.71              yes
C13   3.24              2.93              yes
C14   3.52              3.16              yes
C15   3.81              3.40              yes
C16   4.11              3.65              yes
C17   4.43              3.90              yes
C18   4.45              3.87              yes
C19   4.28              3.68              yes
C20   4.06              3.44              yes
C21   3.79              3.19              yes
CTL   3.22              3.22              no
====  ================  ================  ======

The worst gate after scaling is C10 at 4.14 mV, within the bound. The
spread of the difference of two gates, such as C21 and the replica, is
about 1.4 times one gate's, 4.5 mV for C21.

7. Levels and neighbours
========================

The level of each comparator, where its boosted output rises through half
the supply, is listed below at every point and crossing.

====  ========  =======  =======  ========  =======  =======  ========  =======  =======  ===============  ==============  =====================  ====================
gate  tt -40 C  tt 27 C  tt 85 C  ss -40 C  ss 27 C  ss 85 C  ff -40 C  ff 27 C  ff 85 C  ss -40 C 1.71 V  ff 85 C 1.71 V  tt 27 C high passives  tt 27 C low passives
====  ========  =======  =======  ========  =======  =======  ========  =======  =======  ===============  ==============  =====================  ====================
C1    0.6848    0.6501   0.6244   0.6890    0.6554   0.6303   0.6787    0.6433   0.6171   0.6754           0.6061          0.6501                 0.6501
C2    0.7021    0.6750   0.6549   0.7024    0.6758   0.6560   0.7002    0.6729   0.6526   0.6875           0.6394          0.6750                 0.6750
C3    0.7229    0.7002   0.6840   0.7216    0.6994   0.6835   0.7226    0.6997   0.6832   0.7051           0.6683          0.7002                 0.7002
C4    0.7439    0.7251   0.7121   0.7408    0.7226   0.7100   0.7453    0.7263   0.7131   0.7225           0.6960          0.7251                 0.7251
C5    0.7642    0.7500   0.7411   0.7593    0.7455   0.7369   0.7674    0.7532   0.7441   0.7390           0.7247          0.7500                 0.7500
C6    0.7833    0.7748   0.7710   0.7770    0.7685   0.7648   0.7878    0.7796   0.7760   0.7548           0.7542          0.7748                 0.7748
C7    0.8045    0.8005   0.8004   0.7962    0.7922   0.7921   0.8107    0.8072   0.8074   0.7718           0.7828          0.8005                 0.8005
C8    0.8251    0.8256   0.8291   0.8151    0.8155   0.8189   0.8329    0.8339   0.8378   0.7884           0.8105          0.8256                 0.8256
C9    0.8455    0.8504   0.8575   0.8339    0.8387   0.8456   0.8547    0.8602   0.8676   0.8049           0.8377          0.8504                 0.8504
C10   0.8667    0.8756   0.8862   0.8508    0.8597   0.8702   0.8797    0.8892   0.9003   0.8192           0.8674          0.8756                 0.8756
C11   0.8825    0.9000   0.9194   0.8614    0.8783   0.8973   0.9016    0.9200   0.9399   0.8281           0.9048          0.9000                 0.9000
C12   0.9024    0.9252   0.9491   0.8786    0.9009   0.9244   0.9240    0.9478   0.9722   0.8429           0.9344          0.9252                 0.9252
C13   0.9220    0.9503   0.9787   0.8956    0.9233   0.9513   0.9463    0.9754   1.0043   0.8575           0.9639          0.9503                 0.9503
C14   0.9413    0.9752   1.0084   0.9125    0.9458   0.9786   0.9679    1.0026   1.0364   0.8719           0.9933          0.9752                 0.9752
C15   0.9609    1.0005   1.0385   0.9297    0.9687   1.0063   0.9897    1.0301   1.0686   0.8867           1.0230          1.0005                 1.0005
C16   0.9804    1.0256   1.0683   0.9470    0.9917   1.0340   1.0113    1.0572   1.1004   0.9014           1.0523          1.0256                 1.0256
C17   0.9997    1.0503   1.0975   0.9642    1.0145   1.0613   1.0325    1.0837   1.1314   0.9162           1.0809          1.0503                 1.0503
C18   1.0182    1.0753   1.1278   0.9796    1.0366   1.0889   1.0539    1.1114   1.1642   0.9288           1.1107          1.0753                 1.0753
C19   1.0359    1.1000   1.1579   0.9939    1.0579   1.1155   1.0752    1.1394   1.1975   0.9401           1.1410          1.1000                 1.1000
C20   1.0543    1.1253   1.1883   1.0087    1.0796   1.1423   1.0974    1.1683   1.2317   0.9522           1.1720          1.1253                 1.1253
C21   1.0727    1.1501   1.2187   1.0238    1.1011   1.1693   1.1193    1.1966   1.2656   0.9645           1.2029          1.1501                 1.1501
CTL   0.8751    0.8877   0.9011   0.8623    0.8772   0.8922   0.8843    0.8952   0.9074   0.8287           0.8749          0.8877                 0.8877
====  ========  =======  =======  ========  =======  =======  ========  =======  =======  ===============  ==============  =====================  ====================

The bank holds no resistor or capacitor, so the two tt cases with high and
with low passives read the levels of tt 27 C. The difference of each pair
of neighbours, (T(k + 1) - T(k))/LSB - 1, is listed below.

=====  ========  =======  =======  ========  =======  =======  ========  =======  =======  ===============  ==============  =====================  ====================
pair   tt -40 C  tt 27 C  tt 85 C  ss -40 C  ss 27 C  ss 85 C  ff -40 C  ff 27 C  ff 85 C  ss -40 C 1.71 V  ff 85 C 1.71 V  tt 27 C high passives  tt 27 C low passives
=====  ========  =======  =======  ========  =======  =======  ========  =======  =======  ===============  ==============  =====================  ====================
1-2    -0.31     -0.01    +0.22    -0.46     -0.18    +0.03    -0.14     +0.18    +0.42    -0.51            +0.33           -0.01                  -0.01
2-3    -0.17     +0.01    +0.16    -0.23     -0.06    +0.10    -0.10     +0.07    +0.23    -0.30            +0.15           +0.01                  +0.01
3-4    -0.16     -0.00    +0.13    -0.23     -0.07    +0.06    -0.10     +0.06    +0.19    -0.31            +0.11           -0.00                  -0.00
4-5    -0.19     -0.00    +0.16    -0.26     -0.08    +0.08    -0.12     +0.07    +0.24    -0.34            +0.15           -0.00                  -0.00
5-6    -0.24     -0.01    +0.20    -0.29     -0.08    +0.11    -0.18     +0.06    +0.28    -0.37            +0.18           -0.01                  -0.01
6-7    -0.15     +0.03    +0.18    -0.23     -0.05    +0.09    -0.08     +0.10    +0.26    -0.32            +0.15           +0.03                  +0.03
7-8    -0.18     +0.00    +0.15    -0.25     -0.07    +0.07    -0.11     +0.07    +0.21    -0.34            +0.11           +0.00                  +0.00
8-9    -0.18     -0.01    +0.14    -0.25     -0.07    +0.07    -0.13     +0.05    +0.19    -0.34            +0.09           -0.01                  -0.01
9-10   -0.15     +0.01    +0.15    -0.32     -0.16    -0.02    +0.00     +0.16    +0.31    -0.43            +0.18           +0.01                  +0.01
10-11  -0.37     -0.02    +0.33    -0.58     -0.26    +0.08    -0.13     +0.23    +0.58    -0.65            +0.50           -0.02                  -0.02
11-12  -0.21     +0.01    +0.19    -0.31     -0.10    +0.08    -0.10     +0.11    +0.29    -0.41            +0.18           +0.01                  +0.01
12-13  -0.21     +0.00    +0.18    -0.32     -0.10    +0.08    -0.11     +0.11    +0.29    -0.42            +0.18           +0.00                  +0.00
13-14  -0.23     -0.00    +0.19    -0.32     -0.10    +0.09    -0.14     +0.09    +0.28    -0.42            +0.18           -0.00                  -0.00
14-15  -0.22     +0.01    +0.20    -0.31     -0.08    +0.11    -0.13     +0.10    +0.29    -0.41            +0.19           +0.01                  +0.01
15-16  -0.22     +0.00    +0.19    -0.31     -0.08    +0.11    -0.14     +0.08    +0.27    -0.41            +0.17           +0.00                  +0.00
16-17  -0.23     -0.01    +0.17    -0.31     -0.09    +0.09    -0.15     +0.06    +0.24    -0.41            +0.14           -0.01                  -0.01
17-18  -0.26     +0.00    +0.21    -0.38     -0.11    +0.10    -0.14     +0.11    +0.31    -0.50            +0.19           +0.00                  +0.00
18-19  -0.29     -0.01    +0.20    -0.43     -0.15    +0.07    -0.15     +0.12    +0.33    -0.55            +0.21           -0.01                  -0.01
19-20  -0.26     +0.01    +0.22    -0.41     -0.13    +0.07    -0.11     +0.16    +0.37    -0.52            +0.24           +0.01                  +0.01
20-21  -0.26     -0.01    +0.21    -0.40     -0.14    +0.08    -0.12     +0.13    +0.35    -0.51            +0.23           -0.01                  -0.01
=====  ========  =======  =======  ========  =======  =======  ========  =======  =======  ===============  ==============  =====================  ====================

The worst pair at the nine points is T10 and T11 at ff 85 C, +0.58 LSB
against the aim of 0.4, and at the crossings the same pair at ss -40 C
1.71 V, -0.65 LSB against 0.5. Away from the standby boundary the pairs
stay within 0.46 LSB at the points and 0.55 LSB at the crossings. The
misses there are T1 and T2 (-0.46 LSB at ss -40 C and +0.42 LSB at
ff 85 C) and the pairs from T18 to T21 at ss -40 C, at 1.8 and at 1.71 V,
each at most 0.06 LSB past its aim.

8. Control gate
===============

CTL is a nor2 at 1/0.5 um and 6.13/0.5 um, the fastest candidate that keeps
0.5 LSB from T9 and T12 of the search's bank at every point. At tt 27 C it
reads 0.8877 V, inside its window of 0.853 to 0.922 V. Its margins to the
levels of the matched bank at every point and crossing are listed below in
LSB. "Over T10" is CTL less T10 and "under T11" is T11 less CTL.

=====================  =======  =======  ========  =========  =========  ======
case                   CTL (V)  over T9  over T10  under T11  under T12  inside
=====================  =======  =======  ========  =========  =========  ======
tt -40 C               0.8751   +1.18    +0.34     +0.30      +1.09      yes
tt 27 C                0.8877   +1.49    +0.48     +0.49      +1.50      yes
tt 85 C                0.9011   +1.75    +0.60     +0.73      +1.92      yes
ss -40 C               0.8623   +1.14    +0.46     -0.04      +0.65      yes
ss 27 C                0.8772   +1.54    +0.70     +0.05      +0.95      yes
ss 85 C                0.8922   +1.86    +0.88     +0.20      +1.29      yes
ff -40 C               0.8843   +1.18    +0.18     +0.69      +1.59      yes
ff 27 C                0.8952   +1.40    +0.24     +0.99      +2.10      yes
ff 85 C                0.9074   +1.59    +0.28     +1.30      +2.59      yes
ss -40 C 1.71 V        0.8287   +0.95    +0.38     -0.02      +0.57      yes
ff 85 C 1.71 V         0.8749   +1.49    +0.30     +1.19      +2.38      yes
tt 27 C high passives  0.8877   +1.49    +0.48     +0.49      +1.50      yes
tt 27 C low passives   0.8877   +1.49    +0.48     +0.49      +1.50      yes
=====================  =======  =======  ========  =========  =========  ======

CTL keeps at least 0.57 LSB from T12 and 0.95 LSB from T9 everywhere, so
it stays inside T9 + 0.125 LSB to T12 - 0.125 LSB at every point and
crossing (design review, R5). At ss -40 C it lies 0.04 LSB above T11, and
at ss -40 C 1.71 V 0.02 LSB above. There code 11 narrows by that much,
because a VIN between T11 and CTL still finds the NAND-type half in
standby, and code 10 widens by as much.

9. Settling
===========

The settling of each boosted output at ss 85 C, from the bench of
section 2.3, is listed below. Rising is the step from 0.625 V to 0.5 LSB
above the level, falling the step from 1.425 V to 0.5 LSB below it.

====  ======  =======
Gate  rising  falling
====  ======  =======
C1    1.54    5.75
C2    1.87    5.24
C3    1.76    4.43
C4    1.70    4.01
C5    1.67    3.74
C6    1.67    3.57
C7    1.70    3.51
C8    1.76    3.54
C9    1.84    3.67
C10   2.08    4.36
C11   3.42    1.77
C12   2.83    1.71
C13   2.62    1.70
C14   2.55    1.71
C15   2.52    1.71
C16   2.53    1.76
C17   2.58    1.83
C18   2.55    1.76
C19   2.49    1.66
C20   2.48    1.59
C21   2.52    1.56
CTL   2.73    2.18
====  ======  =======

The NOR-type gates settle slowest on the falling step, because they leave
standby with their output at VSS and must rise through the pull-up stack
of the standby pfet and the lvt pfet while the long pull-down loads the
output. C1 takes 5.75 ns and C2 5.24 ns, past 5 ns. Every other output,
CTL's standby net included, settles within 4.43 ns.

10. Power and load
==================

The current of each comparator at tt 27 C, with its standby released, is
listed below with VIN at its own level and at 1.025 V.

====  ============  ==========
Gate  at its level  at 1.025 V
====  ============  ==========
C1    19.99         2.580
C2    29.24         7.098
C3    28.38         7.096
C4    27.67         7.151
C5    26.46         6.973
C6    25.53         6.910
C7    24.84         6.961
C8    24.05         6.952
C9    23.27         6.941
C10   22.13         6.887
C11   43.12         20.506
C12   40.65         20.777
C13   37.86         20.679
C14   35.23         20.533
C15   32.90         20.420
C16   30.72         31.384
C17   28.69         15.127
C18   29.22         14.125
C19   30.86         14.142
C20   32.61         14.155
C21   34.38         14.164
CTL   42.93         18.419
====  ============  ==========

Over a uniform input from 0.625 to 1.425 V at tt 27 C, the wired bank with
CTL, the standby driver and the replica draws 0.283 mW on average and
0.472 mW at most, against its share of 1.2 mW (architecture, section 4.8).
Half the bank is in standby at any input, and the replica sits at its
level all the time, drawing 34 uA.

The bank loads VIN with 673 fF at 0.625 V, 824 fF at 1.025 V and 679 fF at
1.425 V, from the AC current at 1 MHz.

11. DNL yield
=============

The share of 1,000 behavioural converters at each point with every \|DNL\|
within 1 LSB and no missing code is listed below.

=====================  =====
case                   yield
=====================  =====
tt -40 C               98.8
tt 27 C                100.0
tt 85 C                40.0
ss -40 C               82.3
ss 27 C                99.7
ss 85 C                98.7
ff -40 C               100.0
ff 27 C                100.0
ff 85 C                0.0
ss -40 C 1.71 V        88.6
ff 85 C 1.71 V         0.0
tt 27 C high passives  100.0
tt 27 C low passives   100.0
=====================  =====

Three causes set the losses. At ff 85 C and tt 85 C, C1 lies at 0.6171 V
and 0.6244 V, below the bottom of the input range, so code 0 is missing.
At tt 85 C a draw of C1's 2.24 mV sigma lifts it back above 0.625 V in
40 % of converters, and at ff 85 C in none. The crossing ff 85 C at 1.71 V
fails the same way. At ss -40 C, node B follows C21 down to 1.024 V, so
codes 21 to 30 are each (A - B)/10 = 37.6 mV wide, DNL +0.50, and the
comparator offset of 4.23 mV sigma on both ends of a code takes some of
them past 1 LSB. T10 to T11 at -0.58 LSB adds to the losses there.

12. Hand checks
===============

Two figures of the study were compared with a hand calculation.

* Area law. The same run drew C21 at its sizes and at twice its W and L,
  four times its area. The sigma fell from 3.19 to 1.51 mV, a ratio of
  2.12 against the 2 that the area law gives.
* Square law. One nfet_01v8 at C21's nfet size and one pfet_01v8_lvt at
  its pfet size were each run at two gate voltages 0.1 V either side of
  C21's operating point, with the drain at half the supply. The square
  root of the current gave Vtn = 0.551 V with beta = 317 uA/V2 and
  \|Vtp\| = 0.368 V with beta = 287 uA/V2. With three equal nfets in series
  (beta/3) and two pfets in parallel (2 beta), the square law puts the level
  at 1.1677 V, against 1.1499 V from the gate's sweep, 18 mV apart.

13. Misses and open points
==========================

The aims that the chosen bank misses are listed below with the best figure
of the tries.

==========================================  =================================  ==================================================================
Aim                                         Chosen bank (try 2)                Best of the tries
==========================================  =================================  ==================================================================
Neighbours within 0.4 LSB at the points     +0.58 LSB, T10 at ff 85 C          +0.39 LSB, try 1, met
Neighbours within 0.5 LSB at the crossings  -0.65 LSB, T10 at ss -40 C 1.71 V  -0.42 LSB, try 1, met
Settling within 5 ns at ss 85 C             5.75 ns, C1 falling                4.78 ns, try 3, met
No missing code at the nine points          code 0 at ff 85 C and tt 85 C      none, every lvt C1 of the search is at 0.6251 V or less at ff 85 C
==========================================  =================================  ==================================================================

The plan's remedy for the drift of the whole bank, a bias on the n-well of
the pull-ups driven from the replica loop (architecture, section 4.4), is
also the remedy for code 0 at 85 C, since it would hold C1 with C21. C1
leaves standby slowest because at 0.65 V its nfet is driven only about
0.1 V past threshold (0.551 V for the 0.56 um nfet of section 12), so it
needs the widest pull-down of the bank for its length. Its release meets 5 ns at 0.35 um (try 3), which costs the
standby boundary its tracking. The standby driver of CTL and the booster
sizes are first cuts for the cells.
The study ran at schematic level only. The drawn cells missed 5 ns after
extraction, and sections 14 to 20 size the bank again on them.

14. Drawn sizing
================

The first drawn column settled in up to 12.26 ns after extraction, because
the study above sized each gate on its schematic, without the junction
areas of its devices or the wiring on GATE (design review, R7).
``python3 -m mouse_ladder.studies.drawn`` sizes the bank again on the cells
as the build draws them, starting from the committed table. Each try runs
the steps below.

1. Every gate is tuned at tt 27 C until GATE crosses the switching point
   of the drawn first booster stage at its level, with the cell's own
   schematic from the generator. Widths are tuned up to 32 um, drawn as
   two folded halves of up to 16 um.
2. The levels are swept at the nine points and the four crossings, and
   the neighbour differences are read as in section 7.
3. CTL is chosen among 60 NOR-type shapes (inverter, nor2 and nor3, nfet
   lengths 0.35 to 1.5 um and lvt pfet lengths 0.35 to 1 um), each tuned to
   the middle of code 10. A shape must keep CTL inside T9 + 0.25 LSB and
   T12 - 0.25 LSB at every point and crossing (design review, R8). Of
   those, the shapes that stand at least 0.25 LSB from T10 and T11 at
   ss 85 C come first, then the shortest longer length, then the largest
   distance from T10 and T11 over the cases.
4. Each cell with its whole booster chain is run over 40 tt_mm samples
   with the study's seed, and its sigma is read from the spread of its
   level.
5. The 23 cells are drawn and extracted with ``signoff extract``, and
   ``make gates``'s own settling bench steps VIN on the wired column at
   ss 85 C with high passives. The same column gives the bank's power and
   its VIN load, and the DNL yield draw takes the levels and sigmas of the
   try.

Between tries, the bank is changed by runs of gates, C1, C2 to C9, C10 and
C11 to C21, so that neighbours keep one shape. A run whose worst sigma is
past 4.2 mV is scaled in W and L as in section 6. A run whose slowest step
misses 5 ns then gets a speed factor f, the miss times 1.08, at most 2:
each device's width is multiplied by f and its length divided by it, so
that its area and its matching hold, down to 0.15 um for nfet_01v8 and
0.35 um for pfet_01v8_lvt. Where the tuning cannot bring a run back to its
levels, f is taken down to its square root, at most twice. CTL keeps its
lengths and widens by the time LOWER took over 2.5 ns, half of the aim,
because every release from standby waits for it. The study stops when a
try meets 5 ns or after three tries, and writes the table of the try with
the least slowest step. A try after the first that cannot be judged ends
the run with the tries before it, whose table is still written, and the
run prints the stop and returns 1.

15. Drawn tries
===============

Three banks were drawn, extracted and settled. Try 1 ran in
``python3 -m mouse_ladder.studies.drawn --tries 3`` on commit 29b7676,
from the size table of section 5 with CTL at 1 um widths. That run stopped
when the second bank's C2, a 31.99 um nfet, did not fit the column pitch of
25.8 um, which the cells now take from the tallest cell. Tries 2 and 3 ran
in ``python3 -m mouse_ladder.studies.drawn --tries 2 --control-width 2`` on
commit dcc360f, from the bank that try 1's factors gave, tuned again by the
same code. The figures of each try are listed below. The neighbour columns
give the largest difference and where it lies, and power is the mean over
a uniform input at tt 27 C.

===  ====================  =====================  ============================  ================  ==========  =============  ===============
Try  Slowest (ns)          Worst at the points    Worst at the crossings        Worst sigma (mV)  Power (mW)  VIN load (fF)  Least yield (%)
===  ====================  =====================  ============================  ================  ==========  =============  ===============
1    10.86 (C10 falling)   +0.57 (T10, ff 85 C)   -0.61 (T9, ss -40 C 1.71 V)   5.62 (C17)        0.303       1153           0.0 (ff 85 C)
2    6.08 (C1 falling)     +0.52 (T9, ff 85 C)    -0.64 (T9, ss -40 C 1.71 V)   3.85 (C17)        1.290       2017           0.0 (ff 85 C)
3    none, see below       ..                     ..                            ..                ..          ..             ..
===  ====================  =====================  ============================  ================  ==========  =============  ===============

Try 1 drew the gates of section 5, each tuned again to its level at the
drawn first stage, with CTL an inverter of 1/1 um and 1/0.5 um. Its CTL
took 6.96 ns to move LOWER, and every release from standby waited for it,
so C10 fell in 10.86 ns. Its NAND-type gates spread by up to 5.62 mV, past
the 4.2 mV bound. Try 2 scaled C2 to C9 by 1.07, C10 by 1.21 and C11 to
C21 by 1.41 in W and L for matching, and then made C1 faster by 1.41, C2
to C9 by 1.90, C10 by 2.00 and C11 to C21 by 1.94 at the new areas. No width
brought C1 back to its level at its first factor of 2.00, so it took the
square root. CTL started from 2 um and became a nor3 of 2/0.35 um
and 18.08/0.35 um. Try 2 settles everywhere but C1 falling (6.08 ns), C11
rising (5.70 ns) and C12 rising (5.04 ns), and its sigmas all meet the
bound, but the extra current takes the bank's power to 1.290 mW.

Try 3 made C1 faster by 1.31 more and C11 to C21 by 1.23, with CTL from
3.01 um. Its settling run stopped, because C1's level at ss 85 C fell below
0.625 V, the bottom of the input range. The rising step from there starts
above the level, so OUT never left the supply, ngspice found no crossing
for the second reading, and the bench failed as it must. Its levels,
neighbours, mismatch and power were run but not printed. A faster C1 must
also keep its level inside the range at ss 85 C, which the n-well bias of
the plan would hold (section 13). The study's table is therefore that of
try 2.

16. Drawn size table
====================

The committed size table, ``mouse_ladder/studies/gate_sizes.toml``, holds
the sizes and tt levels of try 2 as its run printed them. The run stopped
in try 3 before it wrote a table, so the table was written from those
printed figures with the study's own table writer, ``study.write_table``,
and its head says so. It is listed below. Every VIN pull-up is
pfet_01v8_lvt. The 27 C column is the level at tt where GATE crosses the
drawn first booster stage, and the drift runs from -40 to 85 C at tt.

====  =========  =====  ===========  ===========  ========  ==========
Gate  Level (V)  Kind   wn/ln (um)   wp/lp (um)   27 C (V)  Drift (mV)
====  =========  =====  ===========  ===========  ========  ==========
C1    0.6500     inv    13.35/0.35   1.41/0.71    0.6499    -66.2
C2    0.6750     inv    31.99/0.62   2.16/0.35    0.6751    -53.0
C3    0.7000     inv    20.69/0.62   2.16/0.35    0.7001    -45.5
C4    0.7250     inv    14.01/0.62   2.17/0.35    0.7249    -37.5
C5    0.7500     inv    10.04/0.62   2.11/0.35    0.7501    -32.5
C6    0.7750     inv    7.3/0.62     2.09/0.35    0.7751    -24.7
C7    0.8000     inv    5.53/0.62    2.11/0.35    0.8001    -16.5
C8    0.8250     inv    4.27/0.62    2.11/0.35    0.8249    -8.0
C9    0.8500     inv    3.37/0.62    2.11/0.35    0.8499    +0.3
C10   0.8750     inv    3.72/0.91    2.38/0.35    0.8751    +16.5
C11   0.9000     nand2  14.71/0.41   3.3/0.41     0.9001    +28.0
C12   0.9250     nand2  11.91/0.41   3.36/0.41    0.9251    +37.2
C13   0.9500     nand2  9.62/0.41    3.36/0.41    0.9499    +45.8
C14   0.9750     nand2  7.85/0.41    3.36/0.41    0.9749    +54.8
C15   1.0000     nand2  6.48/0.41    3.38/0.41    1.0001    +63.7
C16   1.0250     nand2  5.35/0.41    3.41/0.41    1.0249    +73.2
C17   1.0500     nand2  4.36/0.41    3.43/0.41    1.0501    +83.5
C18   1.0750     nand2  4.18/0.41    4.09/0.41    1.0749    +93.2
C19   1.1000     nand2  4.31/0.41    5.33/0.41    1.1001    +103.5
C20   1.1250     nand2  4.55/0.41    7.18/0.41    1.1251    +115.3
C21   1.1500     nand2  4.79/0.41    9.76/0.41    1.1499    +127.2
CTL   0.8875     nor3   2/0.35       18.08/0.35   0.8874    +10.3
====  =========  =====  ===========  ===========  ========  ==========

Each comparator's booster chain is held in the table as three inverters,
n 0.84/0.35 and p 0.42/0.15, n 0.84/0.15 and p 1.68/0.35, and n 1/0.35 and
p 2/0.15 um in C1 to C10, and n 0.42/0.15 and p 0.84/0.35, n 0.84/0.35 and
p 1.68/0.15, and n 1/0.15 and p 2/0.35 um in C11 to C21, each device that
blocks a supply in PD at 0.35 um. CTL's booster is one inverter of
n 0.42/0.35 and p 0.42/0.15 um before the standby driver of section 2.3.
The build checks every device size of the table in tt, ss, ff, sf and
fs.

17. Control gate
================

CTL of try 2 was chosen among the 51 shapes that its tuning brought to
0.8875 V. It keeps T9 + 0.25 LSB to T12 - 0.25 LSB at every point and
crossing, and stands 0.65 LSB over T10 and 0.36 LSB under T11 at ss 85 C.
Its distances in LSB are listed below.

=====================  =======  =======  ========  =========  =========  ==============
case                   CTL (V)  over T9  over T10  under T11  under T12  inside by 0.25
=====================  =======  =======  ========  =========  =========  ==============
tt -40 C               0.8831   +1.26    +0.60     +0.17      +0.97      yes
tt 27 C                0.8874   +1.50    +0.49     +0.51      +1.51      yes
tt 85 C                0.8934   +1.66    +0.35     +0.88      +2.05      yes
ss -40 C               0.8721   +1.17    +0.68     -0.18      +0.52      yes
ss 27 C                0.8791   +1.53    +0.71     +0.05      +0.94      yes
ss 85 C                0.8866   +1.75    +0.65     +0.36      +1.42      yes
ff -40 C               0.8904   +1.29    +0.47     +0.57      +1.47      yes
ff 27 C                0.8931   +1.45    +0.25     +0.98      +2.09      yes
ff 85 C                0.8974   +1.53    +0.01     +1.44      +2.71      yes
ss -40 C 1.71 V        0.8416   +0.93    +0.57     -0.20      +0.40      yes
ff 85 C 1.71 V         0.8684   +1.37    +0.03     +1.30      +2.47      yes
tt 27 C high passives  0.8874   +1.50    +0.49     +0.51      +1.51      yes
tt 27 C low passives   0.8874   +1.50    +0.49     +0.51      +1.51      yes
=====================  =======  =======  ========  =========  =========  ==============

CTL lies above T11 at ss -40 C and at ss -40 C 1.71 V, by 0.18 and
0.20 LSB, and 0.01 LSB over T10 at ff 85 C. In both cases it stays inside
the window of the plan, and code 10 or 11 narrows by that much (design
review, R5 and R8).

18. Power, load and yield
=========================

Over a uniform input from 0.625 to 1.425 V at tt 27 C the wired bank of
try 2 with CTL, the standby driver and the replica draws 1.290 mW on
average and 2.177 mW at most, against its share of 1.2 mW (architecture,
section 4.8). The bank of try 1 drew 0.303 mW, and the difference is the
crowbar current of the faster gates. The plan's remedy, the replica
enabled for a few cycles of each 64-cycle tracking window, is not built.
The extracted column loads VIN with 1590 fF at 0.625 V, 2017 fF at
1.025 V and 1646 fF at 1.425 V, from the AC current at 1 MHz.

The DNL yield of 1,000 behavioural converters at each case, drawn with the
levels and sigmas of try 2 and read by code density, is listed below in %.

=====================  =====
case                   yield
=====================  =====
tt -40 C               99.2
tt 27 C                100.0
tt 85 C                3.0
ss -40 C               86.7
ss 27 C                99.6
ss 85 C                81.4
ff -40 C               100.0
ff 27 C                100.0
ff 85 C                0.0
ss -40 C 1.71 V        92.8
ff 85 C 1.71 V         0.0
tt 27 C high passives  100.0
tt 27 C low passives   100.0
=====================  =====

The causes are those of section 11. At ff 85 C and tt 85 C C1 lies at
0.6146 V and 0.6214 V, below the bottom of the input range, so code 0 is
missing. At ss -40 C node B follows C21 down to 1.032 V, and T9 to T10
and T10 to T11 part by -0.51 and -0.50 LSB.

19. Misses of the drawn bank
============================

The aims that the drawn bank misses are listed below with the best figure
of the three tries. The chosen bank's settling and wiring are those of the
bare GATE columns of section 20.

==========================================  ====================================  ==================================
Aim                                         Chosen bank (try 2)                   Best of the tries
==========================================  ====================================  ==================================
Settling within 5 ns at ss 85 C             5.85 ns, C1 falling                   5.85 ns, try 2, section 20
GATE wiring under 1 fF                      4.33 to 6.45 fF                       4.22 to 5.80 fF, try 1
Bank power within 1.2 mW                    1.290 mW                              0.303 mW, try 1, met
Neighbours within 0.4 LSB at the points     +0.52 LSB, T9 at ff 85 C              +0.52 LSB, try 2
Neighbours within 0.5 LSB at the crossings  -0.64 LSB, T9 at ss -40 C 1.71 V      -0.61 LSB, try 1
No missing code at the nine points          code 0 at ff 85 C and tt 85 C         the same in both tries
==========================================  ====================================  ==================================

The settling of tries 1 and 2 shows what the factor buys: C1 went from
9.27 to 6.08 ns for 1.41 at the same area, and C2 to C9 from up to 8.81 to
4.64 ns for 1.90. C1 cannot take the factor that it would need, about 1.3
more, without leaving the input range at ss 85 C (try 3). Its release
would need either a smaller GATE, which the wiring of the folded drain
bounds today, or the n-well bias of the plan, which would hold its level
in the range. The power share then needs the replica's part-time enable.
These stand in the pending row ``brief:adc5:tgcomp``.

20. Bare GATE columns
=====================

After try 2 the OUT columns of the column gates lost their m1 strap over
the diffusion, and each now meets m1 at one mcon on the end facing its
bus (gate cells, section 1). The sizes are those of try 2, so the levels
did not move. ``make gates`` on commit db68a79 read every extracted level
equal to the table at tt, ss and ff. Its settling is listed below beside
that of ``make gates`` on commit 10d7fbf, the cells of try 2 before the
change, in ns at ss 85 C with high passives.

=============  ======================  ======================  ===============================
Cell           Try 2, 10d7fbf          Bare columns, db68a79   GATE wiring (fF), bare columns
=============  ======================  ======================  ===============================
C1 falling     6.08                    5.85                    5.13
C11 rising     5.70                    5.58                    6.00
C12 rising     5.04                    4.93                    5.85
CTL rising     3.48                    3.42                    6.44
=============  ======================  ======================  ===============================

The wiring on GATE fell by 0.27 to 1.94 fF a cell, to 4.33 to 6.45 fF, and
C12 now settles within 5 ns. Each femtofarad bought about 0.23 ns on C1,
half of what the probe of the design review (R7) found.

Four probes outside the project's code then ran the settling bench of
``make gates`` on the extracted netlists of that run, each with one change
written into the netlists. Their results are listed below.

=================================================================  ===========================================
Change                                                             Result at ss 85 C
=================================================================  ===========================================
All wiring capacitors on GATE removed in C1, C11 and ``ctlgate``   C1 falls in 4.71 ns, C11 rises in 4.99 ns
C1's gate devices 1.5 times wider at the same lengths              C1's level 0.6249 V, below the range
UPPER's four PD pfets 3 times wider                                C11 rises in 5.27 ns, C12 in 4.63 ns
The same, and C11's second stage nfet twice and pfet half as wide  C11 rises in 5.19 ns
=================================================================  ===========================================

C1 would meet 5 ns with no more than about 1.3 fF of wiring on GATE. Of
the 5.13 fF left, 16 um of m2 that joins the gate's bus to the clamp and
the first stage in the next blocks is the largest part, and the li of the
folded column follows. The plan's 1 fF needs the clamp and the first stage
drawn inside the gate's own rings, which the column's placement of whole
blocks does not do. A wider C1 is no way out. The models' width bins
moved its level at ss 85 C by 1.75 mV, and the level sits only 1.6 mV
above the range there, as try 3 found.

C11 waits for CTL. In its rising step the CTL gate's GATE crosses 0.9 V
1.01 ns after VIN moves, CONTROL 1.85 ns, CONTROLB 2.31 ns and UPPER
3.08 ns after it, and C11's own GATE follows at 3.95 ns. UPPER charges the
gates of the eleven NAND-type standby nfets through two L = 0.35 um pfets
in series. Even with no wiring on either GATE, C11 reaches only 4.99 ns.
Faster PD pfets in UPPER's stack take 0.31 ns off without loading
CONTROLB, and a bank whose CTL path is sized with the booster chains is
the remaining step. Neither change moves a level, since every level is
read where GATE crosses the first stage. Both misses stay in the pending
row ``brief:adc5:tgcomp`` with these best figures.
