Design notes
============

These notes give the hand sizing of the comparator, the figures that the
benches returned, and every design failure met on the way, with its cause
and fix. Figures marked *schematic* come from ngspice runs of the
hand-written netlists with junction areas, and figures marked *extracted*
from the drawn slice (``layout/slice.py``) extracted by Magic, alone in
``signoff/slice.toml`` or in all 31 positions in ``make drawn``.

Comparator
----------

Each slice compares VIN with its tap in a PMOS pair (M1 on the tap, M2 on
VIN) with NMOS diode loads M3 and M4. M6 mirrors M4 into node B against M7, a
half copy of the tail M5, so M6/M4 = 2 M7/M5 and i6 equals i7 at balance
whatever the bias code (reference paper, section II.3, equation 4). A PMOS
follower M9 on M8 buffers B into the latch as OUT. The latch compares OUT with
REF, the same follower (M9R on M8R) on node A, because B balances at A's
voltage. REF therefore follows the code, the corner and the temperature, which
the fixed replicas of the first cut did not.

A cascode MC with its gate on the tap sits between M7 and B. It holds the
drain of M7 40 to 55 mV above the tail node s, so M7 copies M5 at nearly the
same drain voltage at every tap. Without it the mean trip point sat 4 mV
from its tap at mid-range and moved with the tap (scratch DC runs, typical).

Every cycle the comparator is reset. While EQ is high, ME1 shorts A to n3 and
ME2 shorts B to A, so a decision starts from the balance point and remembers
little of the previous sample. Dummies on the local complement EQB take back
the charge that the switches release. EQ comes from the clock driver
and trails CLK, rising about twelve gate delays after the rising edge (after
the latch pulse) and falling about six after the falling edge, once a bench
input that changes at the falling edge has settled. The latch clock CLKL is a
pulse of about thirteen gate delays from the rising edge, and EQ rises two
stages before it ends, so the latches precharge while EQ holds the
comparators. A comparator therefore
tracks its input from about 0.3 ns after the falling edge (0.42 ns at the slow
corner) until the next rising edge.

Operating point at code 000 with VIN on a mid-range tap (schematic, scratch
operating-point runs of one comparator with the bias ladder):

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail (uA)
     - gm1 (mS)
     - gm4 (mS)
     - Node A (V)
   * - typical
     - 53
     - 0.45
     - 0.38
     - 0.339
   * - slow
     - 47
     - 0.48
     - 0.43
     - 0.405
   * - fast
     - 64
     - 0.45
     - 0.37
     - 0.284

Delay, offset and power at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The three comparator rows pull on the same two devices, the loads M4 and M6.
Offset wants them large, because the trip compares i4 with M7's copy of the
tail. M4/M6 mismatch reaches the input as 2 gm4/gm1 times their threshold
difference, and with the kit's 3.9 mV um for NMOS that is 2 x 0.9 x 3.9 x
sqrt(2/A) mV for loads of A um2 at the slow corner. Delay wants node A fast,
and its time constant is C_A/gm4 with about 18 fF per um2 of gate on M4 and
on M6, 36 fF for each um2 of A. For a fixed current the product of the two is

    tau_A x sigma_46 = 2 Avt x 36 fF x sqrt(2 A) / gm1

so a larger load area costs more time than it buys matching, and only gm1
(the current) moves both together.

A comparator without reset must also recover from the 90 mV pre-state. Node A
must cross its balance level, which takes about ln(10) tau_A, and then B must
travel from wherever it rested to its trip level on the signal current. The
first cut shows both at the slow corner: tau_A was about 0.57 ns (C_A near
256 fF, gm4 0.45 mS), so A crossed balance about 1.5 ns after the step, and
B then travelled 0.31 V up and 0.59 V down at 0.13 V/ns. Even with B held
within 0.15 V of balance, its travel takes C_B x 0.15 V / 3.3 uA, about 1 ns
with C_B near 25 fF, on top of A's 1.3 ns. Meeting 1.5 ns that way needs
tau_A near 0.3 ns, and with the M4/M6 term held to 2 mV the product above
needs gm1 near 1 mS per side at slow, about 75 uA of tail per slice. That is
7 mW at code 000 against the 5 mW limit, so no sizing of the continuous
comparator meets delay, offset and power together.

With the reset the pre-state is gone. A starts at balance when EQ falls, and B
starts at A, so the delay is the release time plus the time that B needs to
move OUT 1 mV past REF, and node A only needs to develop the overdrive's share
before the strobe. The delay then no longer constrains tau_A directly. The
gain from the input to OUT at the strobe does:

    G = (gm1/2) (gm6/gm4) [T - tau_A (1 - exp(-T/tau_A))] / C_B x (follower gain)

with T about 1.6 ns of tracking. With tau_A near 0.9 ns and C_B near 40 fF,
G is about 4. The latch's own offset (about 7.6 mV for its 2u/0.26u input
pair) and the followers' (2.2 mV) divide by G. The reset adds one term that the
continuous comparator did not have. A and n3 start each decision from their
average, so M3/M4 mismatch leaves A off its own balance by half their
threshold difference, and B integrates that while A settles. The terms at
typical are:

.. list-table::
   :header-rows: 1

   * - Term
     - Sigma (mV)
     - Working
   * - pair
     - 0.7
     - 2.2 x sqrt(2/20)
   * - M4/M6
     - 2.2
     - 2 x 0.86 x 3.9 x sqrt(2/19.2)
   * - M5/M7 ratio
     - 0.75
     - 0.6 % of current at 2 nVt per unit
   * - M3/M4 released from their average
     - 0.7
     - about 0.5 x 3.9 x sqrt(2/19.2)
   * - latch and followers over G = 4
     - 2.0
     - sqrt(7.6^2 + 2.2^2) / 4
   * - total
     - 3.2
     -

Power sets the current. Code 000 runs 53 uA of tail, 27 uA in M7 and 7 uA in
each follower, 93 uA a slice or 3.5 mW for 31 slices, and about 1.4 mW more
does not scale with the code, so the converter is near 4.9 mW of its 5 mW.
Headroom sets the loads' inversion level. At tap 1 and the fast corner the
pair has 19 mV over its saturation voltage with loads of 16u/1.2u (scratch
operating point), so a stronger-inverted load, which would lower gm4/gm1 and
the M4/M6 term, lifts node A out of the pair's headroom. Loads of 12u/1.3u
and 10u/1.5u lost most of their gain at tap 1 and fast in the delay bench.

The sizing in ``circuits/`` is the one that this analysis points to: the
widest pair and most tail current that power allows, loads of 16u/1.2u, and a
latch pair of 2u/0.26u. The estimate above (3.2 mV) is over the limit, and
the mismatch runs agree (see the attempts below), so the offset limit is the
one that binds.

