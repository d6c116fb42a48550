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
     - 20/1, 10 fingers
     - 36.3
     - 9.0
     - tail, strong inversion so that it copies the bias string
   * - M1, M2
     - 20/0.5, 10 fingers
     - 18.1
     - 14.9
     - input pair, moderate inversion
   * - M3, M4
     - 12/1, 6 fingers
     - 18.1
     - 15.7
     - diode loads
   * - M6
     - 12/1, 6 fingers
     - 18.4
     - 15.6
     - gain stage, M6/M4 = 1
   * - M7
     - 10/1, 5 fingers
     - 18.3
     - 9.0
     - load of node B, M7/M5 = 1/2
   * - M8, M9
     - 5/1 and 8/0.5
     - 8.7
     - 9.0 and 14.4
     - follower into the latch

The bias string is set for 40, 21, 12.5, 7.4, 4.4 and 2.5 uA of tail current
for codes 000 to 101 at typical (35, 18, 10.6, 6.1, 3.5 and 1.9 uA at slow;
48, 26, 15, 9.2, 5.5 and 3.3 uA at fast), from a scratch DC run of the bias
ladder with one M5 copy on each tap (schematic). The table above was taken at the
earlier 36 uA setting of code 000. Code 000 was first set for 30 uA, but the
power ratio came out at 2.81 against 3, because about 1 mW of the converter
(clock driver, encoder, latch replicas, references) does not scale with the
code. The tail was raised to 36 uA at code 000 and lowered to 2.5 uA at code
101, with M5 and the pair widened to keep the headroom, which gave 2.92 once
code 101 converted (see the clamp note below). Code 000 now runs at 40 uA.

The rule M6/M4 = 2 M7/M5 of the selectable-power comparator (reference paper,
section II.3, equation 4) makes i6 equal i7 at balance whatever the code, so
the bias code moves the speed and not the trip point.

Headroom set the loads. With the first loads (2/1 um) node A sat at 0.45 V, so
the pair had 52 mV less than its saturation voltage at tap 1 at typical, and
110 mV less at the fast corner. Loads of 12/1 um bring node A to 0.33 V. The
tail was widened from 8 to 20 um for the same reason at tap 31, where the slow
corner had only 28 mV over M5's saturation voltage. The margins after these
changes, from a scratch operating-point run of one slice at 40 uA (schematic;
the ``trip`` bench of the sign-off run gives the same margins within 1 mV):

.. list-table::
   :header-rows: 1

   * - Corner
     - Pair at tap 1 (mV)
     - M5 at tap 31 (mV)
   * - typical
     - 84
     - 133
   * - slow (ss, 1.14 V, -40 C)
     - 109
     - 48
   * - fast (ff, 1.26 V, 85 C)
     - 48
     - 225

The 40 uA of code 000 leaves 48 mV at two places where the plan asks for 50
mV. The power ratio is a limit and the 50 mV is a design margin, so the
current stays; a wider M5 (with its copy in the bias string) and a wider pair
would win the 2 mV back.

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
     - 1.0
     - sqrt(2) x 2.2 / sqrt(10)
   * - M3/M4
     - 1.7
     - sqrt(2) x 3.9 / sqrt(12) x gm3/gm1 (1.05)
   * - M4/M6 mirror
     - 1.7
     - 3.9 x sqrt(1/12 + 1/12) x gm4/gm1
   * - M5/M7 ratio
     - 1.0
     - 0.78 % of current at about 1.25 mV per %
   * - latch, referred through the gain
     - 0.7
     - about 10 mV at the latch input over a gain near 15
   * - total
     - 2.9
     -

The hand estimate sits just under the limit of 3 mV because the loads ended in
moderate inversion (gm3/gm1 above 1) to meet the headroom at tap 1. The
plan's four 1 mV terms need the loads in strong inversion, which with the
kit's threshold and this input range leaves the pair without saturation
margin at tap 1. The offset bench measured 3.92 mV (40 mismatch samples,
typical, schematic), so the hand estimate misses part of the error; the
attempts below record what moved it.

Delay estimate
~~~~~~~~~~~~~~

At 10 mV of overdrive the signal current into node B is gm2 x 10 mV x
gm6/gm4, about 2.7 uA at typical, on about 22 fF. Node B must travel from its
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
    M9. The systematic offset at code 000 was then within 6 mV at all three
    corners, and is within 10 mV with the 40 uA tail (scratch DC runs).

Soft clamps on node B
    The first clamps, weak devices biased from a PMOS-diode reference, either
    did nothing (node B still swung from 0.1 to 1.0 V) or, made stronger,
    loaded node B so much that the gain fell below 3. A clamp that conducts
    20 uA at 0.15 V from the trip level must leak about 0.3 uA at the trip
    level even in weak inversion, which halves the gain. The clamps now sit
    about one NMOS threshold away: an NMOS diode from B to n3 holds the high
    side, and a follower from the reference m holds the low side. This
    shortens the travel but does not reach the 0.15 V of the plan.

Open rows and their attempts
----------------------------

Two comparator rows are not met by the first cut. Both pull the loads in
opposite directions, so each attempt is recorded with what it did to the other
row. Scratch runs are plain ngspice on one slice with the bias ladder at code
000; the signoff figures come from the benches.

