Design review
=============

The plan of cerise-flash was reviewed against the specification before any
circuit was drawn up. Each finding below was worked as a concrete case, and the
plan was changed before design work started. The table keeps the failing case,
how much it matters, the fix, and the bench or part that covers it. Where the
covering part is not built yet, the part is named and stands in
``signoff/pending`` under a key without a colon.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A tail VSG taken as a fixed fraction of VDD loses most of the
       comparator current at ss, 1.14 V, -40 C, so the delay reaches 1.6 to
       1.9 ns, and buying it back costs more than the power limit.
     - blocks
     - The bias string hangs from a diode-connected PMOS that copies M5, so
       every tap sets VSG relative to the PMOS threshold.
     - ``delay`` at the slow corner, both taps and directions; ``power`` at
       typical
   * - R2
     - Node B (drains of M6 and M7) rests at a rail before a 100 mV step and
       must travel 0.45 to 0.75 V with a few uA.
     - blocks
     - Node B is reset to node A every cycle (V2), so each
       decision starts from balance. Its distance from balance before a step
       is the project's row ``b_travel`` (at most 150 mV), met at every corner.
     - ``delay`` prints v(B) before each step; row ``b_travel``
   * - R3
     - The -90 mV pre-state starves M4, so node A recovers slowly at slow.
     - blocks
     - Budget the recovery at slow; a bleed keeps M3 and M4 on if it is needed.
     - ``delay`` at the slow corner
   * - R4
     - With small loads the offset sigma is 4.2 to 4.6 mV, because the trip
       compares i4 with M7's copy of the tail current.
     - blocks
     - Offset is budgeted as four terms with their referral factors, and one
       sizing must meet delay, offset and power together.
     - ``offset`` (40 mismatch samples)
   * - R5
     - With VIN on M1 and M6 mirroring M2's load, OUT falls as VIN rises and
       the one-hot gate fires only at k = 31.
     - blocks
     - VIN drives M2, whose load M4 is mirrored by M6, so T_k is high above
       tap k.
     - ``ramp`` reads code 0 first and rises; ``trip`` finds 31 increasing
       trip points
   * - R6
     - At ff, 85 C, 1.14 V the tail leaves saturation at tap 31 and the top
       trip points move apart.
     - costs margin
     - The project's row ``headroom`` holds the margin of the tail, the pair
       and the cascode at taps 1 and 31 to 50 mV at every corner; the pair's
       n-well is tied to its source. The pair has 21.5 mV at tap 1 and the
       fast corner, so the row stands in ``signoff/pending``.
     - ``headroom`` at every corner; ``make crossings``
   * - R7
     - At ss, -40 C, 1.14 V a transmission gate passing 0.46 to 0.66 V barely
       conducts, so VBIAS settles slowly.
     - costs margin
     - NMOS-led switches sized at slow; SETTLE comes from the measured
       settling time.
     - ``bias_settle`` at every corner (limit 1 us)
   * - R8
     - The calibration logic samples D on the edge that changes it.
     - blocks
     - adc_code is registered on the falling edge, with an input delay in the
       flow.
     - ``logic`` and ``flow``
   * - R9
     - LATENCY is three cycles, and a plain toggle hides a latency off by two.
     - blocks
     - LATENCY = 3, with the level taken from a 7-bit LFSR, restarted at
       every code.
     - ``logic``; no case runs the model with its latency changed, so a
       machine off by one cycle is caught only through the level sequence
   * - R10
     - A done bound of 6 x (256 + 64 + LATENCY) leaves no cycles for the
       machine itself.
     - blocks
     - The bound comes from the state sequence of the RTL.
     - ``logic``
   * - R11
     - With 2 mV offsets about 8 % of seeds give a code narrower than the
       ramp step, which code 000 misses too.
     - blocks on an unlucky seed
     - A locked code fails only where its ramp misses a code that code 000's
       ramp does not; the 350 MS/s ramp uses nominal trip points.
     - ``model`` bench (``calibration_failures``)
   * - R12
     - Six codes of 48 samples in one run cost 20 to 30 minutes.
     - costs margin
     - ``power`` runs codes 000 and 101 (24 samples each) in about 8
       minutes, and ``power_sweep`` runs each other code on its own in about
       4 minutes.
     - run times in the design notes
   * - R13
     - Once the slice is drawn, a circuit fault never reaches the extracted
       slice, and a fault that stops OUT from crossing prints no figure.
     - blocks the faults check
     - The layout script reads sizes from ``circuits/``; ``delay`` prints the
       window length when OUT never crosses.
     - ``delay`` (window); ``delay`` of ``signoff/slice.toml`` and the four
       planted faults
   * - R14
     - 13.0 MHz is not coherent with 96 samples at 250 MS/s.
     - minor
     - 13.02 MHz (5 cycles in 96 samples).
     - ``agreement``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The model applies code 000's trip points at every code. At low codes
       the pair sits deeper in weak inversion while the loads stay in strong
       inversion, so gm3/gm1 grows and the M3/M4 and M4/M6 terms grow with
       it. A calibration at a slow clock can lock a low-power code whose real
       offsets miss codes, and the model does not show it.
     - blocks the calibration row
     - The offset and trip benches run at the low-power codes too, the model
       takes its trip points per code, and the calibration check runs once
       at a slow clock. The comparator is sized for the offset limit at
       every code.
     - ``offset_sigma_code101``, a row of the project's own (40 samples at
       code 101); ``ramp125`` at code 011, whose miss shows the trip points
       moving with the code (design notes); trip points per code and the
       10 MS/s calibration in the ``model`` bench
   * - S2
     - When no code passes, the machine locks 000 with failed set. The
       listed checks then compare code 000's ramp with itself and find no
       failure.
     - blocks the calibration row
     - A calibration that ends with failed set counts as a failure at every
       corner, and the locked code's ramp with nominal devices must hit all
       32 codes.
     - ``model`` bench (``calibration_failures``)