Layout of the slice
-------------------

``layout/slice.py`` draws one slice with the kit's PCells and reads every
device size from ``circuits/``, so a change to a netlist reaches the drawn
slice with ``make layout``. The slice is 140.1 um wide and 16.8 um tall, and
the height is the pitch of the column of 31 slices (520 um). The ladder
segment runs along the left edge, TAPLO on the bottom edge and TAP on the top
edge, so the slices abut into a straight ladder. PMOS devices sit in one row
and NMOS devices in the other, with Metal2 tracks in the channels beside each
row and Metal3 joins between them. The input pair is one strip of 42 fingers
in common-centroid order with a dummy at each end, in its own n-well on s.
M3, M4 and M6 are interdigitated in one strip under the pair, and M5 and M7
in another. A substrate tie runs along VSS, and every n-well has ties at both
ends.

The PMOS row holds, from the left, the tail (M5 and M7), the pair, the
cascode, the followers, the local EQB inverter and the latch. The NMOS row
holds the loads under the pair, the reset switches and their dummies, the
other half of the EQB inverter and the latch. The latch follows the followers
so that OUT and REF stay short, and they cross the latch's first half on
Metal4 to drop onto its input pair at the axis. VBIAS and TAP are contacted
on the outer side of the PMOS row, so they run above it with s and x, and EQ
and EQB run below the NMOS row. The latch is drawn as two mirror images about
an axis through its tail switches, in strips that share diffusion. Each half
holds one output's drains and the other output's gates, and a latch net and
its mirror get mirror-image tracks and joins. No other net's track runs beside
T or TB.

The script keeps clock and latch tracks away from the tracks of a, b, n3,
OUT and REF, OUT away from REF, and n3 between a and b. This matters more than
it looks. In scratch runs made while the slice was drawn, 0.5 fF from EQ to
node B on the schematic moved the margin at the strobe by about 7 mV, and
early layouts with 1 to 3 fF there gave extracted delays from 0.8 to 1.9 ns
at the slow corner. The drawn slice keeps every coupling from EQ or EQB to a,
b, n3, s and x under 0.3 fF, and its complementary latch nets match within
0.25 fF.

Magic's extraction of the drawn slice (``make extract``) gives these wiring
capacitances, each the sum over every coupling of the net. The first column
is the earlier layout with the tail beside the latch (see Drawn slice in the
converter).

.. list-table::
   :header-rows: 1

   * - Net
     - Earlier layout (fF)
     - This layout (fF)
   * - a
     - 50.2
     - 30.3
   * - b
     - 17.8
     - 11.7
   * - n3
     - 26.7
     - 24.3
   * - OUT, REF
     - 8.5, 9.3
     - 4.3, 3.6
   * - op, on
     - 10.4, 9.4
     - 8.2, 8.3
   * - dn, dp
     - 6.3, 6.3
     - 4.6, 4.6
   * - EQ, EQB
     - 3.2, 5.0
     - 4.1, 6.4
   * - all nets
     - 235.6
     - 197.4

``signoff/slice.toml`` runs the kit's DRC, LVS and extraction on the slice
and the delay row on the extracted slice alone. The project's own rule
scripts check LU.b (``layout/check_lub.py``) and the wide-metal spacing
(``layout/check_wide_space.py``) on the slice in ``make rules``.

Magic writes every gate finger as a device of its own, 146 devices for the
48 of the schematic. With 31 such slices a 40 ns piece of the ramp took 182 s
against 71 s on the schematic, so the 397 ns ramp could not finish within its
20-minute limit. ``scripts/merge_fingers.py`` merges fingers that share all
four nets and one finger width into one device with the schematic's ng, and keeps every
capacitor. The extraction holds no wire resistance, so the merge is exact
apart from the junction sizes below. The same piece then took 74 s.

Magic keeps only one side of the diffusion of a device whose source and
drain are one net, which are the dummies on EQB and at the ends of each
strip. ext2spice fills the other side of the first such device on a net with
the net's whole Metal1 area and perimeter (19.8 um2 and 256.5 um on a) and
leaves it empty on the others. The merge therefore rebuilds every source or
drain that is empty or larger than its own PCell could draw. A rebuilt side
is an end column of the kit's PCell, 0.34 um long. Where a column between
two gates (0.38 um, which Magic splits into halves for the two fingers) on
the same net is left with one half, the rebuilt side takes that half
instead. The script prints each rebuilt side and the junction taken off each
net. The sums over each model and gate length then equal the source and
drain diffusion drawn in ``build/slice/slice.gds``.

.. list-table::
   :header-rows: 1

   * - Net
     - Before (um2, um)
     - After (um2, um)
     - Bulk of the rebuilt sides
   * - a
     - 32.9, 340.0
     - 14.1, 90.8
     - VSS
   * - n3
     - 24.6, 235.3
     - 13.4, 85.4
     - VSS
   * - b
     - 12.7, 115.0
     - 8.0, 51.7
     - VSS
   * - x
     - 20.2, 198.3
     - 9.6, 61.6
     - VDD (one), x (two)
   * - s
     - 44.6, 416.4
     - 22.6, 142.6
     - s

The junction on a net is the sum of as and ad (and ps and pd) over the
merged devices. A side whose bulk is its own net carries no junction
voltage, so only the sides on a, n3, b and the one on x over VDD change
the simulation. The drawn-slice figures below were run before this
correction.

Drawn slice in the converter
----------------------------

``make drawn`` places the merged extraction in all 31 positions, from
``drawn/drawn.toml`` outside CI, and runs the delay, offset, power and ramp
benches. The models configuration in ``signoff/`` keeps the schematic slice,
because with the drawn slice the converter misses the power rows and the
code 101 offset row that the schematic meets.

.. list-table::
   :header-rows: 1

   * - Row
     - Tail beside the latch
     - Compact slice (this release)
     - Schematic slice
   * - ``delay_slow`` (ns)
     - 1.18
     - 1.05
     - 1.00
   * - ``offset_sigma`` (mV)
     - 5.89
     - 5.55
     - 3.36
   * - ``offset_sigma_code101`` (mV)
     - 4.85 (39 of 40 runs)
     - 3.88
     - 2.98
   * - ``power_code000`` (mW)
     - 5.46
     - 5.34
     - 4.84
   * - ``power_ratio``
     - 2.69
     - 2.56
     - 3.10
   * - ``ramp_typical_missing``, ``ramp_typical_order``
     - 0, 0
     - 0, 0
     - 0, 0

The two drawn columns each come from one ``make drawn`` run of that layout
(the compact slice is the one in this release), made before the ladder taps
had their decoupling caps; ``make drawn`` has not been run since. The caps
draw no current and the offset and delay benches drive one slice from a tap
source, so only the ramp column could move. The schematic column comes from
the sign-off run in the README.