Offset sigma (limit 3 mV)
    #. Loads 2/1 um, pair 24/0.5 um: the pair lost saturation at tap 1
       (-52 mV of margin at typical, -110 mV at fast), so this sizing was not
       carried to the mismatch run.
    #. Loads 12/1 um, pair 16/0.5 um, tail 16/1 um at 30 uA: 4.19 mV from
       the ``offset`` bench, 40 samples at typical. A DC run of the same slice without the latch gives 4.0 mV over
       30 samples, so the comparator core and not the latch sets the figure.
    #. Loads 12/1 um, pair 20/0.5 um, tail 20/1 um (the sizing in
       ``circuits/``): 3.87 mV at 36 uA and 3.92 mV at 40 uA of tail current
       (``offset`` bench, 40 samples at typical). At code 101 the same bench
       gives 7.37 mV, with the trip points 26 to 58 mV high.
    #. Loads 24/2 um, pair 24/0.5 um: 2.05 mV in the same DC run, with every
       headroom margin above 67 mV, but the up-step delay at typical grew from
       3.6 to 7.9 ns because node A then carries about 0.8 pF. Not taken.

Delay at the slow corner (limit 1.5 ns)
    #. First sizing: 2.3 to 3.0 ns up and 4.2 to 5.9 ns down at typical
       (scratch runs).
    #. Loads 12/1 um, tail 16/1 um at 30 uA: 3.2 to 3.8 ns up at the slow
       corner, and the down step does not cross within the 4 ns window
       (``delay`` bench). With the tail at 36 uA (the sizing in
       ``circuits/``) the up step takes 3.0 to 3.5 ns and the down step still
       does not cross.
    #. M6/M4 = 2 with M7 = M5: no gain (3.1 ns up, 5.9 ns down at typical),
       because the wider M6 and M7 add as much capacitance to node B as they
       add current.

The delay is set by the integration of node B, C_B x dV / (Gm x Vod). The
clamps leave dV near 0.35 V, and Gm/C_B is fixed by loads that are wide for
headroom. Meeting both rows needs either clamps referenced 0.15 V from the
trip level without leakage at the trip level, or a comparator that resets node
B during the phase in which the input steps. Both change the architecture and
go through design review first.

Ramp latency
    The ramp hits all 32 codes in order at typical, but each code appears
    two samples later than the converter's latency alone gives, because a
    comparator with about 1.7 mV of overdrive settles over more than one
    period. Every comparator lags alike, so no code is lost. The plot
    ``ramp_typical.png`` shows it.

Trip points move with the bias code
    The latch makes VLT from replicas fed by its own PMOS current sources,
    because it has no bias input, so VLT does not follow the code while node
    A and the follower do. With a gain near 15, the trip points sit 1 to 7 mV
    off their taps at code 000 over the three corners, but about 12 mV high
    at code 011 and 25 mV high at code 101 (scratch DC runs, typical). Every
    slice moves alike, so DNL is untouched, but the 125 MS/s ramp at code 011
    then misses code 31. A follower biased from a fixed source cut the code
    011 shift to 6 to 8 mV, but added 0.25 mW that does not scale with the
    code and would have cost the 3x power ratio, so it was not kept. The
    cure is more gain in front of the latch or a trip level that sees the
    bias; both belong with the delay work above.

High clamp against node A stopped code 101
    The high clamp of node B was first an NMOS diode from B to A. At code 101
    node A sits near 0.2 V, so B could not rise above about 0.46 V and the
    follower output stayed 60 mV under VLT: the comparator never tripped, and
    the offset bench found no trip within 40 mV of the tap. The diode now
    goes from B to n3, which rises when node A falls, so B can reach the trip
    level at every code (the code 101 trip points sit about 24 mV high in a
    scratch DC run at typical). The delay at code 000 barely moved.

Latch replica power
    The replica branches first drew about 7 uA in every slice at every code,
    0.27 mW of power that does not scale with the code. Each branch now runs
    near 1 uA, with device widths cut in proportion so that the densities, and
    so the trip level, stay as they were.

Register timing at the slow corner
    D settles 328 ps after the clock edge at the slow corner, against the
    0.3 ns of the timing budget (243 ps at typical), in a standalone
    testbench of the encoder and clock driver with 31 latch gate loads
    (plain ngspice, schematic). The flip-flop alone takes
    about 250 ps from clock to Q there with 10 fF on D. D is read at the
    falling edge, 2 ns later, so no row is affected; the budget line stays
    open until a stronger flip-flop or a lighter load is chosen.

Bench failures
    Several benches failed before they measured anything, each for a reason
    of its own. The trip deck looped over slices with ``$k`` inside node
    names, which ngspice reads as a variable named ``k.xlat``, so its 31
    measures are written out one per line. The power deck lost the code 000
    figure when ``reset`` started a new plot, so the figure is kept in a
    control variable. The delay deck's measures of a step that never crosses
    are now listed in ``may_fail``, because the deck reports the window
    instead. The offset ramp first spanned 12 mV, then 40 mV, and found no
    trip at code 101, whose trip points sit up to 58 mV high, so it now spans
    60 mV at 1 mV a cycle. The encoder first included the standard-cell
    library itself, which the sign-off set-up refuses, and the clock lines
    carried their wire load twice, in the clock driver and in the top level.

Run times
---------

From the clean-clone sign-off run whose figures are in the README, one
ngspice thread each, schematic. The whole run took 10 min 23 s on 8 cores.

.. list-table::
   :header-rows: 1

   * - Run
     - Time
   * - ``ramp125`` at typical
     - 7 min 49 s
   * - ``ramp`` at typical, slow and fast
     - 6 min 17 s, 6 min 15 s, 6 min 2 s
   * - ``power`` (codes 000 and 101)
     - 4 min 18 s
   * - ``power_sweep``, each code
     - about 2 min 12 s
   * - ``trip``
     - about 1 min

The first ramp used gear integration with reltol = 1e-4 and a 10 ps print
step, which caps the time step in ngspice. It had not finished after 20
minutes. A 40 ns piece took 215 s that way, 135 s with a 100 ps print step,
68 s with the default reltol, and 45 s with trapezoidal integration and the
KLU solver, which every whole-converter deck now uses.