Review of the first cut
-----------------------

The first cut on transistors was read as a review: its netlists, its benches
and the delay waveforms at the slow corner. Each finding below was seen in
those files or waveforms.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The delay bench drives the tap and the tap below through 100 ohm each
       with the slice's segment between them, so at vtap = 0.11 the tap rests
       at 0.1068 V. The up step ends 13.2 mV above the tap and the down step
       only 6.8 mV below it, no further than the comparator's own trip level.
     - blocks
     - Each step now ends 10 mV beyond the tap voltage of the same run, found
       by an operating point before the transient. The bench prints the tap
       and the overdrive applied in each direction.
     - ``delay`` (``tap_v``, ``overdrive_up_mv``, ``overdrive_down_mv``)
   * - V2
     - Node B is not clamped at the slow corner. It rests at 0.096 V before
       the up step and 1.009 V before the down step, then travels 0.33 and
       0.59 V at about 0.13 V/ns. Node A needs about 1 ns as well.
     - blocks
     - The comparator is reset every cycle. EQ shorts A to n3 and B to A
       until shortly after the falling edge, so both nodes start each
       decision at balance. The hand analysis in the design notes shows that
       no sizing of the comparator without reset meets delay, offset and
       power together.
     - ``delay`` prints B before each step; row ``b_travel`` (at most 150 mV
       from balance) at every corner
   * - V3
     - The latch's trip level comes from replicas on fixed sources and follows
       neither the code nor the corner. Trip points sit 12 mV high at code 011
       and 25 mV high at code 101, and the 125 MS/s ramp misses codes 30 and
       31.
     - blocks
     - The latch compares OUT with REF, a follower of node A matched to the
       follower of B and biased from VBIAS. A cascode on M7 holds its drain
       near the tail node, so M7 copies M5 at every tap.
     - row ``trip_shift`` (mean trip minus tap within 5 mV at codes 000, 011
       and 101, every corner); ``ramp125``
   * - V4
     - The offset limit names no code, and the calibration picks low codes at
       slow clocks. At code 101 the pair sits deeper in weak inversion.
     - blocks
     - Rows ``offset_sigma`` (code 000, 250 MS/s) and ``offset_sigma_code101``
       (code 101 at 10 MS/s, the calibration's slow clock), 40 samples each;
       one 40-sample run at code 011 and 125 MS/s in the design notes.
     - ``offset``
   * - V5
     - 3.64 mW of the 5 mW at code 000 was unspent, and about 1 mW that does
       not scale with the code held the ratio at 3.14.
     - costs margin
     - The tail rises to 53 uA at code 000, code 101 falls to 1.8 uA, the
       followers drop to an eighth of the tail, and the latch replicas are
       gone. The design notes give the
       power by block at codes 000 and 101.
     - ``power``, ``power_sweep``

Review of the reset comparator
------------------------------

The reset comparator, its clock timing, the new benches and the hand
analysis were reviewed before the sign-off run, by working cases in plain
ngspice on one slice: staircase inputs up and down at codes 000 (250 MS/s),
011 (125 MS/s) and 101 (10 MS/s), steps from set start levels, decision
grids per cycle, and the benches at the corners and crossings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The latch pulse ended before the SR stage had captured the decision.
       At typical, code 101 and 10 MS/s, T never changed for inputs 20 mV
       either side of the tap although OUT - REF was -117 to +190 mV, and at
       code 011 and 125 MS/s the trips going up and down differed by 17 mV,
       so the 125 MS/s ramp lost code 31. At the fast corner the comparator
       froze at codes 011 and 101.
     - blocks
     - The pulse now lasts thirteen gate delays, and EQ rises two stages
       before it ends, so the latch has time at the lowest common mode and
       the kick of its precharge still lands on a held comparator.
       With the latch pair cut to 2u/0.26u, staircase runs gave 1 mV or
       less between the up and down trips at codes 000, 011 and 101 at
       typical, slow and fast, except 2 mV at code 011 and slow.
     - ``ramp125``; ``offset`` at codes 000 and 101; the staircase runs in
       the design notes
   * - C2
     - The offset bench could report a figure for a comparator that does not
       decide. Each probe began from an operating point with no reset, a
       frozen latch returned that first state, and a search that ended at
       the edge of its range printed that edge.
     - blocks
     - Each probe now runs one cycle 100 mV above the tap, so a frozen latch
       drives the search to the edge of its range, and then three cycles at
       the probe level, of which the last two are read. The bench prints no
       figure when the trip lies at the edge of the range or when two
       decisions of a probe differ more than 1 mV from the trip.
     - ``offset``
   * - C3
     - The delay bench judged OUT - REF alone, so a comparator whose latch
       decided wrongly could still report a delay.
     - costs margin
     - The bench reads T after each strobe and reports the window when the
       decision is wrong.
     - ``delay`` (``decision_up_right``, ``decision_down_right``)
   * - C4
     - The delay exceeds 1.5 ns on the down step at tap 0.11 V at the fast
       crossings (1.57 ns at ff, 1.14 V, 85 C). The row is set at the slow
       corner, where it is met.
     - costs margin
     - Listed in ``signoff/pending`` as a crossing case with its figure.
     - ``make crossings``
   * - C5
     - The clocked trip sits about 3 mV above the DC trip. During the latch
       pulse OUT falls about 0.35 V, and through the follower's gate node B
       falls 46 mV while node A, far more heavily loaded, falls 6 mV, so
       every decision is pushed low. ``trip_shift`` judges the DC trip only.
     - costs margin
     - Listed in ``signoff/pending``; a second buffer between B and the latch
       would remove it. The offset bench measures the clocked trip.
     - ``offset`` (mean)
   * - C6
     - Headroom was printed for M5 and M2 only. At tap 31 and slow M7 has
       34 mV, and at tap 1 and slow M8 and M8R sit at the edge of
       saturation.
     - costs margin
     - The ``headroom`` bench prints the tail, the pair and the cascode at
       taps 1 and 31, and its row holds the smallest to 50 mV.
     - ``headroom``
   * - C7
     - Power leaves about 2 % at code 000 (4.90 mW) and 5 % on the ratio
       (3.17), and the part that does not scale with the code is about
       1.4 mW, not 1 mW.
     - costs margin
     - The power bench gives the power by block at codes 000 and 101; the
       design notes carry the table.
     - ``power``
   * - C8
     - A latch pulse set in gate delays gives the latch no more time at a
       slower clock, and at 10 MS/s the code 101 row measures mostly the DC
       offset.
     - costs margin
     - The pulse was lengthened (C1). The row stays at 10 MS/s, the clock at
       which the calibration tries the low codes; a code-to-rate table with
       offsets at each code's own clock belongs to the datasheet.
     - ``offset_sigma_code101``
   * - C9
     - The hand analysis gave the pair term as 0.5 mV (0.70 mV is right) and
       the M5/M7 term as 0.6 mV (0.75 mV), the operating-point table still
       had the first tail currents, and several comments and notes described
       the first cut's clamps and replicas in the present tense.
     - minor
     - The design notes and the comments were corrected.
     - none

Fault found by the agreement bench
----------------------------------

The first run of the ``agreement`` bench on the whole converter was read as
a review case: a scratch run of its sine saved the ladder taps at every
strobe.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The agreement sine gave 4.06 bits on the transistors against 5.14 on
       the model. Every VIN step moved the ladder taps by about half the
       step through the pair's common source and the gates of M1 and the
       cascode, and at mid-scale the ladder (about 800 ohm) had not settled
       them by the next strobe; the model, with DC trip points, cannot show
       this.
     - blocks
     - 2.06 pF of MIM on each tap, drawn over its slice; the
       design notes compare it with a ladder of half the resistance.
     - ``agreement``

Review of the drawn slice, the model and the datasheet
------------------------------------------------------

The landed design (the schematic sign-off, the drawn slice alone, the model,
the calibration logic and the datasheet) was read and rerun from four angles:
the comparator's offset budget, the drawn slice and its extraction, the model
with the logic and the agreement, and the converter as a user and an
integrator meet it. Each finding was seen in a run or a file. Rows marked
*to come* have their fix planned but not built, and stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Magic's extraction gives one device on each net the net's whole
       Metal1 area and perimeter as its junction: node a +21.8 fF, n3
       +13.0 fF, b +5.5 fF and x +14.2 fF that are not drawn (the EQB dummy
       on node a had as = 19.8 um2 and ps = 256 um). With each device's own
       area the delay margins at slow rose from 39.3/22.6 to 44.0/25.3 mV.
     - costs margin
     - ``scripts/merge_fingers.py`` gives every source and drain that is empty
       or larger than its own PCell could draw the diffusion of that PCell
       (0.34 um end columns, 0.38 um shared columns), merges only fingers of
       one width, and prints what it replaced per net. ``signoff/slice.toml``
       signs this netlist through its ``extracted`` key, and ``make drawn``
       places it in the converter.
       signoff's own extraction carries the same lumps and stands in
       ``signoff/pending`` as a 'tool:' row.
     - ``tests/test_merge_fingers.py``; ``lvs`` and ``pex`` of ``signoff/slice.toml``
   * - W2
     - The drawn latch's wiring costs 0.43 mW at every code. The nets that
       switch each cycle carried 38.9 fF of wiring a slice, because every
       latch net crossed the 4.76 um channel between the rows. With the
       drawn slice the converter drew 5.34 mW and a ratio of 2.56.
     - blocks the drawn slice in the converter
     - To come. A fourth attempt (a latch of two rows with 22.3 fF of
       switching wiring, the latch's second stage, the reset switch from a
       to n3, its dummies, the local EQB inverter and the clock line drivers
       at half width, the followers at half current) gave 4.79 mW and 3.16
       on the drawn slice, but missed the 125 MS/s ramp, the model's step
       runs at slow and the offset rows, so it was not kept (design notes,
       Fourth attempt).
     - ``power`` on the drawn slice (to come)
   * - W3
     - The rows set on extracted slices (``ramp_corners_*``, ``dnl``,
       ``delay_slow``) were judged on the schematic, and the drawn slice's
       own delay row stays open because its bench holds the undrawn clock
       driver, bias ladder and bias mux.
     - blocks
     - To come with W2; ``slice_in_converter`` stands in
       ``signoff/pending``.
     - ``ramp``, ``trip``, ``delay`` on the drawn slice (to come)
   * - W4
     - The 2.06 pF tap caps did not fit as the top level placed them: a 37
       by 37 um cmim cannot sit beside a 16.76 um pitch, and nothing
       extracted its coupling to the slice.
     - blocks the drawn slice
     - To come. The fourth attempt drew an 84.4 by 16.2 um cmim (2.059 pF
       extracted) inside the slice with TAP on the top plate and VSS on the
       Metal5 plate, which passed DRC and LVS.
     - ``drc``, ``lvs`` and ``pex`` of ``signoff/slice.toml`` (to come)
   * - W5
     - The latch's inputs saw unequal surroundings. OUT and REF carried 4.32
       and 3.61 fF, CLKL coupled 0.142 fF onto REF and 0.078 fF onto OUT,
       and the up and down margins differed by 8.4 mV extracted against
       5.4 mV on the schematic. M5:M7 (14:7 fingers) was not
       common-centroid, and VIN's gate contacts sat among the pair's drain
       stubs while TAP's did not.
     - costs margin
     - To come. In the fourth attempt OUT and REF carried 2.40 and 2.41 fF
       with the followers mirrored over the latch, M5 and M7 were 16 and 8
       fingers of 1.75 um in one strip, and a tie ring ran round the loads.
     - extraction (to come)
   * - W6
     - The offset budget's largest term was understated and the latch's
       second stage left out. Measured referral at typical: M4/M6 at 2.0 mV
       per mV, 2.55 of the 3.36 mV (53 % of the variance); the latch 33 %
       (input pair 1.48, MPA/MPB 1.03, MXA/MXB 0.84 mV); the pair 0.69, M5/M7
       0.93, the followers 0.44 mV. Larger loads at the same W/L were worse.
       A systematic +2.8 mV from the latch's kick on OUT rides on the sigma.
     - blocks ``offset_sigma``
     - To come: the load mirror out of weak inversion with the pair's
       headroom bought another way, the latch's second stage sized with its
       input pair, and the budget table in the design notes.
     - ``offset``, ``offset_drawn``, ``headroom``
   * - W7
     - The model's delay table keeps the slower direction at 10 to 30 mV and
       holds its last row beyond, so the model misses codes 30 and 31 on the
       125 MS/s ramp at code 011 that the transistors pass, and the
       datasheet's rate column is 1/(2 x delay at 10 mV).
     - costs accuracy
     - To come: up and down tables per code to 300 mV, and the rate table
       from conversion sweeps of the model checked against transistors.
     - ``model``
   * - W8
     - The model's offsets leave out the latch: the trip deck holds the clock
       low, so the seed-1 offsets are 2.33 mV rms against 3.36 mV clocked.
     - costs accuracy
     - To come: clocked trip points of the slice that the converter uses,
       with the same seeds.
     - ``model``
   * - W9
     - The 96-sample agreement record cannot resolve 0.3 bit. An ideal 5-bit
       quantiser on the same sine gives 4.74 bits and both records beat it,
       and the ideal ranges from 4.56 to 5.17 bits over sub-sample phase and
       a 5 mV shift. Only code 000 is compared.
     - costs accuracy
     - To come: the ideal quantiser's ENOB and the per-sample code
       differences printed beside the figure, and a second record at code
       011 and 125 MS/s.
     - ``agreement``
   * - W10
     - The clean-clone CI failed on time on a loaded machine. The ramp bench
       allowed 20 minutes against 10 to 12 alone, and ``make signoff``
       stopped before ``signoff/slice.toml`` ran.
     - blocks landing
     - Each bench's time-out is at least twice its time alone (ramp 30
       minutes, ramp125 40), and ``make signoff`` runs every configuration
       before it fails.
     - ``.ci/run`` on a clean clone
   * - W11
     - The ladder taps dip when the clock starts: at mid-scale tap 16 fell
       from 0.2600 to 0.2529 V within two cycles and recovered with a time
       constant near 20 ns, and D read 16 for 15 at 10, 14 and 18 ns. The
       ramp starts at the bottom of the range and does not see it.
     - costs margin
     - To come: a start-up bench at mid-scale that counts wrong codes. The
       datasheet's 40 cycles to discard come from one run at typical.
     - start-up bench (to come)
   * - W12
     - The datasheet lacked what an integrator connects by: the reference
       current, the kick at VIN, the clock's duty-cycle and edge tolerance,
       when D is valid and into what load, and the path of the calibration's
       two levels.
     - costs integration
     - To come: a datasheet section for each, with its run.
     - datasheet
   * - W13
     - Smaller untruths. The input_pair fault's comment claimed a
       common-centroid layout that two fingers do not have, the note on the
       tail_length fault said that it was rebuilt into the drawn slice, and
       rows R2, R6, R9 and R12 no longer matched the design or their
       coverage. The README said that ``make ramp`` writes
       ``doc/ramp_typical.png``, and the ramp plot hides sub-LSB error.
     - minor
     - The fault's note and the configuration's comment are corrected, and
       R2, R6, R9 and R12 are rewritten. The README and the ramp plot are to
       come with the model and datasheet work.
     - reading
   * - W14
     - The datasheet left out the delay's 100 mV step, the wrong codes after
       CLK starts, D's valid time at slow, and how the drawn slice changes
       the converter.
     - minor
     - The datasheet and README state them.
     - datasheet