The compact slice cut the wiring of b, OUT and REF by a third to a half, and
the comparator's gain at the strobe rose from 2.4 to 2.7 (margin over the
10 mV overdrive, scratch runs of the delay deck at typical), against about
3.5 on the schematic. The offsets fell with it but stay well above the
schematic's, because the latch's own offset also grows with the capacitance
on its nodes. In scratch runs of the offset deck on the earlier layout with
seeds 1 to 16, the latch free of mismatch gave 2.3 mV (2.2 mV on the
schematic), and with only its input pair or only its second stage free of
mismatch 4.4 and 4.5 mV, so each adds about 3.7 mV.

Power does not follow the wiring down. By block, the compact slice's
converter spends 4.43 and 1.16 mW in the slices at codes 000 and 101
(schematic 4.01 and 0.73), 0.30 and 0.32 mW in the encoder (0.23 and 0.24)
and 0.54 mW in the clock driver at both codes (0.52 and 0.53), from the same
``make drawn`` run. The nets that switch every cycle in a slice (dn and dp,
one of op and on, one of opb and onb, t1, t2, the clocks and EQ and EQB)
carry about 39 fF of wiring, which is 0.43 mW over 31 slices at 1.2 V and
250 MHz at every code. The 3x ratio then needs code 101 at or below 1.78 mW,
and no layout of this latch removes 0.3 mW of that wiring. A latch with
smaller devices and fewer switching nodes, or a reset scheme that switches
fewer gates, is the change that can close these rows.

Fourth attempt: the slice redrawn and the fixed power cut
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fourth attempt redrew the latch as a cell of two rows, put the tap's
2.06 pF cap (84.4 by 16.2 um of cmim, TAP on the top plate) inside the slice
and over it, drew M5 and M7 as 16 and 8 fingers of 1.75 um in one
common-centroid strip with the bias diode in 265 such fingers, added a tie
ring round the loads, and cut the fixed power. It placed the merged
extraction in all 31 positions of the converter's configuration, with the
offset rows on the schematic comparator and latch as cells of their own.
The clean-clone run of that configuration met power but missed
``ramp125_missing`` (1 code at typical), the model bench stopped at slow
because a comparator was left undecided after the strobe in its step runs
(T at 0.671 V), and the offset rows gave the figures below, so the attempt
is not kept. The causes of the ramp miss and of the undecided comparator
were not analysed before the attempt was withdrawn. Its layout stays in the
project's history; the slice in ``layout/`` and ``circuits/`` is the one of
the third attempt.

Rebuilding the planted circuit faults into that layout showed two faults of
the layout script: the tail at l = 3u lost its EQB inverter's VDD stub,
because a placement edge kept a float error of 1e-14 um that a filter
compared exactly, and the minimum-size input pair shorted VIN to TAP,
because every inner gate contact of a short strip was put at one place.
Both were mended in that script, with the edges rounded to 1 nm and each
contact placed over a free column of its own net.

Power
^^^^^

With the clock held low, the static power was 3.21 mW at code 000 (slices
3.14 mW) and 0.18 mW at code 101 (slices 0.11 mW, bias and references
0.07 mW), from the power bench on the schematic before the changes below.
Almost all of code 101's power is therefore switching D that does not scale
with the code. With P000 = S000 + D + 0.25 mW (the comparators' own dynamic
current at code 000) and P101 = 0.18 mW + D, the 5 mW limit and the 3x ratio
hold together only while D stays under 1.49 mW.

