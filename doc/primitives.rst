=================
Primitive library
=================

1. Design
=========

The primitive library ``prims`` holds the matched devices that the converter
is drawn from. Each primitive is a Python generator in ``mouse_ladder/``. It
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
section 5, in the three widths 0.41, 0.6 and 0.8 um.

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

5. Size checks
==============

A generator refuses a size that the kit cannot draw or that does not
simulate. A width below 0.42 um, a length below 0.15 um and a value off the
5 nm grid are refused first. Every other size is run through a one-device
operating point at VGS = VDS = 0.9 V in each of the model sections tt, ss,
ff, sf and fs of the kit's combined library, and it is refused unless all
five give a drain current. The results are kept in
``build/cache/model_check.json``, so each size is simulated once. The error
names the parameter, for example W = 0.42 um at L = 20 um fails at ss.

6. Instances
============

The instances in ``signoff/prims.toml`` cover small, converter-typical and
large sizes of both polarities, with one and several finger pairs. The
typical pair is the 8/0.5 um input device of the double-tail comparator, and
the large pfet tail is a PD switch at L = 0.35 um. All eight pass DRC, LVS
and extraction. The areas and wiring capacitances below are the figures of
``signoff run signoff/prims.toml`` in ``.ci/run`` on a clean clone of
commit 22c5df8.

.. list-table::
   :header-rows: 1
   :widths: 20 14 8 8 8 10 12 10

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

7. Geometry tests
=================

The tests read each drawn layout back with KLayout, trace its nets from the
port labels, and check the matching rules below. In the run of ``make test``
by ``.ci/run`` on commit 22c5df8 no instance failed any of them.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Rule
     - Check
   * - common centroid
     - the area-weighted gate centroids of G1 and G2 agree within 5 nm in x
       and y
   * - end dummies
     - the first and last gate of every row are on B
   * - dummy ties
     - each dummy gate and the diffusion outside it are on B
   * - closed ring
     - the tap is one polygon with one hole, and all diffusion lies inside
       it

8. Faults
=========

The patch ``tests/faults/no_guard_ring.patch`` removes the guard ring from
the row generator. signoff plants it in a copy, rebuilds with ``make build``
and requires LVS to fail, which it does because the body port loses its
label.
