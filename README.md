# cerise-flash

cerise-flash is a 5-bit, 250 MS/s flash ADC hard macro for a microcontroller
on IHP SG13G2. It converts 0.10 to 0.42 V (1 LSB = 10 mV) from a 1.14 to
1.26 V supply over -40 to 85 C. A 3-bit bias code sets the tail current of all
31 comparators, so firmware trades power against conversion speed, and a
calibration state machine picks the lowest-power code that still converts
cleanly at the clock in use.

The technique is the selectable-bias flash of "A 500MS/s Flash-ADC with
selectable power consumption" (Chen, Hsu and Chen; section II): a bias string
and a mux feed one of six bias voltages to the tail PMOS of every comparator.
Here the string hangs from a PMOS diode that copies the tail device, so the
tail current follows the PMOS threshold across corners.

```
            VREFP (0.42 V)          VDD -[MB diode]-[rppd string]- VSS
               |                                  | VB5 .. VB0
          [ladder_top]                     [bias_mux] <- CODE[2:0]
               | tap 31                           | VBIAS (cmim to VDD)
 VIN -+--> [slice 31] --T31,T31B--+               |
      +--> [slice 30] --T30,T30B--+-> [encoder] -> D[4:0]
      |        ...                |   bubble gate, NOR ROM, register
      +--> [slice 1]  --T1,T1B----+
               | (segment 1)
             VREFN (0.10 V)
 CLK --> [clock_driver] --> latch clock, precharge, row enable, register clock
```

## Results

All figures below come from one `signoff run signoff/cerise_flash.toml` in
`.ci/run` on a clean clone, on the schematic (hand-written netlists with
junction areas and estimated wire loads). Nothing is extracted yet, and the
model rows have no model yet. The offset rows use the kit's mismatch models
with fixed seeds.

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
| Ramp, 250 MS/s, code 000: missing codes, reversals | 0, 0 | 0, 0 | typical | met |
| Ramp, 250 MS/s, code 000: missing codes, reversals | 0, 0 | 0, 0 at all three | every corner | met on the schematic (row asks for extracted slices) |
| Ramp, 125 MS/s, code 011: missing codes, reversals | 0, 0 | 2, 0 | typical | open |
| Power, code 000, 250 MS/s | 5 mW | 3.64 mW | typical | met |
| Power ratio, code 000 over code 101 | 3x | 3.14x | typical | met |
| \|DNL\| from DC trip points | 0.5 LSB | 0.008, 0.021, 0.005 LSB | typical, slow, fast | met on the schematic |
| \|INL\| from DC trip points (stretch) | 0.5 LSB | 0.043 LSB | typical | met |
| Offset sigma, code 000, 40 samples | 3 mV | 3.92 mV | typical | open |
| Offset sigma, code 101, 40 samples (own row) | 3 mV | 7.37 mV | typical | open |
| Delay, 10 mV overdrive, code 000, taps 0.11 and 0.41 V | 1.5 ns | up 3.09 and 2.73 ns; down beyond the 4 ns window | slow | open |
| VBIAS settling, 000 to 101 and back (own row) | 1 us | 0.51, 0.59, 0.44 us | typical, slow, fast | met |
| ENOB, calibration, agreement, logic, flow | | not built yet | | open |

Power per bias code at 250 MS/s, typical, full-scale sine (schematic, same run):

| Code | 000 | 001 | 010 | 011 | 100 | 101 |
|---|---|---|---|---|---|---|
| Power (mW) | 3.64 | 2.44 | 1.90 | 1.53 | 1.30 | 1.16 |

Headroom margins from the `trip` bench of the same run (over the saturation
voltage, VIN on the tap): the tail at tap 31 has 132, 47 and 224 mV and the
pair at tap 1 has 84, 109 and 48 mV at typical, slow and fast. The ramp's
codes against the input are plotted in `doc/ramp_typical.png` (typical,
schematic, the `ramp` run of the same sign-off run). What is not met, and why,
stands in `signoff/pending` and `doc/design_notes.rst`.


## Set-up and use

The project needs the machine's EDA tools on the path (ngspice 45, make, git),
the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 with pip, and the
sign-off tool `signoff`. Only a `signoff run` whose last line is
`SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`.

Run the main job, the 96-sample ramp at 250 MS/s and code 000 at the typical
corner, which prints the output codes and writes `build/ramp_typical.png`:

    make ramp

Run the tests (the measurement scripts' tests, then `signoff run` on every
configuration in `signoff/`, then the pending list):

    python3 -m pip install pytest numpy matplotlib && make test

## Files

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file; `cerise_flash.spice` is typed out by `gen_cerise_flash.py` |
| `benches/` | ngspice decks that `signoff` runs; the ramp inputs are typed out by `gen_ramp_inputs.py` |
| `scripts/` | measurement code that runs after the decks |
| `signoff/` | the configuration, the copied limits and the pending list |
| `tests/` | tests of the measurement code |
| `doc/` | design review, design notes and plots |
