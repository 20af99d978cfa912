# felt

felt is a single-slope resistance-to-time converter for metal-oxide gas sensors, an
analog IP block in SKY130 (sky130A, 1.8 V devices). It holds 0.5 V across the sensor,
integrates the sensor current on 10 pF, and times the integrator output between two
taps of one resistor ladder, 0.5 V apart. The ramp time is ideally R times C (10 us at
1 MOhm), and the reading spans 100 kOhm to 20 MOhm. The sensor bias and both
thresholds come from the same reference, so the ramp time does not follow the
analog supply, which neighbouring logic fills with ripple.

```
 VREF 1.25 V
   |
 [felt_ladder] 25 x 2.5 kOhm res_high_po
   +--VSTOP 1.25--------------------------------------+
   +--VSTART 0.75------------------------------+      |
   +--VG 0.70-------------------+            [felt_refsel]<--SEL----------+
   +--VSR 0.20--[felt_buf]--SNS_DRV--R--SNS_IN-(-)[felt_ota]--OUT--(+)[felt_cmp]--CMP-->  felt_ctrl
                                               (+)=VG      |                             |
                                       +--[felt_cint]------+                             |
                                       +--[felt_rst]-------+ <--RST, DLY[1:0]------------+
 [felt_bias] beta multiplier and start-up --> PB, NB to every block
```

The controller (`rtl/felt_ctrl.sv`) holds the integrator in reset, releases it at one
of eight phases of the 50 MHz clock, counts clock edges from the comparator's crossing
of VSTART to its crossing of VSTOP, and sums 1 to 64 such windows.

## Results

Every row of `signoff/felt.limits.toml`, with the project's own rows below them. A
figure from the schematic is a transistor-level simulation of the xschem netlists with
estimated wire loads and junction areas; no block is drawn yet, so the rows that the
specification asks of the extracted core stand on the schematic for now.

Figures come from `signoff run signoff/felt.toml` (run by `make test`) on the
schematics, at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, passives
high) and ff_hot (ff, 1.98 V, 105 C, passives low), and six mismatch samples at tt
where a row asks for them.

| row | limit | tt | worst, where | status | from |
|---|---|---|---|---|---|
| ramp_untrimmed: 1 MOhm ramp time | 8 to 12 us | 10.00 us | 11.28 us, ss_cold (8.82 at ff_hot) | met | convert, schematic |
| ripple_shift: 50 mV, 10 MHz ripple, worst of four phases | 0.5% | 0.064% | 0.077%, ss_cold | met (extracted core not drawn yet) | ripple, schematic |
| ripple_shift_stretch | 0.1% (stretch) | 0.064% | 0.077%, ss_cold | met | ripple, schematic |
| ripple_shift_mismatch | 0.5% | | 0.108%, tt sample 5 | met | ripple, schematic |
| supply_shift: 1.62 V against 1.98 V | 0.5% | 0.0072% | 0.0072%, tt | met | supply, schematic |
| supply_shift_mismatch | 0.5% | | 0.0091%, tt sample 5 | met | supply, schematic |
| integrator_pm | 55 deg min | 75.7 deg | 69.7 deg, ff_hot | met (extracted core not drawn yet) | stability, schematic |
| bias_startup: 1 us and 1 ms ramps | 0.95 to 1.05 | 1.000 | 1.000, every corner | met | startup, schematic |
| leakage: summing node, 105 C | 200 pA | 9.8 pA | 10.0 pA, ss_cold | met (extracted core not drawn yet) | leakage, schematic |
| trimmed_error | 1.5% | | | pending: model not built | model |
| supply_current: 100 kOhm sensor included | 150 uA | 91.1 uA | tt only | met | span, schematic |
| model_agreement | 1% | | | pending: model not built | model |
| function_typ: 100 kOhm x 4, 20 MOhm x 1, untrimmed | 10% | 0.05% | tt only | met | span, schematic |
| buffer_pm | 55 deg min | 81.0 deg | 78.3 deg, ff_hot | met | stability, schematic |
| logic_bench, logic_reset | 0 | | | pending: logic bench not built | logic |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | | | pending: flow not built | flow |
| integrator_reset_pm (own) | 45 deg min | 62.6 deg | 57.8 deg, ff_hot | met | stability, schematic |
| release_after_recovery (own) | 0 | 0 of 5 releases | tt only | met | span, schematic |

The 100 kOhm reading of the span bench is 200 counts for an ideal 200, and the
20 MOhm reading 10005 for 10000. `make demo` reads 1 MOhm as 1000 kOhm (1000 counts
over two ramps).
A shorted and then an open sensor, read by the whole circuit and its controller at
ss_cold and ff_hot (`make sensorfault`, about 25 minutes a corner, outside CI), end
with err_short and err_open, and with no wrong flag, at both corners (schematic, run
on the committed circuit and controller).

The rows not met, and every part not built yet, are listed in `signoff/pending`,
which `make test` prints through `signoff run`.

## Use

`make demo` converts a 1 MOhm sensor on transistors at the typical corner, with the
controller co-simulated in Icarus through ngspice's d_cosim, and prints the count,
the ramp time and the resistance that it reads.

`make test` builds the netlists and the controller, runs the project's own tests and
`signoff run` on each configuration in `signoff/`, and ends in a line
`N passed, N failed`. On 8 cores it took about 5 minutes (303 s for the tests after
the build) from a clean clone.

## Tools

The project needs, as installed on the chip machine: ngspice 45 (with d_cosim and
Icarus's libvvp), xschem, Icarus Verilog, Verilator, Yosys with read_slang, Tcl 8.6
(tcltest), the sky130A kit under `PDK_ROOT`, and `signoff`, the project's sign-off
command. signoff judges every row at every corner; its last line is the verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed is on
the pending list.

## Layout of the project

| folder | contents |
|---|---|
| `xschem/` | leaf cells, one xschem schematic each |
| `spice/` | the levels above: `felt_core`, `felt` |
| `rtl/` | the controller |
| `benches/` | plain ngspice decks named as the limits name them, block benches in `benches/blocks/`, the controller's d_cosim wrapper |
| `scripts/` | the benches' measurements (Tcl) |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | tests of the measurements and the controller |
| `doc/` | the design review, design failures |
