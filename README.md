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

The datasheet, `doc/datasheet.rst`, gives the pins, the power and rate for
each bias code, the calibration procedure and the layout.

The figures below come from one `.ci/run` on a clean clone of the release
commit, which ran `signoff run` on both configurations in `signoff/`. In
`signoff/cerise_flash.toml` the converter is simulated on the schematic
(hand-written netlists with junction areas), and the model takes its
parameters from schematic block runs at each corner. `signoff/slice.toml` extracts
the drawn slice with Magic and simulates it alone. The offset rows use the
kit's mismatch models with fixed seeds. What is open, and why, stands in
`signoff/pending` and `doc/design_notes.rst`.

| Row | Limit | Figure | Corner | Run, source | Status |
|---|---|---|---|---|---|
| Ramp, 250 MS/s, code 000: missing codes, reversals | 0, 0 | 0, 0 | typical | `ramp`, schematic | met |
| Ramp, 250 MS/s, code 000, every corner: missing codes, reversals | 0, 0 | 0, 0 at each | typical, slow, fast | `ramp`, schematic | met on the schematic; the row asks for the extracted slice (open) |
| Ramp, 125 MS/s, code 011: missing codes, reversals | 0, 0 | 0, 0 | typical | `ramp125`, schematic | met |
| Power, code 000, 250 MS/s | 5 mW | 4.84 mW | typical | `power`, schematic | met |
| Power ratio, code 000 over code 101 | 3x | 3.10x | typical | `power`, schematic | met |
| \|DNL\| from DC trip points | 0.5 LSB | 0.0024, 0.0097, 0.0009 LSB | typical, slow, fast | `trip`, schematic | met on the schematic; the row asks for the extracted slice (open) |
| \|INL\| from DC trip points (stretch) | 0.5 LSB | 0.011 LSB | typical | `trip`, schematic | met |
| Offset sigma, code 000, 40 samples | 3 mV | 3.36 mV | typical | `offset`, schematic | open |
| Delay, 100 mV step with 10 mV overdrive, code 000, taps 0.11 and 0.41 V | 1.5 ns | 1.00 and 0.96 ns (down step; up 0.48 ns) | slow | `delay`, schematic | met on the schematic |
| Delay on the drawn slice alone, 100 mV step with 10 mV overdrive, taps 0.11 and 0.41 V | 1.5 ns | 0.87 and 0.85 ns | slow | `delay` in `signoff/slice.toml`, merged extraction with each device's own junctions | met; open while the blocks around it are undrawn |
| Offset sigma, code 101, 10 MS/s, 40 samples (own row) | 3 mV | 2.98 mV | typical | `offset`, schematic | met |
| Trip shift, mean of 31 trip points minus taps, codes 000/011/101 (own row) | ±5 mV | 0.53/0.14/0.08, 0.64/0.15/0.08, 0.49/0.15/0.11 mV | typical, slow, fast | `trip`, schematic | met |
| Node b before a step, from its balance level (own row) | 150 mV | 6.2, 8.2, 6.3 mV | typical, slow, fast | `delay`, schematic | met |
| Headroom of M5, M2 and MC at taps 1 and 31 (own row) | 50 mV | 64, 69, 21.5 mV | typical, slow, fast | `headroom`, schematic | open |
| VBIAS settling, 000 to 101 and back (own row) | 1 us | 0.67, 0.78, 0.58 us | typical, slow, fast | `bias_settle`, schematic | met |
| ENOB, sine near 10 MHz, code 000, seed-1 offsets | 4.2 bits | 4.613, 4.642, 4.547 bits | typical, slow, fast | `model`, model with parameters from schematic block runs | met |
| Calibration on the model: failed checks | 0 | 0, 0, 0 | typical, slow, fast | `model`, model and `rtl/cal_fsm.sv` | met |
| Ramp at 350 MS/s, code 000: missing codes (stretch) | 0 | 0, 0, 1 | typical, slow, fast | `model`, nominal trip points | missed at fast (stretch) |
| Agreement, 96-sample sine: \|ENOB model - ENOB transistors\| | 0.3 bits | 0.073 bits (5.071 transistors, 5.144 model) | typical | `agreement`, schematic and model | met |
| Calibration logic bench on the model: failed checks | 0 | 0 | typical | `logic`, RTL in Icarus | met |
| Calibration logic reset test: unknown outputs | 0 | 0 | typical | `logic`, RTL in Icarus | met |
| Flow: period, derate | 4.0 ns, 5 % | 4.0 ns, 5 % | | `flow`, routed netlist | met |
| Flow: setup and hold slack, slow | 0 ns | 0.585, 0.224 ns | slow Liberty | `flow`, routed netlist | met |
| Flow: setup and hold slack, fast | 0 ns | 1.537, 0.094 ns | fast Liberty | `flow`, routed netlist | met |
| Flow: routing violations | 0 | 0 | | `flow` | met |

