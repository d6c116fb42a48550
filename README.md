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

RESULTS_TABLE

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