The steps below were each measured with the power bench at typical on the
drawn slice in all 31 positions (scratch ``signoff sim`` runs of the
converter's configuration, each a single run).

.. list-table::
   :header-rows: 1

   * - Step
     - Code 000 (mW)
     - Code 101 (mW)
     - Ratio
     - Clock driver, 000/101 (mW)
     - Slices, 000/101 (mW)
     - Encoder, 000/101 (mW)
   * - latch across the channels, own junctions (W1)
     - 5.34
     - 1.84
     - 2.91
     - 0.54/0.54
     - 4.43/1.10
     - 0.30/0.12
   * - latch as a cell of two rows, tap cap over the slice
     - 5.08
     - 1.80
     - 2.83
     - 0.50/0.51
     - 4.23/0.93
     - 0.28/0.29
   * - latch second stage, reset switch a to n3, its dummies, the local EQB
       inverter and the clock line drivers at half width, latch input pair
       at 4u/0.26u
     - 5.00
     - 1.39
     - 3.58
     -
     -
     -
   * - followers at half their current, array wires at the drawn 17.8 um
       pitch (fourth attempt)
     - 4.79
     - 1.52
     - 3.16
     - 0.44/0.44
     - 3.94/0.64
     - 0.34/0.36

The third step's run had the clock lines at 104 fF and the encoder's bit
lines at their earlier 74 fF, so only its totals are given. The last step
raised every line that crosses the column to 110 fF (552 um at 0.2 fF/um),
which is why the encoder grew. Code 101's encoder power differs from code
000's because the code 101 comparators do not settle at 250 MS/s, so the
thermometer code and the bit lines switch differently.

The nets of the slice that switch every cycle (dn, dp, one of op and on,
one of opb and onb, t1, t2, CLKL, CLKLB, EQ and EQB) carry 22.3 fF of wiring
in the fourth attempt's extraction, 0.25 mW over 31 slices at 1.2 V and 250 MHz,
against 39.0 fF and 0.43 mW with the latch across the channels. This split
is computed from the extraction, not simulated per net. Of the slices' 0.64
mW at code 101, about 0.11 mW is static and 0.25 mW is this wiring, which
leaves about 0.28 mW for the devices. At code 000 the followers at half
their current take about 0.25 mW off the static power (31 slices, two
followers of about 3.3 uA each, 1.2 V).

The ratio budget is then P000 - 3 P101 = 4.79 - 4.55 = 0.24 mW of margin.
The aim of 4.6 mW and a ratio of 3.4, which would leave room for the offset
work to come, is not reached. The encoder's bit lines and virtual grounds
(0.34 mW with the column's real length) and the clock driver (0.44 mW) are
the largest fixed parts left beside the slices.

The reset switch from a to n3 at 2u (from 4u), the latch's second stage at
half width and the followers at half current were checked on the drawn
slice with the delay bench at slow (1.09 ns at vtap 0.11 V, both decisions
right) and the latch's second stage also at typical and fast. With the
second stage at half width and l = 0.26u as well, the latch missed both
decisions at vtap 0.41 V and the up decision at 0.11 V at slow, with 47 mV
of margin at the strobe.

The well tied to s carries 108.4 um2 and 88.0 um of n-well edge, and the
well tied to x 34.6 um2 and 31.7 um. With the kit's junction data for an
n-well over the substrate (70 aF/um2 and 0.47 fF/um of edge at zero bias,
the isolation-box diode of the kit's diode models) and about 0.75 V of
reverse bias, that is about 38 fF on s and 14 fF on x, which neither the
schematic nor the extraction holds. One delay run at slow on the drawn
slice with 50 fF on s and 15 fF on x gave 0.72 ns against 1.05 ns without
them, and margins of 61.5/36.5 against 47.2/25.5 mV, so leaving the wells
out is pessimistic for the delay. The drawn offset search gave 4.44 mV with
them and 4.60 mV without (40 samples each, typical), within the spread of a
40-sample sigma. Both runs used the slice before the latch was redrawn and
before the resizing above. A capacitor in the schematic would break the
slice's LVS, so the wells stay out of both views.

Offset
^^^^^^

In the fourth attempt the offset rows ran on the schematic comparator and
latch, which its ``offset`` deck instantiated as cells beside the slice's
segment and tap cap, while the converter's configuration used the drawn
slice. With the fourth attempt the rows gave 3.97 mV at code 000 and 3.65 mV at
code 101 (40 samples each, typical, scratch run with the configuration
of the sign-off). Four 80-sample runs of the same seeds separate the
causes:

.. list-table::
   :header-rows: 1

   * - Circuit sizes
     - Offset deck
     - Code 000 (mV)
     - Code 101 (mV)
   * - earlier latch, reset and clock driver, fourth attempt's slice
     - comparator and latch as cells
     - 4.06
     - 3.74
   * - fourth attempt
     - comparator and latch as cells
     - 3.97
     - 3.65
   * - earlier latch, reset and clock driver, fourth attempt's slice
     - slice on its schematic, as before
     - 3.66
     - 3.54
   * - fourth attempt
     - slice on its schematic, as before
     - 3.59
     - 3.51

The power cuts therefore leave the offset where it was or lower it
slightly (the latch's input pair at twice its area makes up for its
second stage at half). The rise from the earlier 3.36 and 2.98 mV comes
with the fourth attempt's slice, which carries its tap cap and its tail in 16
and 8 fingers of 1.75 um, and with the order in which the seeds reach
the devices, which every change of the deck's hierarchy alters. A
40-sample sigma has a standard error near 11 %, so the four runs of one
deck cannot tell these two apart. Because ``offset_sigma_code101``, met at
2.98 mV, would have been missed at 3.65 mV, this too keeps the attempt out
of the release.

Calibration logic
-----------------

``rtl/cal_fsm.sv`` runs from the converter clock. It captures D on the
falling edge and copies it to a rising-edge register before the comparison,
so the comparison and the decision get a whole period. That copy adds one
cycle after LATENCY, so each code takes SETTLE + SAMPLES + LATENCY + 1 = 580
cycles. A calibration that measures all six codes (000 first to pass, or
none passing) ends 1 + 6 x 580 = 3481 cycles after start is raised, because
the machine needs one edge to see start and the decisions take no edge of
their own. The testbench holds the machine to that bound. The reset value of
the bias code is 000, so the converter converts cleanly before its first
calibration.

The level sequence is the top bit of a 7-bit LFSR (x^7 + x^6 + 1), restarted
at every code, so every code sees the same 64 levels.

The testbench moves the model's clock so that D changes 0 or 0.5 ns after the
machine's rising edge. At 0 ns both events fall in the same time step, and
Icarus updates D after the machine's rising-edge processes have run, so that
case alone cannot tell a rising-edge capture from the falling-edge one. The
input delay in the flow covers the real margin.

``make logic`` runs the testbench once for each case below, each on its own
model parameters, then the reset test. The trip points of a passing code sit
on the taps, and those of a failing code sit 30 mV high, so both known levels
read 3 LSB low.

.. list-table::
   :header-rows: 1

   * - Case
     - Codes that pass
     - Expected result
   * - ``margin``
     - 011 to 000
     - 010 locked
   * - ``no_margin``
     - 000
     - 000 locked, no_margin asserted
   * - ``failed``
     - none
     - 000 locked, failed asserted
   * - ``code_alias``
     - trips of 101 moved by 20 mV
     - codes 110 and 111 read as 101 at five inputs
   * - ``restart``
     - 100 to 000
     - 011 locked twice, a start while busy changes nothing
   * - ``single_miss``
     - all, one sample at 101 driven 3 LSB high
     - 011 locked
   * - ``done_bound``
     - 000
     - done within 3481 cycles
   * - ``d_delay_0ns``, ``d_delay_0p5ns``
     - 011 to 000, D 0 or 0.5 ns after the edge
     - 010 locked

``make flow`` takes the machine through the stock OpenROAD flow at 4 ns and
times the routed design in OpenSTA with the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty of the kit, a 5 % early and late derate on cells and
nets, and the flow's one RCX extraction for both corners. The input delay on
adc_code is 0.5 ns after the rising edge, which covers the D delays that the
testbench sweeps.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - Setup slack
     - 0.585 ns
     - 1.537 ns
   * - Hold slack
     - 0.224 ns
     - 0.094 ns
   * - Routing violations
     - 0
     -

The flow takes 2 to 3 minutes on this machine and the logic benches about
50 seconds, most of it in the model's noise draws.

Real-number model
-----------------

``model/cerise_flash.sv`` decides each comparator at the rising edge as
sign(VIN - trip + noise) when the time since VIN last changed covers the
comparator's delay for the code and the overdrive, and otherwise keeps the
earlier decision. The thermometer code goes through the encoder's one-hot
gating and ROM table with the transistors' latency. Its noise is an estimate
from a .noise run of one slice, referred to the input by the low-frequency
gain, because ngspice has no periodic noise analysis.

``benches/model.py`` makes every parameter in the same run at the corner of
the run: the 31 DC trip points at each code on nominal devices and with the
kit's mismatch at seed 1, the delay against code and overdrive from step runs
of one slice (the worse direction), and the noise estimate. It then runs the
ENOB sine (1024 points, 41 cycles, 250 MS/s, code 000, seed-1 trips), the
350 MS/s ramp on nominal trips and the calibration on the model, in Icarus
and in Verilator, and stops if the two disagree in any sample.

The model shows these things about the transistors (``model`` bench at each
corner, schematic):

* The comparator decides down much more slowly than up. At code 000 and
  10 mV of overdrive the up step takes 0.33 to 0.48 ns and the down step
  1.05 to 1.43 ns, and at 1 to 2 mV the down step takes 2.4 to 4.6 ns. When
  the reset is released OUT starts above REF, so a down decision must undo
  that first (see ``clocked_trip`` in ``signoff/pending``).
* At 250 MS/s only code 000 passes the level test at typical and fast, so the
  machine locks 000 with no_margin set. At slow code 001 passes as well and
  the machine locks 000 after the margin step. At 10 MS/s every code passes
  and the machine locks 100 at every corner.
* At the fast corner the 350 MS/s ramp misses code 31 (a stretch row),
  because the down step near 8 mV of overdrive takes about 1.7 ns against a
  half period of 1.43 ns.
* The seed-1 offsets grow from 2.33 mV rms at code 000 to 2.7 to 2.9 mV at
  code 101, the trend of case S1 in the design review.

The comparator's settling restarts at every falling edge of the clock: EQ
holds it in reset from just after the strobe until just after the falling
edge, so the model counts the time to the strobe from the later of the
falling edge and the last change of VIN. A level that is held for many
cycles therefore gets one low phase a cycle, as on the transistors. The
delay table comes from steps at the falling edge, so it holds the reset's
own 0.4 ns. The first model counted only from the last change of VIN, which
made the level test kinder than the transistors for held levels. With the
change the ``model`` bench gave the same figures, level tests and locked
codes as before at all three corners (schematic, with the tap decoupling
below).

Agreement with the transistors
------------------------------

``benches/agreement.py`` runs the 96-sample sine at 13.02 MHz on the whole
converter and on the model with the nominal parameters of the same run. The
first run gave an ENOB of 4.057 bits on the transistors and 5.144 bits on
the model, an error of 1.088 bits against 0.3 (typical, schematic), with 51
of the 96 codes different. Each transistor code lay near the average of the
ideal codes of the last two samples.

The cause was the ladder. A scratch run of the same sine that saved the taps
showed every VIN step moving the taps by about half the step: the pair's
common source follows VIN on the comparators below it, and the gate
capacitance of M1 (40/0.5 um) and of the cascode carries that onto the tap.
At mid-scale the ladder's Thevenin resistance is about 800 ohm and each tap
carries about 0.2 pF, so the kick had not settled by the next strobe: tap 16
was 20 mV low to 71 mV high at the strobes, tap 4 up to 45 mV high. The
model takes DC trip points and a slice whose tap has its own source, so it
could not show this.

Scratch runs of the agreement sine (typical, schematic, one thread each):

.. list-table::
   :header-rows: 1

   * - Taps
     - ENOB on the transistors
     - Tap 16 at the strobes, from its DC value
   * - as first built
     - 4.057 bits
     - -20.2 to 71.4 mV
   * - ideal sources on every tap
     - 4.923 bits
     - 0
   * - ladder at half the resistance (200 uA)
     - 4.488 bits
     - -9.0 to 45.4 mV
   * - 1.0 pF of MIM on each tap
     - 4.719 bits
     - -11.3 to 11.8 mV
   * - 2.06 pF of MIM on each tap
     - 5.071 bits
     - -7.0 to 8.6 mV
   * - 3.0 pF of MIM on each tap
     - 5.054 bits
     - -5.0 to 6.7 mV
   * - half the resistance and 1.0 pF
     - 5.080 bits
     - -8.0 to 7.8 mV

The top level now puts 2.06 pF of MIM (37 by 37 um) on each tap. The slice
uses no metal above Metal4, so the cap can sit between Metal5 and TopMetal1
over its own slice (1369 of the slice's 2348 um2) and add no area; it is
not drawn yet. It draws no current, where the stiffer ladder would add
32 uW to both ends of the power ratio. The ``agreement``
bench then gives 5.071 bits on the transistors and 5.144 bits on the model,
an error of 0.073 bits (typical, schematic). 3 pF gives no more on this
record. An ideal 5-bit quantiser with its thresholds on the taps gives
4.74 bits on this record and 5.17 bits with the sine moved by a tenth or a
half of a sample (``scripts/enob.py`` on the quantised samples), so the
short record alone moves by about 0.4 bits with phase; the remaining tap error of up to 9 mV is what a
longer record would show next. The offset, delay and headroom benches drive
their tap from a source through 10 or 100 ohm, which is nearer to the
decoupled tap than to the bare one.

Design failures
---------------

The first ten failures below belong to the first cut, whose clamps, latch
replicas and fixed trip level the reset comparator has since replaced.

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

Ramp latency
    The ramp hits all 32 codes in order at typical, but each code appears
    two samples later than the converter's latency alone gives, because a
    comparator with about 1.7 mV of overdrive settles over more than one
    period. Every comparator lags alike, so no code is lost. The reset
    comparator removed the lag.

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

Reset switches too weak at the slow corner
    The first reset used 1u/0.13u switches for both A to n3 and B to A. At
    the slow corner, with the pair fully steered by the 90 mV pre-state, A
    and n3 stayed 12 mV apart during the reset, so i6 and i7 differed and B
    sat 170 mV above A through the weak B switch (delay bench, scratch run).
    The down step then decided wrongly at the strobe. A to n3 is now 4u and B
    to A 2u, with dummies.

Charge of the reset switches
    Released together, the switches stepped A and n3 down by a few mV. The
    gain stage reads A's absolute level, so B integrated that common-mode
    step while A recovered, and the margins at the strobe differed by up to
    40 mV between the two step directions. Dummies on the local EQB, half the
    size of each switch on each side (a third of the B switch on B), brought
    the two directions within about 10 mV at typical and slow. Which fraction
    balances depends on the impedance on each side, so it was set with the
    delay bench.

Latch precharge kicked the tracking comparator
    With a 4u/0.5u latch input pair, the precharge at the end of the strobe
    (CLKL falling with CLK) kicked OUT and REF up by 0.33 V just before the
    reset released. The follower's gate capacitance carried part of the kick
    into B, which started each decision 40 mV off balance. CLKL is now a
    pulse from the rising edge, and EQ rises before the pulse ends, so the
    latches precharge while EQ holds the comparators.

Latch pulse too short at low codes
    A pulse of five gate delays ended before the SR stage had captured the
    decision at code 101, where OUT and REF sit near 0.5 to 0.6 V and the
    latch's first stage is slow. T kept its last state, so the comparator
    froze at code 101 and, at the fast corner, at code 011 too, and at
    typical the trips going up and down differed by up to 17 mV at code 011
    (staircase runs). Seven gate delays mended typical but not fast. The
    pulse now lasts thirteen gate delays with EQ rising two stages before
    its end, and with the smaller latch pair the up and down trips lie within
    1 mV at codes 000, 011 and 101 at typical, slow and fast, except 2 mV at
    code 011 and slow (staircase runs, 1 mV steps, schematic).

Loads in stronger inversion
    Loads of 12u/1.5u and 10u/1.5u, meant to lower gm4/gm1 and with it the
    M4/M6 offset term, lifted node A until the pair at tap 1 left saturation
    at the fast corner. The margins at the strobe halved there (12u/1.3u) or
    the comparator decided wrongly (10u/1.5u), in scratch delay runs.

Fixed power against the 3x ratio
    The reset added about 0.5 mW that does not scale with the code (the EQ
    line, the local EQB inverters and dummies, the larger latch pair), and
    the power bench gave 5.22 mW at code 000 with a ratio of 2.85. Halving the
    reset switches brought 5.07 mW and 3.03. Code 101 now runs at about
    1.8 uA of tail (a larger bias diode) and code 000 at 53 uA, because the
    fixed part, not the comparators, sets the ratio. With the 2u/0.26u latch
    pair the schematic gives 4.83 mW and 3.09.

Extracted slice in the converter
    With the first drawn slice in all 31 positions, the sign-off run gave an
    offset of 7.1 mV with a mean of -12 mV, the delay bench decided the down
    step wrongly at typical and fast, and the power bench reached 5.52 mW at
    code 000. The latch's nodes carried unequal wiring (op 11.1 fF against on
    8.3 fF, dp 7.6 fF against dn 3.9 fF). Removing the caps of op and on from
    the extraction was enough to put the decisions right. The latch is now
    drawn as two mirror images (see Layout of the slice).

Mirrored latch with crossing outputs
    The first mirrored latch placed both inverters and both SR gates beside
    the output that they read, so op and on crossed the axis side by side on
    neighbouring tracks. They coupled 4.75 fF to each other and op carried
    2.3 fF more than on, and the latch decided both steps wrongly. Putting each
    output's drains and the other output's gates in one half fixed it.

Held outputs beside the latch's nodes
    At code 101 the converter with the mirrored latch still showed a trip
    15 mV low on nominal devices (scratch bisection at 10 MS/s). Dropping the
    couplings of T and TB to the latch's nodes, or T to TB, from the
    extraction each removed it. T and TB swing when the SR stage flips, while
    the latch is still resolving, and with 1 to 2 fF into dn, dp, op and on
    the flip pushed the decision back toward the last one. The packer now
    lets no other net's track run beside T or TB (T and TB still neighbour
    each other where they cross the axis), and the nominal trip moved to
    -2.3 mV.

OUT beside REF
    OUT and REF ran on neighbouring tracks for 45 um and coupled 9.8 fF, which
    halved the margin at the strobe (26 against 43 mV for a 10 mV step at
    typical). They are kept apart now, with 2.8 fF left between them.

Merged n-wells
    With the tail moved to the far end, one n-well for each bulk net spanned
    the pair's and the cascode's wells and shorted s and x to VDD (LVS). Each
    run of neighbouring devices on one bulk now gets its own well.

OUT and REF beside half of the latch
    On Metal2, OUT and REF ran beside the latch's left half only, and dn and
    dp carried 6.3 and 5.4 fF. They now cross the latch on Metal4.

Crossing pairs with unequal neighbours
    Where op and on crossed the axis on neighbouring tracks, t1 coupled
    1.16 fF to on and 0.09 fF to op. The pair's tracks now swap at the axis.

Tail nodes and inputs side by side
    VIN on a track beside s (13.7 fF) gave 1.28 ns at the slow corner, a and b
    two tracks apart coupled 6.0 fF, and TAP ran beside VBIAS for 90 um
    (21 fF). VIN now takes the track nearest the pair, n3 runs between a and b,
    and TAP is kept away from VBIAS.

Joins beside the held outputs
    T's join beside dn's took 1.2 fF, and beside on's it pulled the decision
    toward the held state. Joins of nets that must stay apart keep 1 um
    between them, and T and TB join last, as far from the others as the slice
    allows.

Extracted fingers
    The ramps and the power run on the first drawn slice did not finish
    within their time limits, because the extraction holds every finger as
    a device. ``scripts/merge_fingers.py`` merges them (see Layout of the
    slice).

The word eq in ngspice expressions
    A scratch ``wrdata`` and a ``meas`` on ``v(eq)`` stopped with a syntax
    error, because ``eq`` is a comparison operator in ngspice's expression
    parser. The benches never probe the EQ net by name.

Half-period path in the calibration logic
    The first machine compared the falling-edge copy of D directly and
    decided on the next rising edge. The flow then gave -0.89 ns of setup
    slack at the slow corner, because the comparison, the decision and the
    counter's next state had to fit in half a period. The rising-edge copy
    of D gives them a whole period (0.585 ns of slack).

A case statement on strings in Icarus
    The testbench first picked its scenario with a ``case`` on a string
    plusarg, and Icarus ran the first branch for every name, so every case
    was judged against the first one's results. An ``if`` chain of string
    comparisons picks it now.

Ladder taps kicked by the input
    The first converter gave 4.06 bits on the agreement sine against 5.14 on
    the model. Each VIN step moved the taps by about half the step through
    the pair's common source and M1's gate, and the 800 ohm ladder had not
    settled them by the next strobe (up to 71 mV off at tap 16). 2.06 pF of
    MIM on each tap, over its slice, brings this under 9 mV and the ENOB to
    5.07 bits (see Agreement with the transistors).

Dummies of two widths merged into one device
    The first merge joined every finger that shared all four nets, so the
    2u and 1u EQB dummies on node a became one device of w = 3u and ng = 2,
    which the model treats as two 1.5 um fingers. The delay margins at slow
    came out about 9 mV higher than with the fingers apart (scratch delay
    runs on the extracted slice). Only fingers of one width merge now, as
    the schematic writes them.

Magic's extraction taken from the signing configuration
    Once ``signoff/slice.toml`` signed the merged netlist through its
    ``extracted`` key, ``signoff extract`` on that configuration returned the
    merged netlist itself, so ``make extract`` merged its own output. Magic's
    netlist now comes from ``layout/magic_extract.toml``, which names the
    layout alone.

Wrong codes after the clock starts
    With CLK started from rest at typical, code 000 and 250 MS/s, the first
    down steps from 0.335 to 0.185 V read 11 and 10 for 8 (start-up run of
    the whole converter outside the sign-off benches, schematic slices, and
    the same with the drawn slice). The comparators' first kick pulls the
    taps down, and the tap caps recharge through the ladder with a time
    constant near 20 ns. Steps from 40 cycles after the start read within
    1 LSB, so the datasheet tells you to discard the first 40 cycles. The
    start-up bench that counts these codes is not built yet.

Code 101 at the fast corner on the drawn slice
    After down steps from 0.335 V to 5 to 85 mV below tap 0.19 V at
    10 MS/s, one drawn slice at code 101 and the fast corner left T high
    every time, although OUT - REF had the right sign at the strobe (runs of
    the extracted slice outside the sign-off benches). The schematic slice
    decided every step. The cause has not been analysed. The signature
    matches Latch pulse too short at low codes above, with the drawn latch's
    wiring on its nodes. No fix is built; the row stands with the drawn
    slice in the converter in ``signoff/pending``.

Drawn latch slow near its trip point
    Within 0.25 mV of the trip, at typical, code 000 and 250 MS/s, the drawn
    latch's T and TB took 1.0 to 1.7 ns after the latch clock to settle,
    against 0.6 ns on the schematic. In the whole converter with the drawn
    slice and a mismatch sample, one comparator left T and TB near 0.6 V
    into the encoder's evaluation, two rows fired and the NOR ROM gave their
    OR, 31 for 27, so a 97-sample sine at 10.3 MHz gave 3.7 bits against
    4.53 bits with the schematic slice (runs outside the sign-off benches).
    The latch's switching wiring (see Drawn slice in the converter) is the
    likely cause, not confirmed by a run. No fix is built.

Open rows and their attempts
----------------------------

Scratch runs are plain ngspice on one slice with the bias ladder and the
clock driver (schematic), with the kit's mismatch and seeds 1 to 40 where a
sigma is given. The sign-off figures come from the benches and are in the
README.

Delay at the slow corner (limit 1.5 ns, met)
    #. First cut without reset: 2.7 to 3.1 ns up, and the down step never
       crossed within 4 ns (``delay`` bench, schematic).
    #. Loads 12/1 um, tail 16/1 um at 30 uA, then 36 uA: 3.0 to 3.8 ns up,
       no crossing down (``delay`` bench).
    #. M6/M4 = 2 with M7 = M5: 3.1 ns up and 5.9 ns down at typical, because
       the wider M6 and M7 add as much capacitance to node B as current.
    #. Reset comparator (the sizing in ``circuits/``): 1.00 and 0.96 ns at
       taps 0.11 and 0.41 V on the schematic (sign-off run in the README),
       1.08 ns on the extracted compact slice alone with Magic's lumped
       junctions (``signoff/slice.toml``, an earlier sign-off run), 0.87 and
       0.85 ns on the merged extraction with each device's own junctions
       (clean-clone run of the README), and 1.05 ns with the lumped slice in
       all 31 positions (``make drawn``).

Offset sigma at code 000 (limit 3 mV, not met)
    #. First cut, loads 12/1 um, pair 20/0.5 um, no reset: 3.92 mV
       (``offset`` bench, ramp method, 40 samples).
    #. Loads 24/2 um: 2.05 mV in a DC run, but node A then carried about
       0.8 pF and the delay at typical grew to 7.9 ns. Not taken.
    #. Reset, loads 12/1 um, latch pair 2u/0.13u: 5.0 mV (ramp method,
       scratch). The latch's own 11 mV over a gain near 3 dominated.
    #. Reset, loads 16/1.2 um, pair 40/0.5 um, latch pair 4u/0.5u, reset
       switches 8u and 3u: 3.77 mV (bisection, scratch). The same run with
       the latch free of mismatch gave 3.46 mV, so the latch adds about
       1.5 mV and the comparator core the rest.
    #. As 4 with reset switches of 4u and 2u: 3.47 mV.
    #. As 5 with a latch pair of 8u/0.5u: 3.35 mV. Not taken, because the
       wider pair kicks OUT harder for 0.1 mV.
    #. As 5 with the latch pulse lengthened to seven gate delays, which code
       101 needs (see the next row): 3.80 mV.
    #. As 7 with OUT and REF shorted during the reset: 3.94 mV. Not taken.
    #. As 7 with a latch pair of 2u/0.26u and the pulse at thirteen gate
       delays: 3.36 mV. The smaller pair drags OUT less during the pulse,
       which outweighs its own larger mismatch. This is the sizing in
       ``circuits/``, and it also brought the power at code 000 from 4.96 to
       4.83 mW (``power`` bench, schematic).

The DC mismatch of the comparator core alone (DC trip runs, 40 samples) is
2.8 mV with loads of 16/1.2 um, 3.2 mV with 12/1 um and 2.5 mV with 10/1.5
um. Smaller offsets need stronger-inverted or larger loads. The first lifts
node A out of the pair's headroom at tap 1 and fast (the ``headroom`` row is
already below its 50 mV margin there), and the second slows node A so that
the gain at the strobe and with it the latch's share get worse. More tail
current would help both, but code 000 sits at 4.9 mW of 5 mW and the 3x ratio
leaves no room in the fixed power. The analysis above therefore shows the
offset limit as the one that binds, with the headroom at tap 1 and the power
limit holding it there.

