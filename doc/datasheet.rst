cerise-flash datasheet
======================

cerise-flash is a 5-bit flash ADC hard macro for IHP SG13G2. It converts 0.10
to 0.42 V (1 LSB = 10 mV) at up to 250 MS/s from a 1.14 to 1.26 V supply over
-40 to 85 C. A 3-bit bias code sets the tail current of all 31 comparators,
so you trade power against conversion rate with CODE, and a calibration state
machine (``rtl/cal_fsm.sv``) picks the lowest-power code that still converts
cleanly at your clock.

Every figure below names its source: the schematic (hand-written netlists
with junction areas, simulated in ngspice), the extracted layout (Magic's
extraction of the drawn slice), or the real-number model. The run that made
each figure is given beside it.

Block diagram
-------------

::

            VREFP (0.42 V)          VDD -[MB diode]-[rppd string]- VSS
               |                                  | VB5 .. VB0
          [ladder_top]                     [bias_mux] <- CODE[2:0]
               | tap 31                           | VBIAS (cmim to VDD)
     VIN -+--> [slice 31] --T31,T31B--+           |
          +--> [slice 30] --T30,T30B--+-> [encoder] -> D[4:0]
          |        ...                |   bubble gate, NOR ROM, register
          +--> [slice 1]  --T1,T1B----+
                   | (segment 1)
                 VREFN (0.10 V)
     CLK --> [clock_driver] --> latch clock, reset, precharge, row enable, register clock

Each slice holds a comparator (PMOS pair with NMOS diode loads, a
common-source stage, a source follower), a regenerative latch with an SR
stage that holds T and TB for a whole cycle, and one segment of the rppd
reference ladder, whose tap carries 2.06 pF of MIM against the kick of the
comparators' inputs. The comparator is reset every cycle and tracks VIN while
CLK is low. The rising edge of CLK fires the latches, the encoder turns the
thermometer code into binary through one-hot gating and a precharged NOR ROM,
and the register puts D out one cycle later.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.14 to 1.26 V
   * - VIN
     - analog input
     - 0.10 to 0.42 V, driven through 50 ohm
   * - VREFP, VREFN
     - analog input
     - ladder ends, 0.42 V and 0.10 V, each through 10 ohm or less
   * - CLK
     - input
     - sample clock, 50 % duty; the rising edge samples
   * - CODE[2:0]
     - input
     - bias code; 000 draws the most current and 101 the least, 110 and 111
       act as 101
   * - D[4:0]
     - output
     - binary code, registered; 0 below tap 1, 31 above tap 31

Tap k of the ladder sits at VREFN + k LSB (0.11 to 0.41 V), and code n covers
VIN from 0.10 + n LSB to 0.10 + (n + 1) LSB. D for the sample taken at rising
edge n is valid from 0.33 ns after edge n + 1 at the slow corner, into 10 fF,
until edge n + 2, so read it at the falling edge between. That figure comes
from a testbench of the encoder and clock driver with the 31 latches' gate
loads (schematic).

After CLK starts from rest, the first conversions can read several codes
high while the ladder taps recover from the comparators' first kick (time
constant near 20 ns), so discard those of the first 40 cycles. In a start-up
run of the whole converter at typical, code 000 and 250 MS/s (schematic
slices, outside the sign-off benches), with 0.335 V applied while the clock
was stopped and the calibration's two levels (0.185 and 0.335 V) from its
start, the first down step to 0.185 V read 11 for 8 and the second read 10,
while the same steps from 40 cycles after the start read within 1 LSB.
With 0.185 V held from the start every conversion read 8, so the error
shows where the input moves or sits near a tap.

Operating range
---------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply VDD
     - 1.14 to 1.26 V
   * - Temperature
     - -40 to 85 C
   * - Input VIN
     - 0.10 to 0.42 V
   * - Clock
     - up to 250 MS/s at code 000

The corners of the runs below are typical (tt, 1.2 V, 27 C), slow (ss,
1.14 V, -40 C) and fast (ff, 1.26 V, 85 C).

Transfer and spectrum
---------------------

The 96-sample ramp at 250 MS/s and code 000 hits all 32 codes in order at
typical, slow and fast (``ramp`` bench, schematic, sign-off run of the
README). The plot shows the codes of the typical run against the input
(``scripts/plot_ramp.py``).

.. image:: ramp_typical.png

The spectrum below is the model's 1024-point sine at 10.01 MHz, 250 MS/s and
code 000 with the seed-1 offsets at typical, from the ``model`` bench
(``scripts/plot_spectrum.py`` on its Icarus record). Its ENOB is 4.61 bits.

