===============
Digital block
===============

1. Design
=========

``digital`` is the converter's digital side: the capture registers of the 31
comparator bits, a bubble-correcting encoder, the output register D[4:0] and
the seam trim count with its binary search and tracking (architecture,
sections 4.4, 4.5 and 4.7). It is one Verilog module, ``rtl/digital.v``,
mapped by Yosys to sky130_fd_sc_hd and placed and routed by
OpenROAD-flow-scripts on the sky130hd platform into a macro that the
converter layout places. ``make digital`` hardens it from source.

Every figure in this datasheet is from ``signoff run signoff/digital.toml``
on the commit that adds the block, unless a section names another run.

2. Ports
========

The ports are listed below.

===========  =========  =====================================================
Port         Direction  Description
===========  =========  =====================================================
clk          input      sample clock, 100 MHz, rising edge samples
pd           input      power-down, active high, asynchronous
cal          input      starts the trim search, asynchronous
gate[20:0]   input      threshold-gate comparators C1 to C21, 1 above level
tail[9:0]    input      double-tail comparators C22 to C31, 1 above tap
replica      input      seam replica, 1 when node B lies above its threshold
d[4:0]       output     binary code, one cycle after its sample
trim[5:0]    output     trim code of the ladder
VPWR, VGND   supply     VDDD and VSS, on the block's met5 pins
===========  =========  =====================================================

3. Operation
============

3.1 Conversion
--------------

The gate bits are registered at the rising edge n, where the converter
samples VIN, and the double-tail bits at the falling edge of the same cycle,
when their decisions are complete. The encoder works on both captures in
the remaining half cycle and D is registered at edge n + 1, so the latency
is one cycle.

The encoder replaces each of the 31 thermometer bits by the majority of
itself and its two neighbours, with a one below T1 and a zero above T31.
One flipped bit anywhere then leaves a clean thermometer, whose single
transition OR gates two levels deep turn into the code. A flip two places
below or one place above the transition is also a flip of the code two
away, and the encoder then gives the code between the two readings.

3.2 Trim search and tracking
----------------------------

CAL passes a two-stage synchroniser. A rise of its second stage starts a
binary search of the six trim bits, one bit a cycle, from the most
significant. Each trial bit stays set when the replica reads B below its
threshold and is cleared when it reads B above, so the search ends at the
highest code with B below. The search reads the replica at every edge as a
synchronous input, because its node B settles within the cycle from a trim
step taken at the edge before. The code is final 9 cycles after CAL rises:
two synchroniser stages, the start and six trials. The architecture,
section 4.4, asks for 8 cycles, so this is a listed miss. A CAL that stays
high starts one search.

After the search the count tracks. The replica is registered at every
rising edge, and every 64 cycles the code steps once, down when more than 32
of the window's decisions saw B above the threshold, up when fewer than 32
did, and not at 32. The code holds at 0 and 63. The first window starts when
the search ends.

3.3 Power-down
--------------

PD stops the clock at the first cell that CLK reaches, the kit's latch clock
gate sky130_fd_sc_hd__dlclkp_1, so that a running CLK toggles nothing else
in PD. PD clears the gate and double-tail captures, D, the CAL stages, the
probe of the search and the tracking window at once, and sets the flag that
freezes the count. It does not clear the trim code, which is held in VDDD
through PD. The count is frozen while PD is high and for the first window of
64 cycles after PD falls.

After PD falls, the first gated edge captures the inputs and loads D with
the cleared code 0, and the second gated edge gives the first correct code.

4. Asynchronous inputs
======================

The asynchronous inputs and how each is taken in are listed below.

======  ==============================  ======================================================
Input   Taken in by                     Reason
======  ==============================  ======================================================
cal     two flip-flops, then an edge    an outside pin; the search may start two cycles late
pd      the clock gate's latch          no other cell sees CLK in PD; the latch is open only
                                        while CLK is low, so a change of PD while CLK is high
                                        waits for the fall and passes no runt pulse
pd      the clears of the registers     released unsynchronised while the clock is stopped
======  ==============================  ======================================================

PD is not synchronised, because a synchroniser would need a flip-flop on the
running CLK in PD and two cycles more on waking. The clears release while the
gated clock is stopped. Only a fall of PD late in the low phase of CLK can
meet the first gated edge, and then the first capture may be lost, so the
first correct code comes at the third edge after PD falls at worst, within
the three cycles of the wake_cycles row. The SDC bounds both inputs by one
period with set_max_delay and no hold check, and the crossing entries of
``signoff/digital.toml`` carry the same reasons.

5. Figures
==========

5.1 Size and timing
-------------------

The block's size is listed below.

=====================  ============
Figure                 Value
=====================  ============
synthesised cells      290
registers              66
placed cells           345
core area              6794 um2
die                    85.89 x 85.89 um
utilisation            59.6 %
=====================  ============

The planned size is 500 cells, and the core area goal is 8000 um2. The
placed cells include 45 delay buffers that hold repair put on the input
ports, whose minimum input delay of 0.1 ns lies under the clock's insertion
delay. The worst slack at each corner of sign-off is listed below.

