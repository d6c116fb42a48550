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
     - Node B carries clamps, and its travel has its own line in the delay
       budget. The first cut clamps only softly (see the design notes), so the
       row is open.
     - ``delay`` prints v(B) before each step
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
     - 50 mV of margin on VSD5 and on the pair's VSD at taps 1 and 31; the
       pair's n-well is tied to its source. The first cut reaches 48 mV at
       two of them (design notes).
     - ``trip`` prints both margins at every corner; crossing runs (pending)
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
     - calibration logic and flow (pending)
   * - R9
     - LATENCY is three cycles, and a plain toggle hides a latency off by two.
     - blocks
     - LATENCY = 3, with a pseudo-random level sequence.
     - calibration logic bench (pending)
   * - R10
     - A done bound of 6 x (256 + 64 + LATENCY) leaves no cycles for the
       machine itself.
     - blocks
     - The bound comes from the state sequence of the RTL.
     - calibration logic bench (pending)
   * - R11
     - With 2 mV offsets about 8 % of seeds give a code narrower than the
       ramp step, which code 000 misses too.
     - blocks on an unlucky seed
     - A locked code fails only where its ramp misses a code that code 000's
       ramp does not; the 350 MS/s ramp uses nominal trip points.
     - model bench (pending)
   * - R12
     - Six codes of 48 samples in one run cost 20 to 30 minutes.
     - costs margin
     - ``power`` runs codes 000 and 101 (24 samples each); ``power_sweep``
       runs each other code on its own.
     - run times in the design notes
   * - R13
     - Once the slice is drawn, a circuit fault never reaches the extracted
       slice, and a fault that stops OUT from crossing prints no figure.
     - blocks the faults check
     - The layout script reads sizes from ``circuits/``; ``delay`` prints the
       window length when OUT never crosses.
     - ``delay`` (window); drawn slice and planted faults (pending)
   * - R14
     - 13.0 MHz is not coherent with 96 samples at 250 MS/s.
     - minor
     - 13.02 MHz (5 cycles in 96 samples).
     - agreement bench (pending)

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
       moving with the code (design notes); trip points per code in the model
       bench (pending)
   * - S2
     - When no code passes, the machine locks 000 with failed set. The
       listed checks then compare code 000's ramp with itself and find no
       failure.
     - blocks the calibration row
     - A calibration that ends with failed set counts as a failure at every
       corner, and the locked code's ramp with nominal devices must hit all
       32 codes.
     - model bench (pending)