Offset sigma at code 101 (limit 3 mV, the project's own row, met on the schematic)
    #. First cut at 250 MS/s: 7.37 mV, with the trip points 26 to 58 mV high.
    #. Reset comparator with a latch pulse of five gate delays, at 10 MS/s:
       runs failed to decide. At code 101 OUT and REF sit near 0.6 V, and the
       latch's first stage could not discharge within the pulse, so the SR
       stage kept its last state. Six of the first ten samples reported the
       end of the search range.
    #. Latch pulse of seven gate delays: 4.08 mV at 10 MS/s (bisection,
       scratch, 40 samples).
    #. Latch pair of 2u/0.26u and a pulse of thirteen gate delays (the design
       in ``circuits/``): 2.98 mV (``offset`` bench, schematic), so the row is
       met on the schematic. With the drawn slice the row gave no figure,
       because one of the 40 runs stopped with "timestep too small"; the
       other 39 have a sigma of 4.85 mV (``make drawn``, see Drawn slice in
       the converter).

The drawn slice in all 31 positions (not placed in the models configuration)
    #. First drawn slice: offset sigma 7.1 mV with a mean of -12 mV, the
       delay bench decided the down step wrongly at typical and fast, and
       5.52 mW at code 000 (sign-off run with the layout key set).
    #. Mirrored latch with the tail beside it: 5.89 and 4.85 mV, 5.46 mW and
       a ratio of 2.69 (``make drawn``).
    #. Compact slice (the layout in ``layout/``): 5.55 and 3.88 mV, 5.34 mW
       and a ratio of 2.56, delay 1.05 ns at slow (``make drawn``).
    #. Latch as a cell of two rows, tap cap in the slice, fixed power cut
       (see Fourth attempt): 4.79 mW and a ratio of 3.16, delay 1.09 ns at
       slow, but one code missed on the 125 MS/s ramp, an undecided
       comparator in the model's step runs at slow, and offsets of 3.97 and
       3.65 mV on the schematic and 4.68 mV drawn (clean-clone sign-off run
       of that configuration). Not kept.

    With the drawn slice the converter would miss ``power_code000``,
    ``power_ratio`` and ``offset_sigma_code101``, which the schematic meets,
    so the slice keeps its schematic in ``signoff/cerise_flash.toml``. The
    analysis in Drawn slice in the converter shows the power ratio to bind:
    the latch's switching wiring costs 0.43 mW at every code. The fourth
    attempt closed the power rows. The 125 MS/s ramp, the latch's decision
    at slow in the model's step runs and the offset rows then bind.

