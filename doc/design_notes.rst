Design notes
============

These notes give the hand sizing of the comparator, the figures that the
first benches returned, and every design failure met on the way, with its
cause and fix. Figures marked *schematic* come from ngspice runs of the
hand-written netlists with junction areas and estimated wire loads. No layout
is drawn yet, so nothing here is extracted.

Comparator sizing
-----------------

The comparator of each slice is a PMOS pair (M1 on the tap, M2 on VIN) with
NMOS diode loads M3 and M4, a common-source stage M6 that mirrors M4 into node
B against M7, a copy of the tail M5, and a PMOS source follower M9 biased by
M8. The latch compares the follower output with a trip level VLT that it makes
itself from replicas of node A and of the follower.

Operating point at code 000, typical corner, VIN on tap 1 (schematic, scratch
operating-point run of one slice with the bias ladder):

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (um)
     - Current (uA)
     - gm/I (1/V)
     - Role
   * - M5
     - 16/1, 8 fingers
     - 30.6
     - 8.8
     - tail, strong inversion so that it copies the bias string
   * - M1, M2
     - 16/0.5, 8 fingers
     - 15.3
     - 14.6
     - input pair, moderate inversion
   * - M3, M4
     - 12/1, 6 fingers
     - 15.3
     - 16.6
     - diode loads
   * - M6
     - 12/1, 6 fingers
     - 15.5
     - 16.5
     - gain stage, M6/M4 = 1
   * - M7
     - 8/1, 4 fingers
     - 15.5
     - 8.8
     - load of node B, M7/M5 = 1/2
   * - M8, M9
     - 4/1 and 8/0.5
     - 7.5
     - 8.8 and 15.2
     - follower into the latch

The rule M6/M4 = 2 M7/M5 of the selectable-power comparator (reference paper,
section II.3, equation 4) makes i6 equal i7 at balance whatever the code, so
the bias code moves the speed and not the trip point.

Headroom set the loads. With the first loads (2/1 um) node A sat at 0.45 V, so
the pair had 52 mV less than its saturation voltage at tap 1 at typical, and
110 mV less at the fast corner. Loads of 12/1 um bring node A to 0.32 V. The
tail was widened from 8 to 16 um for the same reason at tap 31, where the slow
corner had only 28 mV over M5's saturation voltage. The margins after both
changes, from the same scratch run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Pair at tap 1 (mV)
     - M5 at tap 31 (mV)
   * - typical
     - 99
     - 141
   * - slow (ss, 1.14 V, -40 C)
     - 120
     - 55
   * - fast (ff, 1.26 V, 85 C)
     - 66
     - 232

Offset budget
~~~~~~~~~~~~~

The kit's mismatch cards give 3.9 mV um for the NMOS and 2.2 mV um for the
PMOS threshold. The input-referred terms at the operating point above are:

.. list-table::
   :header-rows: 1

   * - Term
     - Sigma (mV)
     - Working
   * - pair
     - 1.1
     - sqrt(2) x 2.2 / sqrt(8)
   * - M3/M4
     - 1.8
     - sqrt(2) x 3.9 / sqrt(12) x gm3/gm1 (1.13)
   * - M4/M6 mirror
     - 1.8
     - 3.9 x sqrt(1/12 + 1/12) x gm4/gm1
   * - M5/M7 ratio
     - 1.1
     - 0.84 % of current at about 1.25 mV per %
   * - latch, referred through the gain
     - 0.7
     - about 10 mV at the latch input over a gain near 15
   * - total
     - 3.0
     -

The hand estimate sits at the limit of 3 mV because the loads ended in
moderate inversion (gm3/gm1 above 1) to meet the headroom at tap 1. The
plan's four 1 mV terms need the loads in strong inversion, which with the
kit's threshold and this input range leaves the pair without saturation
margin at tap 1. The offset bench decides; see the results table.

Delay estimate
~~~~~~~~~~~~~~

At 10 mV of overdrive the signal current into node B is gm2 x 10 mV x
gm6/gm4, about 2.2 uA at typical, on about 22 fF. Node B must travel from its
clamp (about 0.12 V below and 0.36 V above the trip level) to the trip level,
so the delay is about 2 to 3.5 ns at typical and more at the slow corner,
where the current is 15 % lower. Node A settles in about 1 ns. The delay row
(1.5 ns at the slow corner) is therefore not met by this sizing; the delay
bench gives the figures.

Design failures
---------------

Wide single fingers
    The first tail (28/2 um in one finger) gave half the current per micron
    of a 14 um device. The kit's PSP model scales badly for very wide single
    fingers, so every device wider than about 4 um is now split into fingers
    of 2 to 3 um.

Latch decided by its own state
    The first SR stage hung NOR gates directly on the regenerative nodes. The
    gate load of a PMOS whose source was at VDD differed from one whose source
    floated, and that difference depended on the stored state, so the latch
    kept its old decision against a 30 mV input. Inverters now give both
    regenerative nodes the same load, and the SR stage is a NAND pair behind
    them.

Trip level against the follower
    VLT was first a PMOS diode with a PMOS follower above it, which sat 0.1 V
    above the follower output at balance and moved the trip points by 12 to
    30 mV across the corners. Node B balances near node A, so VLT is now an
    NMOS diode at the density of M4 with a follower replica at the density of
    M9. The systematic offset is now within 6 mV at all three corners.

Soft clamps on node B
    The first clamps, weak devices biased from a PMOS-diode reference, either
    did nothing (node B still swung from 0.1 to 1.0 V) or, made stronger,
    loaded node B so much that the gain fell below 3. A clamp that conducts
    20 uA at 0.15 V from the trip level must leak about 0.3 uA at the trip
    level even in weak inversion, which halves the gain. The clamps now sit
    about one NMOS threshold away: an NMOS diode from B to A holds the high
    side, and a follower from the reference m holds the low side. This
    shortens the travel but does not reach the 0.15 V of the plan.