Power per bias code at 250 MS/s, typical, full-scale sine (`power` and
`power_sweep`, schematic, same run):

| Code | 000 | 001 | 010 | 011 | 100 | 101 |
|---|---|---|---|---|---|---|
| Power (mW) | 4.84 | 2.79 | 2.15 | 1.82 | 1.68 | 1.56 |

The drawn slice passes the kit's DRC and LVS and the project's LU.b and
wide-metal rule scripts. It is 140.1 by 16.8 um (2348 um2 in the sign-off
report) with 197.4 fF of extracted wiring, and its picture is
`doc/slice_layout.png`. Placed in all 31 positions by `make drawn` (outside
CI, Magic's extraction with the fingers merged, run before the ladder taps
had their decoupling caps), the converter gave 1.05 ns
delay at slow and a clean ramp at typical, but 5.34 mW at code 000, a ratio
of 2.56 and offset sigmas of 5.55 and 3.88 mV at codes 000 and 101, so
`signoff/cerise_flash.toml` keeps the schematic slice (see
`doc/design_notes.rst`, Drawn slice in the converter, where four attempts
are recorded; the fourth met power on the drawn slice but missed the
125 MS/s ramp, the model's step runs at slow and the offset rows). The crossing runs
(`make crossings`, schematic) are listed in the design notes. The ramp's
codes against the input are plotted in `doc/ramp_typical.png` (typical,
schematic, from `make ramp`, which runs the `ramp` bench of
`signoff/cerise_flash.toml`).

## Set-up and use

The project needs the machine's EDA tools on the path (ngspice 45, KLayout,
Icarus Verilog, Verilator, Yosys, OpenROAD with OpenSTA, make, git), the
stock OpenROAD flow scripts under `$FLOW_HOME` (default `/opt/orfs/flow`),
the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 with
pip, and the sign-off tool `signoff`. Only a `signoff run` whose last line is
`SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`.

Run the main job, the 96-sample ramp at 250 MS/s and code 000 at the typical
corner, which prints the output codes and writes `build/ramp_typical.png`:

    make ramp

Run the tests (the measurement, merge and rule scripts' tests, the rule
scripts on the drawn slice, then `signoff run` on every configuration in
`signoff/`, then the pending list):

    python3 -m pip install pytest numpy matplotlib klayout && make test

Other targets: `make layout` draws the slice into `build/slice/slice.gds`,
`make extract` writes its merged extraction (fingers merged, every junction taken from its own device, the netlist that `signoff/slice.toml` signs), `make drawn` runs the converter
with the drawn slice, and `make crossings` runs the crossing corners. The
last two run outside CI and take about 25 minutes each. `make logic` runs the
calibration machine's testbenches in Icarus (logs in `build/logic`), and
`make flow` takes it through the stock OpenROAD flow and times it at the slow
and fast corners (output in `build/flow`, about 3 minutes).
`make datasheet-power` runs the power benches at every corner for the
datasheet and draws `doc/power_per_code.png` (outside CI, about 40 minutes).

## Files

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file; `cerise_flash.spice` is generated by `gen_cerise_flash.py` |
| `model/` | the real-number model of the converter, `cerise_flash.sv` |
| `benches/` | ngspice decks that `signoff` runs, the command benches of the model (`model.py`, with its Icarus and Verilator testbenches) and of the agreement (`agreement.py`); `ramp_vin.inc`, `ramp125_vin.inc` and `cerise_flash_split.inc` are generated by `gen_ramp_inputs.py` and `gen_cerise_flash.py` |
| `layout/` | `slice.py`, which draws the slice, its plot script, the LU.b and wide-metal rule scripts with their shared GDS reader `gds_cell.py`, and `magic_extract.toml`, from which `make extract` takes Magic's own netlist |
| `scripts/` | measurement code (the ngspice wrdata reader, ramp codes, linearity, ENOB, model parameters, calibration checks, power table), and the finger merge of the extracted slice |
| `rtl/` | the calibration state machine, `cal_fsm.sv` |
| `tb/` | its testbench on the model, its reset test and `run_logic.py`, which runs both |
| `flow/` | the flow configuration, constraints and timing script of the calibration logic, and `run_flow.py` |
| `signoff/` | the configurations, the copied limits and the pending list |
| `crossings/`, `drawn/`, `datasheet/` | configurations of the runs outside CI |
| `tests/` | tests of the scripts, and planted faults in `faults/` |
| `doc/` | datasheet, design review, design notes and plots |