Offset at code 011 (recorded, no row)
    With the design in ``circuits/`` the ``offset`` bench at code 011 (40
    samples, typical, schematic, from a configuration outside the repository
    with the settings of the code 101 row) gave 2.70 mV at 10 MS/s and
    5.81 mV at 125 MS/s. At 125 MS/s the comparator at code 011 has not
    settled by the strobe, so the offset there is mostly dynamic. The earlier
    run with the 4u/0.5u latch pair gave 5.69 mV at 125 MS/s (bisection,
    scratch).

Headroom at tap 1 and fast (limit 50 mV, the project's own row, not met)
    The pair's margin at tap 1 and the fast corner sets the row. It comes
    from the operating point of the ``headroom`` deck with the loads changed
    in a copy of the comparator (scratch, schematic).

    #. Loads 16u/1.2u (the design in ``circuits/``): 21.5 mV, and 64 and
       69 mV at typical and slow (sign-off run in the README).
    #. Loads 16u/1.0u: 30.5 mV.
    #. Loads 24u/1.2u: 52.5 mV, so the row would be met. The ``offset``
       bench then gave 3.59 mV at code 000 (3.36 mV with the design) and
       2.73 mV at code 101 (40 samples each, typical, schematic). Not taken,
       because it moves the specification's offset row further from its
       limit for a margin of the project's own.
    #. Loads 32u/1.2u and 48u/1.2u: 72 and 97 mV.

    Weaker-inverted loads lower node A and widen the margin, but node A and
    node B then carry more capacitance, the gain at the strobe falls and the
    latch's share of the offset grows. The offset limit binds here as well.

Crossing runs
-------------

``make crossings`` runs the shortest bench of each block at the corners where
the specification's ranges cross, outside CI, from ``crossings/crossings.toml``
on the schematic. The figures below come from one such run of the design in
``circuits/``, made before the ladder taps had their decoupling caps; it has
not been run since. Of its benches only the ramp is a transient of the
whole converter, so only the ramp column could move.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Delay, taps 0.11 / 0.41 V (ns)
     - Ramp missing, reversals
     - Worst DNL (LSB), trip shift at 000/011/101 (mV)
     - VBIAS settling (us)
   * - ss, -40 C, 1.14 V
     - 1.00 / 0.96
     - 0, 0
     - 0.010, 0.64/0.15/0.08
     - 0.78
   * - ff, 85 C, 1.14 V
     - 1.55 / 1.44
     - 0, 0
     - 0.002, 0.52/0.16/0.10
     - 0.59
   * - ss with res and cap bcs
     - 0.97 / 0.93
     - 0, 0
     - 0.011, 0.68/0.16/0.08
     - 0.65
   * - ff with res and cap wcs
     - 1.51 / 1.39
     - 0, 0
     - 0.001, 0.47/0.15/0.11
     - 0.72

The delay misses 1.5 ns on the down step at tap 0.11 V at the two fast
crossings, where the charge of the reset switches leaves OUT a few mV on the
up side and the down step has to overcome it. The latch still decides
correctly there. The row itself is set at the slow corner, so the two cases
stand in ``signoff/pending``. Every other figure holds its limit.

Power by block
--------------

The ``power`` bench supplies each block from its own source through
``benches/cerise_flash_split.inc``. These figures come from the clean-clone
sign-off run in the README (typical, 250 MS/s, full-scale sine, schematic).

.. list-table::
   :header-rows: 1

   * - Block
     - Code 000 (mW)
     - Code 101 (mW)
   * - 31 slices (comparator and latch)
     - 4.016
     - 0.727
   * - Clock driver
     - 0.523
     - 0.531
   * - Encoder
     - 0.236
     - 0.238
   * - Bias ladder and mux
     - 0.036
     - 0.037
   * - Reference ladder
     - 0.032
     - 0.032
   * - Whole converter
     - 4.844
     - 1.564

About 0.84 mW does not scale with the code. Removing the latch replicas of
the first cut took 0.3 mW out of it, and the clock driver, which now also
makes EQ and the latch pulse, is the largest part left. The ratio of 3.10 has
little margin, so any fixed power that the drawn latch adds costs the row
(see Drawn slice in the converter).

The clock driver's own stages are not where its power goes. Halving the
drivers of CLKL and CLKLB saved 21 uW in the clock driver and cost 10 uW in
the slices through the slower edges, and halving the EVAL gate saved 10 uW
(scratch runs of the power deck at code 101, typical, six cycles, schematic).
Most of its power charges the lines to the 31 slices, EQ with its reset
switches above all.

Run times
---------

From the clean-clone sign-off run whose figures are in the README, one
ngspice thread each, schematic. The whole of ``.ci/run`` took 17 min 26 s
on 8 cores. The run of the compact slice's release took 19 min 48 s, while a
``make drawn`` run and two other jobs shared the cores. With the model, the
agreement, the logic and the flow benches and their two faults, ``.ci/run``
took 27 min 54 s on 8 cores with nothing else running. The agreement bench
(about 12 minutes for its 96-sample transient) and the three corners of the
model bench under the input-pair fault (338 s for the faults together) are
the new long parts, so the 30-minute aim has little margin left. With the
taps decoupled, ``.ci/run`` on a clean clone took 27 min 3 s on 8 cores. With the slice signed on the merged extraction and
the ramp time-outs at 30 and 40 minutes, it took 25 min 9 s, while a
scratch study used one or two of the cores.

.. list-table::
   :header-rows: 1

   * - Run
     - Time
   * - ``ramp125`` at typical
     - 15 min 4 s
   * - ``ramp`` at typical, slow and fast
     - 12 min 20 s, 12 min 19 s, 11 min 57 s
   * - ``power`` (codes 000 and 101)
     - 7 min 58 s
   * - ``power_sweep``, each code
     - about 4 min
   * - ``trip``, each corner and code
     - about 1 min

The runs share the 8 cores with the 80 offset runs, so each takes about twice
as long as alone. The ramp on the drawn slice with its fingers merged took
13 min 50 s at typical in ``make drawn``, while a sign-off run shared the cores.

The first ramp used gear integration with reltol = 1e-4 and a 10 ps print
step, which caps the time step in ngspice. It had not finished after 20
minutes. A 40 ns piece took 215 s that way, 135 s with a 100 ps print step,
68 s with the default reltol, and 45 s with trapezoidal integration and the
KLU solver, which every whole-converter deck now uses.