================  ===========  ==========
Corner            Setup (ns)   Hold (ns)
================  ===========  ==========
ss_100C_1v60      0.908        0.325
tt_025C_1v80      2.354        0.188
ff_n40C_1v95      2.530        0.138
================  ===========  ==========

The slowest path runs from a double-tail capture at the falling edge through
the majority and OR stages to D, in the half cycle. The block draws
0.606 mW at tt on the bench's workload at 100 MHz, 0.329 mW of it in the
clock.

5.2 PD leakage
--------------

``make leakage`` estimates the PD leakage from the kit's Liberty leakage of
every placed cell. Each cell's cell_leakage_power at ff 100 C is scaled to
85 C by the ratio of the ff libraries at -40 and 100 C, exponential in
temperature, and the sum is taken over the libraries' 1.95 V. Fill cells and
taps hold no devices and count as zero. The estimate is listed below, with
its largest parts.

==========================  =====  =============
Cells                       Count  ff 85 C (nW)
==========================  =====  =============
dfrtp_1                     49     748.5
clkdlybuf4s15_1             45     295.2
clkbuf_16                   9      164.5
dfrtn_1                     10     152.8
all others                  232    819.4
total                       345    2180.4
==========================  =====  =============

The total is 1.12 uA at 1.95 V, past the block's share of 0.6 uA at ff
85 C (design review, S3). The 66 registers alone come to 0.51 uA. This is a
listed miss. The switched branch of the architecture, section 4.7, which
would leave only the six trim registers and their logic on the kept supply,
is not built.

``python3 -m mouse_ladder.measure.leakage --flop CELL`` compares one flop
with ngspice, held with CLK low after one clock pulse, at ff and 85 C and
1.95 V, with D low and high. The results are listed below.

========  ===================  =================
Flop      Liberty at 85 C      ngspice, mean
========  ===================  =================
dfrtp_1   7.83 nA              0.36 nA
dfxtp_1   6.28 nA              0.48 nA
========  ===================  =================

The kit's transistor models give a flop 13 to 22 times less leakage than
its Liberty. The two libraries differ by a factor of 2500 in dfrtp_1 from
-40 to 100 C, against 5 for the models, and at 100 C the models give
0.67 nA against 18 nA from the Liberty. The estimate therefore overstates
what the models say by more than an order of magnitude. The pd bench on
the extracted block is the row that will judge the current.

6. Verification
===============

The SystemVerilog bench ``tb/digital_tb.sv`` checks D in every case, with
inputs that change 1 ns after a rising edge. The cases are listed below.

=====================  ===========================================================
Case                   What is checked
=====================  ===========================================================
every code             codes 0 to 31 up and down, D two edges after the pattern
every bubble           each code with each single bit flipped away from the
                       transition, 930 patterns
search                 targets 37, 0, 63, below 0, 21 and 42, code final 9 cycles
                       after CAL
long CAL               CAL held 20 cycles starts one search
PD phases              PD rising at 0.5, 2.5, 6 and 8 ns after an edge and falling
                       at each of them, D clear 0.5 ns into PD, 0 at the first
                       edge after and correct at the second, trim kept
tracking               a target that moves, one step at most a window, steps 64
                       cycles apart, holds at 0 and 63
first window           the first step comes 63 edges after the search ends
CAL into PD            a CAL that has passed its synchroniser when PD rises starts
                       nothing after PD
majority               33, 31, 32, 64, 0, 40 and 24 highs of 64
freeze                 no step in PD or in the first window after it
=====================  ===========================================================

The sign-off run covers all 40 lines and 26 branches of the RTL, catches 30
of 30 drawn mutants and 19 of 20 in control logic, and passes on the
synthesised and the final netlist from three random starts and from all
ones. The control survivor inverts bit 3 of the tracking window. The fault
``tests/faults/digital_no_vote.patch`` removes the majority, and the bench
fails on it.

7. Views for the converter
==========================

``make digital`` writes the views that the converter uses from the routed
database, with ``digital/views.tcl``. They are committed in
``views/digital/`` by ``make digital-views``, and the rebuilt check holds
them to a fresh build. They are listed below.

==============  ==========================================================
View            Content
==============  ==========================================================
digital.v       Verilog of every instance with its supply pins, taps,
                fill and the flow's buffers included
digital.cdl     the same as a SPICE netlist on the kit's cell netlists
digital.lef     the abstract for the converter's placement
==============  ==========================================================

The GDS is built, never committed, at
``build/digital/results/sky130hd/digital/base/6_final.gds``.
``make digital`` took 88 to 93 s on eight cores in three runs here, and the
sign-off run of the block 41 s.

8. Open points
==============

The PD leakage by the Liberty estimate misses its share (section 5.2). The
registers alone take 0.51 uA of the 0.6 uA, so the share can only be met by
the switched branch of the plan, with a header at L >= 0.35 um, isolation of its outputs
and a reset as it powers up, or by a judgement on the transistor models.