.. image:: spectrum_model.png

Power against bias code
-----------------------

Power at 250 MS/s with a full-scale sine, from the ``power`` and
``power_sweep`` benches on the schematic (``make datasheet-power``, which
writes this table and the plot below with ``scripts/power_table.py``). Power
counts VDD and the net power that VREFP and VREFN deliver. The specification
sets the 5 mW limit and the 3x ratio of code 000 over code 101 at the typical
corner, where they are met (4.84 mW and 3.10x). At the fast corner code 000
draws 6.0 mW.

.. list-table::
   :header-rows: 1

   * - Code
     - Typical (mW)
     - Slow (mW)
     - Fast (mW)
   * - 000
     - 4.84
     - 3.99
     - 6.01
   * - 001
     - 2.79
     - 2.34
     - 3.46
   * - 010
     - 2.15
     - 1.80
     - 2.68
   * - 011
     - 1.82
     - 1.50
     - 2.30
   * - 100
     - 1.68
     - 1.34
     - 2.16
   * - 101
     - 1.56
     - 1.21
     - 2.13

.. image:: power_per_code.png

Rate against bias code
----------------------

A comparator must decide within the half period in which CLK is low. The
table gives the delay of the slower (down) step of 100 mV, to 10 mV of
overdrive, for each code, from the step runs of one slice that the ``model``
bench makes at each corner (schematic, ``signoff sim`` of the bench at
typical, slow and fast), and the clock whose half period equals it. That
clock is an estimate from the delay table, not a conversion run of the model
at that clock.

.. list-table::
   :header-rows: 1

   * - Code
     - Typical: delay (ns), clock (MS/s)
     - Slow: delay (ns), clock (MS/s)
     - Fast: delay (ns), clock (MS/s)
   * - 000
     - 1.19, 419
     - 1.05, 478
     - 1.43, 350
   * - 001
     - 2.24, 223
     - 1.85, 270
     - 2.54, 197
   * - 010
     - 3.48, 144
     - 2.98, 168
     - 3.83, 131
   * - 011
     - 5.53, 90
     - 4.99, 100
     - 5.86, 85
   * - 100
     - 9.09, 55
     - 8.72, 57
     - 9.16, 55
   * - 101
     - 15.65, 32
     - 16.15, 31
     - 14.62, 34

A longer step is slower. A down step from the top of the input range into
tap 0.11 V takes longer than 1.5 ns at the slow corner. From 0.42 V to 10 mV
below the tap, at code 000 and 250 MS/s, one slice decided about 2 ns after
the step with 5 to 8 mV of margin left at the strobe, both on the schematic
and on the merged extraction of the drawn slice (runs outside the sign-off
benches). Once its ladder had settled, the whole converter on the schematic
slices at slow still converted steps from 0.42 V to 0.10, 0.17 and 0.25 V
right.

The model's own conversion runs agree with it at the two clocks that the
calibration uses. On the schematic slice, from whose block runs the model
takes its parameters, only code 000 passes the level test at 250 MS/s at
typical and fast, and codes 000 and 001 at slow, and at 10 MS/s every code
passes at every corner, so the calibration locks 000 at 250 MS/s (with
no_margin set at typical and fast) and 100 at 10 MS/s. With the drawn slice
code 101 does not convert at the fast corner (see Layout), so there the
calibration cannot lock 100 at 10 MS/s. The model's ENOB at 250 MS/s and
code 000 with the seed-1 offsets is 4.61, 4.64 and 4.55 bits at typical,
slow and fast (limit 4.2). On a 96-sample sine at 13.02 MHz and code 000
the ``agreement`` bench gives 5.071 bits on the transistors and 5.144 bits
on the model with nominal trip points at typical, 0.073 bits apart (limit
0.3); the taps' decoupling is what brings the two together (see the design
notes, Agreement with the transistors).

Calibration
-----------

``rtl/cal_fsm.sv`` picks the bias code for the clock in use. Connect its
bias_code to CODE and D to adc_code, set expect_low to 8 and expect_high to
23, and let the level output select which of two known inputs drives VIN:
0.185 V (the middle of code 8) while level is 0 and 0.335 V (the middle of
code 23) while it is 1. Apply each requested level at the falling edge of
CLK after the request.

The machine runs these steps after a rising edge on start:

#. Set CODE to 101 and wait SETTLE cycles (512) for VBIAS to settle. The
   ``bias_settle`` bench gives at most 0.78 us for a change from 000 to 101
   and back (slow corner, schematic, sign-off run of the README), so 512
   cycles cover it up to 650 MS/s. The same wait, repeated after each code,
   also covers the 40 cycles to discard after CLK starts from rest (see
   Pins).
#. Request 64 levels in a fixed pseudo-random order and compare each result
   with the expected code. The result of a request arrives LATENCY + 1 = 4
   cycles later, because the machine captures D on the falling edge and
   retimes it to the rising edge.
#. If every result lies within 1 LSB of its expected code, the code passes.
   The machine then locks the next code toward 000 for margin, or locks 000
   and asserts no_margin if 000 was the first code to pass, and asserts done.
#. Otherwise it steps one code toward 000 and repeats from the wait. If 000
   fails too, it locks 000 and asserts failed and done.

Each code takes 580 cycles, and a calibration ends at most 3481 cycles after
start (13.9 us at 250 MS/s, 348 us at 10 MS/s). start is ignored while busy.
After reset the machine drives CODE 000, so the converter converts at full
power before its first calibration.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk, rst_n
     - input
     - the converter clock; asynchronous reset, released on a rising edge
   * - start
     - input
     - a rising level starts a calibration
   * - adc_code[4:0]
     - input
     - D of the converter, captured on the falling edge of clk
   * - expect_low[4:0], expect_high[4:0]
     - input
     - the codes of the two known levels
   * - level
     - output
     - which known level to drive for the next sample
   * - bias_code[2:0]
     - output
     - drives CODE
   * - busy, done, no_margin, failed
     - output
     - status; failed means that even 000 did not pass

The machine passes its testbench on the model (``logic`` bench, nine cases)
and a reset test in Icarus with no unknown output. Through the stock
OpenROAD flow on sg13g2_stdcell at a 4.0 ns period with a 5 % derate, the
routed logic has 0.585 and 0.224 ns of setup and hold slack at the slow
corner, 1.537 and 0.094 ns at the fast corner, and no routing violation
(``flow`` bench).

Layout
------

The comparator slice is drawn by ``layout/slice.py`` and is 140.1 by 16.8 um
(2348 um2, the area figure of the sign-off run of ``signoff/slice.toml``). It
passes the kit's DRC and LVS. 31 slices abut into a column of 140.1 by 520 um
(72,800 um2) with the reference ladder along its left edge.

.. image:: slice_layout.png

The other blocks are not drawn. Their area is estimated from the drawn
slice: its devices, each counted as its fingers with 0.5 um of diffusion
between them and 0.6 um beside them, cover 428 um2, so the slice packs them
at 5.5 times their own area. At that factor the encoder (with its five
sg13g2_dfrbpq_1 registers of 49 um2 each), the clock driver, the bias ladder
and the bias mux take about 13,300 um2, and the 50 by 50 um cmim that
decouples VBIAS about 2,700 um2 with its spacing. The 2.06 pF MIM cap on
each ladder tap (37 by 37 um) is meant to sit over its own slice, which uses
no metal above Metal4, so it is counted in the column's area; it is not
drawn. The whole macro is then
about 89,000 um2 (0.09 mm2). This estimate has no limit and no run behind
it beyond the slice's own area figure.

The converter figures in this datasheet are for the schematic slice. With
the drawn slice in the 31 positions (``make drawn``, Magic's extraction with
the fingers merged, run before the ladder taps had their decoupling caps) the
converter draws 5.34 mW at code 000 with a ratio of 2.56, above the 5 mW
limit and below the 3x ratio. Two more differences were seen in runs of
the extracted drawn slice outside the sign-off benches:

* Code 101 does not convert at the fast corner. After down steps from
  0.335 V to 5, 15, 25, 45 and 85 mV below tap 0.19 V at 10 MS/s, one slice
  left T high every time although OUT - REF had the right sign at the
  strobe. The schematic slice decided every one of these steps.
* A comparator that decides near its trip point can leave T and TB between
  the rails into the encoder's evaluation, which gives the OR of two codes.
  Within 0.25 mV of the trip, at typical, code 000 and 250 MS/s, the drawn
  latch's T and TB took 1.0 to 1.7 ns after the latch clock to settle,
  against 0.6 ns on the schematic. In the whole converter with a mismatch
  sample, a 97-sample sine at 10.3 MHz read 31 for 27 and gave 3.7 bits,
  where the schematic slice gave 4.53 bits with every code within 1 LSB.
  The model takes its parameters from the schematic and does not show this
  error.
