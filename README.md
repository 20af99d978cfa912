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

felt4 reads up to four sensors with the same integrator through a multiplexer and a
parking amplifier; it is drawn as a macro of its own and described in its own section
below.

## Results

Every analog part of felt is drawn. Figures of `felt.toml` come from `signoff run
signoff/felt.toml` on this commit's circuits (felt_buf cascoded and redrawn, see felt4
below), those of the other configurations from their own `signoff run` on the same
circuits, at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C, passives high) and ff_hot (ff, 1.98 V, 105 C, passives low), with six mismatch
samples at tt where a row asks for them. Magic's extractions are capacitance only.

| configuration | what it signs off | own row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| `felt.toml` (kind models) | the whole design: every locked row and the own rows below | | | | |
| `felt_macro.toml` | the macro `felt`: DRC, LVS, LEF | sensor_bias: bias across 1 MOhm in reset against 10/25 of VREF, 5 mV | 1.37 mV | 1.20 mV | 1.73 mV |
| `felt_core.toml` | the core: DRC, LVS, fault `out_vias` | core_leakage: SNS_IN at 105 C, 50 pA | 2.26 pA | 2.62 pA | 1.90 pA |
| `felt_bias.toml` | felt_bias: DRC, LVS | bias_start_ratio: 1 us and 1 ms ramps, 0.95 to 1.05 | 0.99985 | 1.0001 | 0.99994 |
| `felt_ladder.toml` | felt_ladder: DRC, LVS, fault `ladder_vg_tap` | ladder_ratio: segments' ratio error, 100 ppm | 0.00 ppm | 0.00 ppm | 0.00 ppm |
| | | ladder_ratio_mismatch: the same over 30 mismatch samples, tt, 0.6% | 0.52% (worst sample; sigma 0.25%) | | |
| `felt_buf.toml` | felt_buf: DRC, LVS | buf_pm_20m: 10 pF, 20 MOhm, 55 deg | 99.4 deg (best) | | 88.7 deg (worst) |
| `felt4_macro.toml` | the macro `felt4`: DRC, LVS, LEF, fault `felt4_on_swap` | sensor_bias4: channel 0's 1 MOhm in reset, 1 to 3 parked, against 10/25 of VREF, 5 mV | 1.43 mV | 1.27 mV | 1.81 mV |
| `felt_mux.toml` | felt_mux: DRC, LVS | mux_leakage_drawn: into SNS_IN at 105 C, selected and all open, 80 pA | 67.7 pA | 70.4 pA | 64.2 pA |
| `felt_park.toml` | felt_park: DRC, LVS | park_limit: into a short, 16 to 40 uA | 25.8 uA | 17.7 uA | 37.6 uA |

