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
 [felt_ladder] 25 x 10 kOhm res_high_po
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
estimated wire loads; no block is drawn yet.

RESULTS_TABLE

The rows not met, and every part not built yet, are listed in `signoff/pending`,
which `make test` prints through `signoff run`.

## Use

`make demo` converts a 1 MOhm sensor on transistors at the typical corner, with the
controller co-simulated in Icarus through ngspice's d_cosim, and prints the count,
the ramp time and the resistance that it reads.

`make test` builds the netlists and the controller, runs the project's own tests and
`signoff run` on each configuration in `signoff/`, and ends in a line
`N passed, N failed`. It took TEST_MINUTES minutes on 8 cores.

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