ladder_ratio reads 0.00 ppm at every corner because the extraction is capacitance only
and the 25 units are drawn alike, so it guards nothing that LVS does not; it stays for the
nominal ratio. ladder_ratio_mismatch takes the same figure over 30 of signoff's mismatch
samples of the extracted ladder at tt (the kit's res_high_po mismatch): the worst sample
is 0.52% (5166 ppm) against 0.6%, the spread 0.25% sigma (`signoff sim
signoff/felt_ladder.toml ladder --corner tt --samples 30`, and CI's run of the row).
The spread is a gain term of the ramp (VSTOP - VSTART over VG - VSR), so the two-point
trim at 27 C takes it out of the reading.

In `felt.toml` the whole-circuit benches (convert, span, release, ripple, detuned,
supply) simulate the flat extraction of the macro. The benches that break a loop or
hold a node (stability, leakage, startup) take the drawn core, bias, ladder and
buffer, each extracted alone, and the model bench's block decks take the drawn
leaves, the core's among them, one at a time. Every row of the table below reads
"met" in signoff's table, none "on the schematic". The ladder's ratio error reads 0
because the extraction holds no resistance and the units are alike; a resistance
extraction by hand gave about 10 ppm from one jumper more on a far track in segment A.

| row | limit | tt | ss_cold | ff_hot | status | from |
|---|---|---|---|---|---|---|
| ramp_untrimmed: 1 MOhm ramp time | 8 to 12 us | 10.56 us | 11.83 us | 9.36 us | met | convert, macro |
| ripple_shift: 50 mV, 10 MHz, worst of four phases | 0.5% | 0.043% | 0.028% | 0.047% | met | ripple, macro |
| ripple_shift_stretch | 0.1% (stretch) | 0.043% | 0.028% | 0.047% | met | ripple, macro |
| ripple_shift_mismatch (6 samples, tt) | 0.5% | worst 0.043% | | | met | ripple, macro |
| supply_shift: 1.62 V against 1.98 V | 0.5% | 0.0068% | 0.0021% | 0.0061% | met | supply, macro |
| supply_shift_mismatch (6 samples, tt) | 0.5% | worst 0.0073% | | | met | supply, macro |
| integrator_pm | 55 deg min | 69.7 deg | 79.7 deg | 60.4 deg | met | stability, drawn parts |
| bias_startup: 1 us, 1 ms and reference-first ramps | 0.95 to 1.05 | 1.000 | 1.0003 | 1.000 | met | startup, drawn parts |
| leakage: summing node, 105 C | 200 pA | 2.26 pA | 2.62 pA | 1.90 pA | met | leakage, drawn parts |
| trimmed_error: 100 kOhm to 20 MOhm, 32 ramps | 1.5% | 0.32% | 0.37% | 0.42% | met | model |
| supply_current: 100 kOhm sensor included | 150 uA | 90.8 uA | | | met | span, macro |
| model_agreement: 1 MOhm ramp | 1% | 0.015% | 0.005% | 0.021% | met | model against the macro |
| function_typ: 100 kOhm x 8, 20 MOhm x 1, untrimmed | 10% | 6.25% | | | met | span, macro |
| buffer_pm | 55 deg min | 93.2 deg | 94.0 deg | 91.6 deg | met | stability, drawn parts |
| logic_bench | 0 | 0 of 1276 checks | | | met | logic, RTL and model |
| logic_reset | 0 | 0 | | | met | logic, RTL |
| flow_violations | 0 | 0 | | | met | flow, routed felt_scan with felt_ctrl |
| flow_setup_slack (slow and fast) | 0 ns min | 2.46 ns | | | met | flow, felt_scan with felt_ctrl |
| flow_hold_slack (slow and fast) | 0 ns min | 0.16 ns | | | met | flow |
| integrator_reset_pm (own) | 45 deg min | 61.1 deg | 64.8 deg | 54.6 deg | met | stability, drawn parts |
| release_after_recovery (own) | 0 | 0 of 8 releases | 0 | 0 | met | release, macro |
| release_phases (own): count against analog windows | 0.4% | 0.042% | 0.25% | 0.16% | met | release, macro |
| release_phase_gap (own): widest gap, five conditions | 4 ns | 3.05 ns | 3.58 ns | 3.64 ns | met | model's block decks, drawn switch |
| reference_first (own): VDDA held at 0 V | 0.1 V | 0.0 V | 0.0 V | 0.0 V | met | startup, drawn parts |
| ripple_detuned (own): 9.95 and 10.05 MHz | 0.5% | 0.031% | 0.012% | 0.086% | met | detuned, macro |
| ripple_detuned_stretch (own) | 0.1% (stretch) | 0.031% | 0.012% | 0.086% | met | detuned, macro |

The stability and leakage benches give every rig its own reference source and
1 kOhm, and fail when a rig's VG or SNS_DRV is more than 5 mV off the taps of a lone
ladder on its own source (design review W3); the worst offset is 0.1 mV. With one
shared VREF, as before, the integrator's margin at ff_hot had read 61.4 degrees
against the 60.4 that each loop gives at its own operating point.

The planted faults are caught:

| fault | slip | caught by |
|---|---|---|
| miller_quarter | the OTA's Miller capacitor at a quarter of its area, schematic and layout | integrator_pm, 12.1 to 23.4 deg |
| ladder_xhigh | segment B of the ladder in res_xhigh_po, about 2.5 kOhm a unit at 27 C, schematic and layout | trimmed_error, 4.8 to 5.3% (model) |
| phase_carry | a release phase loses its carry into the edge bit | logic_bench, 288 failed checks |
| scan_make_before_break | felt_scan leaves the path just read closed through the break | scan_bench, 190 failed checks (before the repeat wait was lengthened) |
| mux_canceller | every channel's SNS_IN canceller drawn without the vias from its drains to the SNS_IN lane, layout | mux_leakage, 328.5 pA at tt, 105 C (`signoff sim` of the patched copy) |
| mux_hold_open | the jumpers from felt_mux's hold capacitor CH to the SNS_IN trunk left out, layout | idle4, CMP toggling 2321 mV peak to peak at ff_hot (`signoff sim` of the patched copy) |
| out_vias (felt_core.toml) | the OTA's output vias left out | LVS |
| ladder_vg_tap (felt_ladder.toml) | the VG tap drawn on the neighbouring unit's head | LVS |
| felt4_on_swap (felt4_macro.toml) | the ON1 and ON2 pins drawn on each other's line from felt_mux | LVS |

### Cint and the MIM extraction

Magic's sky130A rules put the MIM layer's plane at planeorder 12, not between metal3
and metal4, so in extraction the top plate shields nothing: metal4 over each unit's
metal3 bottom plate is counted again between the plates. `make mimcheck` extracts one
bare kit unit of Cint's size (17.53 um) and finds 27.8 fF between its plates beside
the device, 90 aF/um2, which is 0.444 pF over Cint's 16 units (4.4%). In silicon the
top plate lies between the two metals, so that field does not exist (design review
W1). No row fails on it, and the extraction stays as signoff makes it. The figures
that follow Cint, extracted and with the 0.444 pF taken off (physical estimate):

| corner | Cint, extracted | Cint, estimate | 1 MOhm ramp, extracted | ramp, estimate |
|---|---|---|---|---|
| tt | 10.55 pF | 10.10 pF | 10.56 us | 10.11 us |
| ss_cold | 11.82 pF | 11.37 pF | 11.83 us | 11.38 us |
| ff_hot | 9.35 pF | 8.91 pF | 9.36 us | 8.92 us |

Cint is from the model bench's core deck at 27 C and 1.8 V, the ramps from `convert`.
The rest of the 10.55 pF at tt beside the kit's 10.0 pF is wiring and dummies. The
span bench reads 100 kOhm 6.25% long over eight ramps (the analog window 6.27% long,
the quantisation 0.02%) and 20 MOhm 5.5% long, about 4.4% of which would not be there
in silicon; the trim takes the gain either way. The same extra capacitance sits on
every MIM capacitor of the drawn parts (the OTA's and the buffer's Miller capacitors,
about 4%, and the decoupling capacitors).

`make demo` reads 1 MOhm at tt after its own two-point trim as 1000.3 kOhm (0.03%,
see Use). VREF carries 19.6 uA at tt (`convert.iref_ua`, 62.5 kOhm of ladder behind
the bench's 1 kOhm source). `make halfswitch`, on the drawn macro, draws a copy of the
reset switch at half width (felt_rst.tcl with the nfet's two fingers at 1.25 um and the
pfet's at 0.5 um; its extraction is checked for the narrow fingers), places it in a copy
of the macro and runs the supply bench on both: the 1 MOhm ramp at tt moves from
10.5583 to 10.5573 us (-0.009%) at the low supply and from 10.5576 to 10.5571 us
(-0.005%) at the high one (design review R2 allows 0.1%; run on commit 649712e, whose
felt differs from this commit's only by the buffer's 0.06 um). `make sensorfault` on
the drawn macro (the same commit) at ss_cold and ff_hot ends a shorted and then an open
sensor with err_short and then err_open set, and no wrong flag.

`doc/datasheet.md` holds the pins, operating conditions, every row's worst figure and
margin, the curves and a noise estimate from `.noise` (`make noise`). Every row and
fault of the specification is built, so `signoff/pending` holds no row.

## Model, controller and flow

`model/felt_model.sv` is a real-number model of the analog blocks: it places every
comparator edge by calculation from the ladder's taps, Cint, the summing node's error
(OTA offset, finite gain and the lag's time offset), the buffer's offset, leakage, the
release taps, the reset settling, and the comparator's delays and trip points at each
threshold, and it drives the unchanged `rtl/felt_ctrl.sv` on the 50 MHz clock in
Icarus. The `model` bench (`scripts/model.tcl`) simulates those blocks at each
corner's process, at 27 C and 1.8 V for the trim and at the four temperature and
supply extremes for the held figures, every block on its drawn and extracted cell
(Cint, the lag, the reset settling and the reference switch's delay on the extracted
core), fits count = a R + b at 100 kOhm and 10 MOhm, and sweeps 1140 resistances from
100 kOhm to 20 MOhm (0.1% steps up to 300 kOhm) at 32 ramps at each extreme. It also
prints the widest gap between neighbouring release phases at each of its five
conditions (design review W2): 3.64 ns at worst, at ff_hot's process at -40 C and
1.62 V, against R1's 4 ns.

| corner | trimmed_error (worst, where) | model_agreement | 1 MOhm ramp, macro |
|---|---|---|---|
| tt | 0.32%, 111.7 kOhm | 0.015% | 10.56 us |
| ss_cold | 0.37%, 100.0 kOhm | 0.005% | 11.83 us |
| ff_hot | 0.42%, 107.0 kOhm | 0.021% | 9.36 us |

Held out (`make heldout`, resistances that neither the trim nor the agreement uses,
bench-timed ramps on the extracted macro against the model at the corner's own
temperature and supply, run on this commit's circuits):

| corner | 330 kOhm, transistors / model | 4.7 MOhm, transistors / model |
|---|---|---|
| ss_cold | 3.9104 / 3.9095 us (0.022%) | 55.549 / 55.547 us (0.004%) |
| ff_hot | 3.0955 / 3.0930 us (0.080%) | 43.993 / 43.984 us (0.021%) |

The `logic` bench (`benches/logic/`, `scripts/logic.tcl`) runs the controller around
the model: eight resistances from 100 kOhm to 20 MOhm against counts expected from the
model's own parameters, 1, 2, 32 and 64 ramps, the release edge and tap of every ramp,
open and shorted sensors, start while busy, rst_n during a reading and the count's
saturation, with no failed check out of 1276 (`logic.failures = 0`). Its reset test drives every input unknown and counts
outputs still unknown after reset. The `flow` bench (`flow/`, `scripts/flow.tcl`)
takes felt4's channel sequencer `felt_scan`, with the controller inside it, through the
stock OpenROAD flow for sky130hd at 50 MHz, with the slow (ss, -40 C, 1.60 V) and fast
(ff, -40 C, 1.95 V) libraries and a 5% derate, to detailed routing, with no DRC,
antenna or routing violation, 2.46 ns of setup slack and 0.16 ns of hold slack (the
controller alone had 2.63 ns and 0.16 ns).

## The macro's layout

![felt layout](doc/plots/felt_layout.png)

`make layout` draws every part by its own Magic script and then places and wires them
into the macro `felt` (`layout/felt.tcl`, with the placement and wiring procs it shares
with felt4 in `layout/macro.tcl`): 575.46 x 160.48 um, 92,350 um2, its origin at (0, 0)
and both sides on the stock flow's placement grid (0.46 um sites, 2.72 um rows). The
ladder, the bias and the buffer stand in one row left of the core, each turned so that
its pins face a channel of met3 tracks along the bottom, and every signal pin of the
macro is on the bottom edge, passing under the VSS and VDDA rings (met4); the VSS ring's
outer edge is the boundary. Each supply's pin is its whole ring, on met4, where the
stock power grids connect to a macro. `make lef` gives the LEF that the macro script
writes beside the GDS (Magic's `lef write -hide -pinonly`): every signal pin is its 1 um
deep shape at the edge with its direction and use, and the rest of the macro is
obstruction. `signoff/felt_macro.toml` lists the LEF, and the own LEF test
(`tests/lef.test`, `scripts/lefcheck.tcl`) reads it into OpenROAD with the kit's
technology LEF and compares each pin's direction and use with the table below. GDS,
LEF and extractions stay in `build/`. The picture is made by `make layout-png`
(`scripts/layout_png.py`, KLayout) from the layout of this commit.

### Pins of felt

| pin | direction | use | layer | x, um | |
|---|---|---|---|---|---|
| VDDA | inout | power | met4 | ring | inner ring, 5.0 um from the boundary, 2.5 um wide |
| VSS | inout | ground | met4 | ring | outer ring, the boundary, 2.5 um wide |
| VREF | input | analog | met2 | 86.1 | ladder's top, through the link resistor |
| SNS_DRV | output | analog | met2 | 234.0 | buffer's output, 2 um wide; the buffer's INN meets it here on its own line |
| SNS_IN | inout | analog | met3 | 450.4 | summing node, from the core's channel on met4 |
| SEL | input | signal | met2 | 470.7 | VDDA logic |
| CMP | output | signal | met2 | 529.7 | VDDA logic |
| RST | input | signal | met2 | 531.3 | VDDA logic |
| DLY1 | input | signal | met2 | 532.3 | VDDA logic |
| DLY0 | input | signal | met2 | 533.3 | VDDA logic |

The placement keeps the layout rules of the plan:

- The ladder's two 10-unit segments are interdigitated unit by unit in one row of 27
  identical units, all in the same orientation, with a dummy at each end. Every
  jumper between units has the same stubs and vias, and the tap risers and current
  feeds of both segments are drawn alike (`layout/felt_ladder.tcl`).
- The bias mirrors and diodes are common-centroid (ABBA for the PB pair and its NB-side
  pair, the two NB diodes in the middle of the ten-unit nfet row), with the resistor at
  the cell's far end from the core.
- The buffer's input pair is two rows of ten fingers, ABBA over BAAB with dummies. The
  buffer is turned so that its output stage faces the bias: it is 69 um from the
  ladder and 75 um from Cint.
- VG and VSR run from the ladder as a pair between two VSS shields. VSR ends at the
  buffer's input; VG goes on to the core's channel and rises on met5 to the OTA's
  input.
- The buffer's output line runs straight down to the SNS_DRV pin, and its INN senses
  the pin on a line of its own, so no metal that carries the sensor current lies
  inside the buffer's loop.
- In the core, SNS_IN leaves the channel on met4 beside Cint's top-plate spine and
  meets no digital line. The OTA's INN is joined to SNS_IN beside the reset switch.

The core (`layout/felt_core.tcl`, 242 x 129 um, 31,262 um2) is as before: Cint's 16
units in a 6 x 6 array whose outer ring is dummies, SNS_IN on the top plates (met4)
and OUT on the met3 bottom plates, the OTA's pair (ABBA over BAAB) and mirror and the
comparator's pair common-centroid with dummies, each block in its own guard ring.

## Corners and crossings

`make crossings` runs each block's shortest benches at the three corners and at the
crossings of the specification's ranges (`corners/crossings.toml`, one corner a worker,
each block biased by `felt_bias`), and then every device's model bin with ngspice's
parameter check on (`scripts/modelcheck.tcl`, which fails on a Fatal line). The benches
that probe devices inside a block (bias_start, buf_loop, ota_op, cmp_op) run on the
schematics, where the devices keep their names; the others run on the drawn blocks'
extractions (felt_cint, which is drawn only inside the core, on its schematic).
`make opcheck` runs the saturation-margin benches and the model check alone. The
crossings, all at 1.62 V: ff_hot_low (ff, 105 C, passives low), ss_hot (ss, 105 C,
passives high), ss_lowrc_cold and ss_lowrc_hot (ss transistors, low passives, -40 and
105 C), ff_highrc_cold and ff_highrc_hot (ff transistors, high passives, -40 and
105 C), and ff_lowrc_cold and tt_lowrc_cold (ff and tt, low passives, -40 C). Last run
on this commit's circuits, with felt_mux's `mux` bench and without felt_park's (its
figures at the crossings come from its block bench while it was sized, see felt4).
The model check, with felt4's devices in its deck, passed at all eleven.

| block row (bench.figure) | limit | worst of eleven, where | misses |
|---|---|---|---|
| block_bias_start (bias_start.start_ratio) | 0.95 to 1.05 | 1.0002, ff_highrc_hot | none |
| block_ladder_ratio (ladder.ratio_err_ppm) | 100 ppm | under 0.001 ppm | none |
| block_buffer_pm (buf_loop.pm_deg) | 55 deg min | 90.5 deg, ss_lowrc_hot | none |
| block_buffer_saturation (buf_loop.sat_min_mv) | 0 mV min | 47.6 mV, ff_hot | none |
| mux_ron (mux.ron_ohm) | 200 Ohm | 183.5 Ohm, ss_hot | none |
| mux_leakage (mux.ileak_pa, 105 C) | 80 pA | 2.9 pA, ff_hot | none |
| block_ota_gain (ota_ol.a0_db) | 80 dB min | 76.1 dB, ff_hot_low | ff_hot_low 76.1, ff_highrc_hot 77.6, ss_lowrc_hot 78.3, ss_hot 79.2 |
| block_ota_pm (ota_loop.pm_deg) | 55 deg min | 59.1 deg, ff_highrc_hot | none |
| block_ota_reset_pm (ota_loop.pm_reset_deg) | 45 deg min | 54.5 deg, ff_hot | none |
| block_ota_saturation (ota_op.sat_min_mv) | 0 mV min | 36.0 mV (M6), ss_lowrc_hot | none |
| block_switch_leakage (rst_leak.ileak_pa) | 50 pA | 2.62 pA, ss_lowrc_hot | none |
| block_switch_ron (rst_leak.ron_ohm) | 1 to 2 kOhm | 1024 to 1959 Ohm | none |
| block_release_phase_gap (rst_delay.phase_gap_ns) | 4 ns | 3.64 ns, ff_lowrc_cold | none |
| block_cint (cint.cint_pf) | 8.5 to 11.5 pF | 8.81 and 11.27 pF | none |
| block_comparator_hysteresis_min (cmp_dc.hyst_min_mv) | 2 mV min | 2.47 mV, ss_cold | none |
| block_comparator_hysteresis_max (cmp_dc.hyst_max_mv) | 5 mV | 5.61 mV, ff_hot | ff_hot 5.61, ff_hot_low 5.58, ff_highrc_hot 5.58 |
| block_comparator_delay_match (cmp_delay.ddly_ns) | 2 ns | 1.12 ns, ff_hot | none |
| block_comparator_recovery (cmp_delay.rec_ns) | 200 ns | 44.0 ns, ss_lowrc_cold | none |
| block_comparator_saturation (cmp_op.sat_min_mv) | 0 mV min | 61.4 mV, ff_highrc_hot | none |
| block_refsel_settle (refsel.y_settle_rise_ns) | 100 ns | 7.6 ns, ss_lowrc_hot | none |

Two block rows miss, and both are listed rather than mended:

- The OTA's open-loop gain falls to 76 dB at 105 C with the low supply, against the
  80 dB of its plan. Over a ramp OUT moves 0.5 V, so the summing node moves by 0.5 V
  over the gain, 80 uV at 76 dB: the sensor's 0.5 V changes by 0.016% across the ramp,
  and most of that is a gain term that the trim takes. The budget books 0.10% for it.
- The comparator's hysteresis reaches 5.6 mV at ff and 105 C on the drawn comparator
  against the plan's 2 to 5 mV. It spans 2.47 to 5.61 mV over the eleven corners, so a
  smaller hysteresis current would only just fit both ends. Both counted crossings are
  rising trips, so the hysteresis cancels in the window; the plan's upper bound was set
  for the comparator's delay, which stays within 1.2 ns between its thresholds.

The first run of the crossings found the reset switch's lvt pfet leaking 151 pA at
ff_hot_low, an OTA loop bench that found a false operating point at ss_lowrc_cold, and
a start-up device in a model bin with a negative Pclm; all three are mended
(`doc/failures.md`). The OTA loop, gain and margin benches run on `felt_bias`.

### Release taps

The eight release phases are the rising or falling clock edge, then 0 to 3 taps of
`felt_rst`'s RC delay. The taps' resistors are sized on the drawn switch cell, whose
tap wiring makes each tap about a quarter longer than the schematic's (`rst_delay`
block bench on the extracted `felt_rst`, this commit, and design review W2):

| corner | tap | widest phase gap |
|---|---|---|
| tt | 2.67 ns | 2.76 ns |
| ss_cold | 3.01 ns | 3.11 ns |
| ff_hot | 2.45 ns | 2.64 ns |
| ff_hot_low | 2.49 ns | 2.59 ns |
| ss_hot | 3.45 ns | 3.58 ns |
| ss_lowrc_cold | 2.60 ns | 2.67 ns |
| ss_lowrc_hot | 2.90 ns | 3.00 ns |
| ff_highrc_cold | 2.54 ns | 2.65 ns |
| ff_highrc_hot | 3.04 ns | 3.17 ns |
| ff_lowrc_cold | 2.12 ns | 3.64 ns |
| tt_lowrc_cold | 2.31 ns | 3.08 ns |

Four taps span 6.4 to 10.3 ns rather than exactly half a clock period: the taps follow
the poly resistor's and the inverters' spread. What the budget needs (design review R1)
is the widest gap between neighbouring phases, at most 4 ns. At the shortest taps
(ff, low passives, cold) the widest gap is the one across the clock edge, at the
longest (ss, high passives, hot) a tap itself, and both stay under 3.7 ns.

### Integrator lag

The OTA's finite bandwidth holds the summing node below VG during a ramp, which makes
every ramp longer by a fixed time offset of about 1/(2 pi GBW). The trim removes it at
27 C and 1.8 V; what stays is its drift within a process. The model bench's core deck
measures it on the extracted core at 100 kOhm (CI run above), in ns:

| process | 27 C, 1.8 V | -40 C, 1.62 V | -40 C, 1.98 V | 105 C, 1.62 V | 105 C, 1.98 V | spread |
|---|---|---|---|---|---|---|
| tt | 7.67 | 8.71 | 7.90 | 7.37 | 7.00 | 1.71 |
| ss (passives high) | 9.68 | 11.43 | 10.15 | 9.19 | 8.68 | 2.75 |
| ff (passives low) | 5.95 | 6.55 | 6.04 | 5.78 | 5.52 | 1.04 |

The `ota_ramp` block bench on the schematic had given a spread of 1.6 ns at ss
(design review V5). On the extracted core the spread at ss is 2.75 ns, over the 2 ns
(0.2% of a 100 kOhm reading) that the budget gives it. It is listed here, not mended:
the model takes the extracted lag at every condition, and the trimmed error at ss_cold
is 0.37% with it (0.49% before felt_buf was cascoded), so the other terms sit well under their share of the 1.5%.

## Mismatch

`make mismatch` runs thirty fixed-seed mismatch samples at tt (signoff's seeds) of the
rows below, and of the block benches that give the input offsets the model takes (on
their schematics). The rows' figures are from its run on the drawn macro (commit
7cb1b86, whose felt is this commit's: every part drawn and extracted). The six samples
of CI's mismatch rows give 0.043% for the ripple and 0.0073% for the supply.

| row or figure | limit | worst sample | mean | sigma |
|---|---|---|---|---|
| ramp_untrimmed (convert.t_ramp_us) | 8 to 12 us | 10.45 and 10.62 us | 10.55 us | 0.046 us |
| supply_shift | 0.5% | 0.0073% | 0.0035% | 0.0024% |
| ripple_shift | 0.5% (stretch 0.1%) | 0.050% | 0.033% | 0.0074% |
| ripple_detuned (own) | 0.5% (stretch 0.1%) | 0.066% | 0.039% | 0.011% |
| integrator_pm | 55 deg min | 57.0 deg | 67.0 deg | 4.0 deg |
| integrator_reset_pm (own) | 45 deg min | 58.8 deg | 60.6 deg | 0.57 deg |
| buffer_pm | 55 deg min | 91.6 deg | 93.3 deg | 0.64 deg |
| OTA input offset (ota_op.vos_mv, schematic, same run) | | -4.38 and +3.33 mV | | 1.47 mV |
| buffer input offset (buf_loop.vos_mv, schematic, magnitude, same run) | | 3.18 mV | | 0.80 mV |
| comparator offset at 0.75 V (cmp_dc.offset_lo_mv, schematic, same run) | | -5.6 and +9.2 mV | | 4.3 mV |
| comparator offset at 1.25 V less that at 0.75 V (cmp_dc.doffset_mv, schematic, same run) | | 10.4 mV | | 2.6 mV |

Every sample meets its row, and all thirty ripple samples, 10 MHz and detuned, stay
under the 0.1% stretch. The integrator's margin is the one that moved: its worst
sample on the drawn macro is 57.0 deg (sample 21, the rig with 100 kOhm and OUT high), against 61.4 deg
when the bias, ladder and buffer were schematics, 2 deg above the row. In an earlier run one sample (sample 2) of the stability
bench found a false operating point: ngspice's gmin and source stepping both failed
under signoff's HSPICE compatibility mode, and the unlimited servos left their rigs'
outputs at 1.78 V and -0.47 V. The servo's current is now limited to 20 uA, and all
thirty samples reach their operating point (`signoff sim signoff/felt.toml stability
--corner tt --samples 30`, rerun alone; the nominal margins are unchanged). The
comparator's offset difference between its two thresholds is a gain error of up to
2% that the trim takes; its drift is in the model.

## Use

`make demo` does what a trim at test does, on transistors at tt with the controller
co-simulated in Icarus through ngspice's d_cosim: it reads 100 kOhm over eight ramps
and 10 MOhm over one, fits count = a R + b a ramp, and reads the sensor given as R
(`make demo R=4.7meg`, default 1 MOhm), the three conversions side by side on the
extracted macro (`scripts/demo.tcl`, `benches/demo.sp`). It prints each reading's
count, its trimmed value and its error, and takes about 3 minutes. On this commit at
tt it printed:

```
reading      sensor, kOhm  ramps    count    trimmed, kOhm     error
trim_100k             100      8      425              100    0.000%
trim_10meg          10000      1     5275            10000    0.000%
sensor               1000      2     1056           1000.3    0.030%
trim: 527.462 counts a MOhm a ramp, 0.3788 counts offset
```

`make test` builds the netlists, the controller and every layout, runs the project's
own tests and `signoff run` on each configuration in `signoff/`, and ends in a line
`N passed, N failed`, after the open items of `signoff/pending` (none). `felt.toml` runs
beside the other configurations, which take a core or two each. On a clean clone of
commit 1aa7035 with an empty HOME, `.ci/run` took 28 min 13 s on 8 cores (1679 s for the
tests: `felt.toml`'s rows 1320 s and its six faults in parallel 356 s, the other eight
configurations beside them, the own tests 3 s), with 16 passed and 0 failed; every
configuration ended `SIGNOFF PASS`. The same circuits and benches took 31 min 56 s on a
clean clone of 3284c9e half an hour earlier, so the margin under the 30 minutes that CI
aims at is within the run-to-run spread of this machine. On a host with 2.0 GHz cores a
clean clone of 819f093 (the same circuits and benches) took 59 min 5 s, 16 passed and 0
failed; there span's tt run took 22 minutes and detuned4's ss_cold run 23, and in an
earlier run, of ce3ba71 on that host, span's tt run went past signoff's default 30
minutes and failed, so both benches are allowed 60 (`minutes` in `felt.toml`). In the
3284c9e run the rows' runs added up to about 11,800 s of simulation on 8 cores, packed
to within 3% of that bound; felt4's rows take about 6,700 s of it (4,400 s on its flat
extraction), detuned4 alone 1,870 s (nine transients at each corner), and two faults (ladder_xhigh
with the model at three corners, mux_hold_open with the oscillating reset loop) about
350 s each. To get there: scan4 and parked_short take a 2 ns step at most, as the
other transients do (parked_short at ff_hot fell from 1291 s to 266 s, with CH ending the
reset loop's oscillation), the ripple, detuned and crosstalk transients end 0.2 us after
their stop crossing (the figures agree with the full runs to six digits), and felt4's rows are
listed with the longest runs first. The model's block decks still run twice (model and
model4), and ripple4 and detuned4 each run their own reading without ripple.

Longer runs, outside CI, whose results are recorded above: `make crossings`,
`make opcheck`, `make mismatch`, `make halfswitch` (the reset switch at half width,
design review R2), `make sensorfault` (a shorted and an open sensor on the whole
circuit, about 90 minutes a corner), `make mimcheck`, `make layout-png`, `make plots`
(the datasheet's curves) and `make noise`.

## felt4: four sensors on one integrator

felt4 reads up to four sensors with felt's one integrator. It is felt's bias, ladder,
buffer and core with two more leaves, the channel multiplexer `felt_mux` and the
parking amplifier `felt_park`, and the channel sequencer `rtl/felt_scan.sv` around the
unchanged `felt_ctrl` (`spice/felt4.spice`). felt itself is unchanged but for its
buffer (below) and keeps every locked row.

```
   SNS_DRV (drive, held at VSR)      SNS_SENSE (felt_buf's INN, joined at the sensors' common node)
     +--------+--------+--------+
    R0       R1       R2       R3          each sensor 10 pF per pin
     |        |        |        |
   SNS0     SNS1     SNS2     SNS3
 [felt_mux] per channel: ON path to SNS_IN (T-switch), PARK gate to VPK
     |                        |
   SNS_IN (felt_core)       VPK <--[felt_park] unity gain on VG, source current limited
```

Every sensor keeps 0.5 V across it whether it is read or parked: the one read runs from
SNS_DRV to the summing node, the others to VPK, which felt_park holds at VG. A masked
channel has its ON path and its PARK gate open.

- **felt_mux.** Each ON path is a T-switch: two 88 um lvt nfets in series (16 fingers
  of 5.5 um), whose middle node a small tie holds on VPK while the path is open, so the
  gate on SNS_IN never sees more than the few mV between VPK and VG, even when SNSk sits
  at SNS_DRV. Closed, the path is at most 183.5 Ohm over every corner and crossing.
  Every node joined to the summing node during a reading (SNS_IN, the selected middle
  node and SNSk) has its nfet junctions cancelled by a two-finger pfet_01v8 whose drain
  is on the outer strips, sized by the edge away from the gate and the area. The ON and
  PARK drivers run from VDDA through a 49.6 kOhm res_high_po and a 10 pF MIM (0.5 us),
  so the closed gates do not carry the supply ripple into the integral.
- **felt_park.** A two-stage amplifier with its feedback inside the cell, an lvt nfet
  pair with cascodes and a pfet pass device over a class-A sink. The pass device's
  source current runs through a bank of PB units that limits it into a shorted parked
  sensor to 17.7 to 37.5 uA over the corners (16 to 40 uA), and a second bank, switched
  in only while VPK is near VG, lets it source the 16 uA of three parked 100 kOhm
  sensors at every corner. A sensor that is only partly shorted (about 10 kOhm) can
  therefore draw up to about 50 uA at ff_hot. VPK's own capacitance is the dominant
  pole, with a series RC from the pass gate to the limiter's node, so that a short winds
  up only the pass device's gate-source voltage: the loop settles a 5 uA load step to
  2 mV within 0.8 us (a 16 uA step within 1.01 us) and returns within 5 mV of VG 1.8 us
  after a short is released, at every corner and crossing (`park` block bench). A 5 pF
  capacitor behind 3 kOhm keeps it stable when VPK carries no cable. It draws 10.7 uA
  at tt with no load; its offset is about 1.2 mV sigma (20 mismatch samples at tt).
- **felt_buf** now drives four sensors on SNS_DRV: its mirror is cascoded, biased by one
  PB unit into a long diode, for a closed-loop output resistance of 2.0 to 3.8 Ohm (was
  14 Ohm), and a second 45 x 45 um Miller unit keeps 77 deg or more with 40 pF of cables.
  felt's own buffer is the same cell, redrawn (148.8 x 48.0 um), with INN joined at the
  SNS_DRV pin; in felt4 INN is the pin SNS_SENSE.

### Pins

| pin | direction | level | function |
|---|---|---|---|
| VDDA, VSS | supply | 1.62 to 1.98 V, 0 V | analog supply, ground |
| VREF | input | 1.25 V | reference |
| SNS_DRV | output | 0.20 V | drive end of every sensor |
| SNS_SENSE | input | 0.20 V | the buffer's sense input, joined to the sensors' common drive node |
| SNS0 .. SNS3 | inout | 0.70 V | the sensors' other pins |
| ON0 .. ON3 | input | VDDA logic | channel's path to the summing node closed while high |
| PARK0 .. PARK3 | input | VDDA logic | channel's PARK gate to VPK closed while high |
| RST, DLY1, DLY0, SEL | input | VDDA logic | as felt's |
| CMP | output | VDDA logic | comparator |

### felt4's layout

![felt4 layout](doc/plots/felt4_layout.png)

`make layout` also draws felt_mux (`layout/felt_mux.tcl`, 226.5 x 127.0 um) and
felt_park (`layout/felt_park.tcl`, 99.0 x 54.0 um) and places them with felt's four
parts into the macro `felt4` (`layout/felt4.tcl`, with the procs of `layout/macro.tcl`
that felt.tcl uses): 680.34 x 293.76 um, 199,860 um2, origin at (0, 0), both sides on
the placement grid. felt's row of parts stands as in felt, with felt_park after the
core, turned so that its pins face the channel; felt_mux stands below the channel,
right above the rings, between the buffer's SNS_DRV and SNS_SENSE lines and the core's
control lines, mirrored so that its SNS_IN pin comes nearest the core's SNS_IN line.
SNS_IN runs on met4 from the core's channel 81 um down past the tracks and 38 um along
felt_mux's top edge to its pin; VPK has a track of its own, 1.2 um wide, from
felt_park to felt_mux. The picture is made by `make layout-png` from the layout of this
commit (extracted layouts are what every felt4 row is judged on).

- **felt_mux.** The four channels are one column drawn four times, 26.4 um apart, by
  translation: MB, MA, MP and MT inside a p+ ring on VSS, the cancellers CI, CM and CS
  in an n-well with its VDDA ring. The lvt fingers are drawn on a 0.44 um pitch, so that
  their strips are the 0.29 um the schematic's junction areas take, and every
  canceller's two drain strips are its outer strips, drawn on li alone, so that the
  extraction gives each canceller the drain area and edge of the schematic (compared
  node by node: equal on every node, design review M7). SNS_IN is a 79 um met4 trunk
  along the top between VSS shields, with short risers to the columns; the ON and PARK
  lines reach the columns on met4 along the bottom and none comes near SNS_IN or the
  sensor pins. The 24 drivers sit in their own well at the bottom right with RF and
  CF; CH's two MIM units stand on the trunk.
- **felt_park.** Its input pair is one row, dummy A A B B B B A A dummy, common
  centroid; the mirror the same way. The limiter banks, RZ and the capacitors are as
  the schematic gives them, in a p+ ring on VSS.

### Pins of felt4

All signal pins are on the bottom edge, 1 um deep, SNS0 to SNS3 side by side below
felt_mux and SNS_SENSE beside SNS_DRV; each supply's pin is its met4 ring.

| pin | direction | use | layer | x, um | |
|---|---|---|---|---|---|
| VDDA | inout | power | met4 | ring | inner ring, 5.0 um from the boundary, 2.5 um wide |
| VSS | inout | ground | met4 | ring | outer ring, the boundary, 2.5 um wide |
| VREF | input | analog | met2 | 86.1 | as felt's |
| SNS_DRV | output | analog | met2 | 234.0 | buffer's output, 2 um wide |
| SNS_SENSE | input | analog | met2 | 236.7 | the buffer's INN, 2.7 um from SNS_DRV |
| PARK3 | input | signal | met2 | 298.2 | felt_mux's drivers |
| ON3 | input | signal | met2 | 305.7 | |
| PARK2 | input | signal | met2 | 313.2 | |
| ON2 | input | signal | met2 | 320.7 | |
| PARK1 | input | signal | met2 | 328.2 | |
| ON1 | input | signal | met2 | 335.7 | |
| PARK0 | input | signal | met2 | 343.2 | |
| ON0 | input | signal | met2 | 350.7 | |
| SNS3 | inout | analog | met2 | 372.6 | sensor pins, 26.4 um apart, each below its channel |
| SNS2 | inout | analog | met2 | 399.0 | |
| SNS1 | inout | analog | met2 | 425.4 | |
| SNS0 | inout | analog | met2 | 451.8 | |
| SEL | input | signal | met2 | 470.7 | as felt's |
| CMP | output | signal | met2 | 529.7 | |
| RST | input | signal | met2 | 531.3 | |
| DLY1 | input | signal | met2 | 532.3 | |
| DLY0 | input | signal | met2 | 533.3 | |

### The scan

`felt_scan` (clk, rst_n, start, mask[3:0], single, channel[1:0], nramp[5:0], cmp in;
on[3:0], park[3:0], count[3:0][23:0], err_open[3:0], err_short[3:0], fault_mask[3:0],
scan_done, busy, rst, sel, dly[1:0] out) changes ON and PARK only while felt_ctrl is
idle, with the integrator in reset. The old path and the new channel's PARK gate open
two clocks before the new path and the old channel's PARK gate close, and felt_ctrl
starts 32 clocks (640 ns) after the new path has closed. A scan reads every channel
that mask and fault_mask leave, in order 0 to 3, and shows its counts and flags with
scan_done once the whole set is read; until then the last complete set stays. A
channel that ends with err_short joins fault_mask (until rst_n) and the scan is read
once more without it, 20 us after its path opened, because a sensor shorted while parked
pulls VPK down during the channels read before it. single=1 reads one channel. A scan
of four channels at one ramp each takes about 1.1 R C plus 1.1 us a channel.

Each channel is trimmed on its own, count = a_k R + b_k at 100 kOhm and 10 MOhm at
27 C and 1.8 V, because b_k carries that channel's ON path.

### Results

Every felt4 row reads "met" on the extraction at every corner. The whole-circuit
benches (scan4, crosstalk, parked_short, idle4, ripple4, detuned4) simulate felt4's flat
extraction; stability4 and leakage4 take the drawn parts, each extracted alone, as
stability and leakage do; mux and park_leaf run on the extracted cells and model4 on the
extracted blocks. Figures from `signoff run signoff/felt.toml` in `.ci/run` on a clean
clone of commit 3284c9e, whose circuits are this commit's.

| row | limit | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|
| scan4_function: four channels, 100k to 2.2M, untrimmed | 10% | 6.06% | | | scan4 |
| scan4_channels: misread channels | 0 | 0 | | | scan4 |
| supply_current4: four 100 kOhm sensors | 150 uA | 116.1 uA | | | scan4 |
| crosstalk: neighbours parked against open, 100 Ohm drive line | 0.05% | 0.0065% | 0.0077% | 0.016% | crosstalk |
| crosstalk_masked: channel 1 shorted and masked | 0.05% | 0.0048% | 0.0056% | 0.0046% | crosstalk |
| parked_short: repeat against clean | 0.05% | 0.0044% | 0.013% | 0.0031% | parked_short |
| parked_short_flags | 0 | 0 | 0 | 0 | parked_short |
| idle4: CMP while every path is open, in reset | 1 mV | 1.4e-8 mV | 8.2e-8 mV | 7.8e-8 mV | idle4 |
| leakage4: 105 C, parked and masked, OUT at both ends | 200 pA | 69.9 pA | 73.1 pA | 66.1 pA | leakage4 |
| mux_leakage: 105 C, selected and all open | 80 pA | 67.7 pA | 70.4 pA | 64.2 pA | mux |
| mux_ron | 200 Ohm | 34.4 | 75.2 | 28.1 | mux |
| mux_ron_drift: within the process | 80 Ohm | 50.5 | 67.7 | 38.1 | model4 |
| park_limit: into a short | 16 to 40 uA | 25.7 | 17.7 | 37.5 | park_leaf |
| integrator4_pm: through the selected path | 55 deg | 84.3 | 83.1 | 82.3 | stability4 |
| buffer4_pm: 40 pF, four sensors | 55 deg | 77.3 | 79.9 | 74.0 | stability4 |
| park_pm: 30 pF, three sensors | 55 deg | 62.9 | 64.4 | 61.5 | stability4 |
| ripple4 and its stretch | 0.5%, 0.1% | 0.053% | 0.045% | 0.041% | ripple4 |
| detuned4 and its stretch | 0.5%, 0.1% | 0.030% | 0.063% | 0.033% | detuned4 |
| trimmed_error4: worst channel, per-channel trim | 1.5% | 0.32% | 0.44% | 0.43% | model4 |
| scan_bench, scan_reset | 0 | 0 of 4099 checks, 0 | | | logic |

On the schematics of felt_mux and felt_park (the previous commits) the ripple4 stretch
read 0.105% at tt and stood in `signoff/pending`; with the drawn cells and CH it is
0.053%. CH also raises the integrator's margin through the selected path from 73.5 to
82.3 deg at ff_hot, since it lowers the loop's feedback factor.

The leakage rows on the extraction read 64 to 73 pA where the schematics gave 1.5 to
4.4 pA, and they do not move with temperature (69 pA at -40 C). Nearly all of it is
ngspice's gmin: the extraction splits every multi-finger device into single fingers,
and ngspice puts 1 pS across each junction, about 0.7 pA out of SNS_IN per nfet finger
at 0.7 V. With gmin at 1e-15 S (a scratch copy of mux.sp, not a bench of the project),
the drawn felt_mux and its schematic agree within 0.1 pA: 0.43, 1.05 and 0.90 pA at tt,
ss_cold and ff_hot. The rows keep ngspice's default gmin, so their figures carry the
shunts and read high. The closed ON path reads 28 to 75 Ohm on the extraction against
122 to 168 Ohm on the schematic: the schematic's nrd and nrs (0.0527 squares) add about
47 Ohm a switch in ngspice, and the drawing carries none; the drift within a process is
the same on both (67.7 and 66.7 Ohm at ss_cold).

Across the crossings (`make crossings`, on the schematics of felt_mux and felt_park,
before they were drawn) the ON path was at most 183.5 Ohm (ss, 105 C, 1.62 V) and the
mux's leakage at most 2.9 pA; the buffer keeps 90.5 deg or more and 47.6 mV of
saturation margin. felt_park's block bench, run at the crossings on its final
schematic, gave 58.6 deg (48.5 deg with 60 pF of cables) and 17.7 to 37.5 uA; the
drawn cell loses about 1 to 4 deg of margin against its schematic at the three corners
(its G node's 24 fF of wiring), and the crossings were not rerun on it. An earlier cut
with the same kind of limiter spread its limit by about 1.8 uA (sigma) over mismatch,
mostly felt_bias's own current spread, enough for a sample at ss_cold to fall under
16 uA; the limit's mismatch was not rerun on the final cell.

The sequencer first repeated a scan 5 us after the shorted path opened. The repeated
reading of channel 0 then came out 0.057% (tt) and 0.26% (ff_hot) off the clean one
(schematics). With 20 us it is 0.0044%, 0.013% and 0.0031% at tt, ss_cold and ff_hot
on the extraction. With every path open and the integrator in reset the OTA's reset
loop oscillated at about 50 MHz until felt_mux was given CH (`doc/failures.md`); idle4
now guards it, and the planted fault mux_hold_open, CH left floating, makes CMP toggle.

The logic bench grows by felt_scan's own bench (`benches/logic/felt_scan_tb.sv`,
every mask, single reads, shorted and open channels, break-before-make and settle
order, start while busy, rst_n during a scan) and its reset test. The flow bench takes
felt_scan with felt_ctrl through the stock flow: 0 violations, 2.46 ns setup and
0.16 ns hold slack.

## Tools

The project needs, as installed on the chip machine: ngspice 45 (with d_cosim and
Icarus's libvvp), xschem, Magic, netgen, KLayout (with its Python module in
`PYTHON_EXE` for the layout pictures), Icarus Verilog, Verilator, Yosys with
read_slang, OpenROAD (the LEF test, and the stock flow under `FLOW_HOME`), Tcl 8.6
(tcltest), the sky130A kit under `PDK_ROOT`, and `signoff`, the
project's sign-off command. signoff judges every row at every corner; its last line is
the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that
failed is on the pending list, `signoff/pending`.

## Layout of the project

| folder | contents |
|---|---|
| `xschem/` | leaf cells, one xschem schematic each |
| `spice/` | the levels above: `felt_core`, `felt`, `felt4` |
| `layout/` | Magic scripts: one a block, `felt_core.tcl` for the core, `felt.tcl` and `felt4.tcl` for the macros with `macro.tcl` shared between them, `cell.tcl` for a block alone, `extract.tcl` for a block's extraction (`make halfswitch`), `lib.tcl` shared by all |
| `rtl/` | the controller and felt4's channel sequencer |
| `benches/` | plain ngspice decks named as the limits name them, block benches in `benches/blocks/`, the controller's d_cosim wrapper |
| `scripts/` | the benches' measurements, the model, the demo, the MIM check, the model-bin check and the LEF check (Tcl; `lefpins.tcl` runs in OpenROAD), the layout pictures (Python) |
| `signoff/` | the locked limits, the configurations and the pending list |
| `corners/` | the crossings' configuration, outside CI |
| `tests/` | tests of the measurements, the LEF check and the controller, their cases, and the planted faults |
| `doc/` | the datasheet, the design review, design failures, plots |
