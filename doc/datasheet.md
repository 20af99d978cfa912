# felt: resistance-to-time converter for metal-oxide gas sensors

felt holds 0.5 V across a resistive sensor, integrates the sensor's current on a
10 pF MIM capacitor, and times the integrator's output between two taps of one
resistor ladder, 0.5 V apart. The ramp time is ideally R times 10 pF, 10 us at
1 MOhm, and a synchronous controller counts it in 50 MHz clocks, summed over 1 to 64
ramps. The sensor's bias and both thresholds come from the same reference, so the
reading does not follow the analog supply. It reads 100 kOhm to 20 MOhm, and after a
two-point trim at 27 C and 1.8 V it stays within 0.5% of reading in readings of 32
ramps (0.42% at worst) from -40 to 105 C and 1.62 to 1.98 V at every process corner
(model, on the drawn blocks).

```
 VREF --[felt_ladder]--VSTOP, VSTART, VG, VSR
 VSR --[felt_buf]--SNS_DRV--(sensor)--SNS_IN--[felt_ota + felt_cint + felt_rst]--OUT
 OUT, REF = VSTART or VSTOP [felt_refsel] --[felt_cmp]--CMP--> felt_ctrl --> count
 felt_bias --> PB, NB
```

## Pins

Every signal pin of the drawn macro is on its bottom edge and each supply's pin is its
met4 ring; the README gives their places. Direction and use are as the LEF gives them.

| pin | direction | use | level | function |
|---|---|---|---|---|
| VDDA | inout | power | 1.62 to 1.98 V | analog supply |
| VSS | inout | ground | 0 V | ground |
| VREF | input | analog | 1.25 V | reference; loads it with 62.5 kOhm (19.6 uA at tt) |
| SNS_DRV | output | analog | 0.20 V | sensor drive, held at VSR by the buffer |
| SNS_IN | inout | analog | 0.70 V | summing node; the sensor's other pin |
| RST | input | signal | VDDA logic | integrator reset switch closed while high |
| DLY1, DLY0 | input | signal | VDDA logic | release delay, 0 to 3 taps of about 2.5 ns |
| SEL | input | signal | VDDA logic | comparator reference: VSTART while low, VSTOP while high |
| CMP | output | signal | VDDA logic | comparator output |

The controller `felt_ctrl` has `clk`, `rst_n`, `start`, `nramp[5:0]` (ramps less one)
and `cmp` as inputs and `rst`, `sel`, `dly[1:0]`, `count[23:0]`, `done`, `busy`,
`err_open` and `err_short` as outputs. `start` is ignored while busy. `err_open` ends a
reading with no crossing or a window over 2^16 clocks; `err_short` one whose window is
under 32 clocks, whose comparator stays high, or whose integrator cannot be reset.
A shorted and then an open sensor, read by the whole circuit on the extracted macro at
ss_cold and ff_hot (`make sensorfault`), set `err_short` and then `err_open`, and no
wrong flag.

## Operating conditions

| quantity | min | typ | max |
|---|---|---|---|
| VDDA | 1.62 V | 1.8 V | 1.98 V |
| temperature | -40 C | 27 C | 105 C |
| VREF | | 1.25 V | |
| clock | | 50 MHz | |
| sensor | 100 kOhm | | 20 MOhm |
| sensor pin capacitance, SNS_IN | 10 pF | 10 pF | |
| sensor pin capacitance, SNS_DRV | | 10 pF | |
| ramps a reading | 1 | | 64 |

The integrator is compensated for the capacitance of the sensor's pad and cable, so
SNS_IN needs at least 10 pF to VSS, with a capacitor beside the pin where the sensor
brings less. With less the integrator loses its phase margin, and with none it
oscillates.

## Performance

Worst over the corners tt, ss_cold (ss, 1.62 V, -40 C, passives high) and ff_hot
(ff, 1.98 V, 105 C, passives low), from `signoff run signoff/felt.toml` on this commit's circuits, after felt_buf was
cascoded for felt4 and redrawn; the rows whose figures did not move keep those of the
clean-clone run of commit 2ca384e.
"Macro" is the flat extraction of the drawn macro, "drawn parts" the drawn core,
bias, ladder and buffer each extracted alone; extraction is capacitance only.

| row | limit | worst | where | margin | source |
|---|---|---|---|---|---|
| untrimmed 1 MOhm ramp | 8 to 12 us | 11.83 us | ss_cold | 0.17 us | macro |
| ripple shift, 50 mV at 10 MHz | 0.5% | 0.041% | tt | 0.459% | macro |
| ripple shift, stretch | 0.1% | 0.041% | tt | 0.059% | macro |
| ripple shift, 6 mismatch samples | 0.5% | 0.045% | tt | 0.455% | macro |
| ripple shift, 9.95 and 10.05 MHz | 0.5% | 0.078% | ff_hot | 0.422% | macro |
| the same, stretch | 0.1% | 0.078% | ff_hot | 0.022% | macro |
| supply shift, 1.62 to 1.98 V | 0.5% | 0.0076% | tt | 0.49% | macro |
| supply shift, 6 mismatch samples | 0.5% | 0.0028% | tt | 0.497% | macro |
| integrator phase margin | 55 deg | 60.4 deg | ff_hot | 5.4 deg | drawn parts |
| integrator phase margin in reset | 45 deg | 54.6 deg | ff_hot | 9.6 deg | drawn parts |
| buffer phase margin | 55 deg | 91.6 deg | ff_hot | 36.6 deg | drawn parts |
| the buffer alone, 20 MOhm (`felt_buf.toml`) | 55 deg | 88.7 deg | ff_hot | 33.7 deg | extracted buffer |
| bias start-up, current ratio | 0.95 to 1.05 | 1.0003 | ss_cold | 0.05 | drawn parts |
| the bias alone (`felt_bias.toml`) | 0.95 to 1.05 | 0.99985 | tt | 0.05 | extracted bias |
| VDDA held at 0 V under a live reference | 0.1 V | 0.0 V | every corner | 0.1 V | drawn parts |
| summing-node leakage, 105 C | 200 pA | 2.6 pA | ss_cold | 197 pA | drawn parts |
| the same, the core alone (`felt_core.toml`) | 50 pA | 2.6 pA | ss_cold | 47 pA | extracted core |
| sensor bias in reset against 10/25 of VREF (`felt_macro.toml`) | 5 mV | 1.74 mV | ff_hot | 3.26 mV | macro |
| ladder segments' ratio error (`felt_ladder.toml`) | 100 ppm | under 0.001 ppm | | | extracted ladder, no resistance |
| trimmed error, 32 ramps | 1.5% | 0.42% | ff_hot | 1.08% | model |
| model against transistors, 1 MOhm | 1% | 0.021% | ff_hot | 0.98% | model, macro |
| widest release-phase gap | 4 ns | 3.64 ns | ff_hot | 0.36 ns | model's block decks, drawn switch |
| supply current, 100 kOhm sensor | 150 uA | 90.8 uA | tt | 59 uA | macro |
| untrimmed count error, 100 kOhm and 20 MOhm | 10% | 6.25% | tt | 3.75% | macro |
| count against analog windows | 0.4% | 0.16% | ff_hot | 0.24% | macro |
| releases while the comparator is still high | 0 | 0 | every corner | | macro |
| controller bench, failed checks | 0 | 0 of 1276 | | | RTL and model |
| controller outputs unknown after reset | 0 | 0 | | | RTL |
| controller and channel sequencer, routed: violations, setup, hold | 0, 0 ns, 0 ns | 0, 2.46 ns, 0.16 ns | slow and fast | 2.46 ns, 0.16 ns | routed felt_scan with felt_ctrl |

The extracted Cint is 10.55 pF at tt (11.82 pF at ss_cold, 9.35 pF at ff_hot). Magic's
sky130A rules count 27.8 fF between each MIM unit's plates that the top plate shields
in silicon (`make mimcheck`), 0.444 pF over Cint, so the physical estimate is 10.10 pF
and a 1 MOhm ramp of 10.11 us at tt (11.37 pF and 11.38 us at ss_cold, 8.91 pF and
8.92 us at ff_hot). The untrimmed count errors above carry that 4.4%; the trim takes it.

## Curves

All curves are from the CI run above (`make plots` in that clone, `scripts/plots.tcl`, gnuplot).

![trimmed error](plots/trimmed_error.png)

Trimmed error of reading against R at each corner's four temperature and supply
extremes (model). Below 300 kOhm the reading moves in steps of 1/8 clock a ramp.

![count](plots/count.png)

Count of 32 ramps against R at tt (model).

![ripple](plots/ripple_phase.png)

1 MOhm ramp shift against the phase of a 50 mV, 10 MHz square ripple on VDDA
(macro).

![loop gain](plots/loop_gain.png)

Loop gains at tt by Tian's probe at the INN joints: the integrator at 100 kOhm with
OUT at 0.75 V, and the buffer at 100 kOhm (drawn parts).

![start-up](plots/startup.png)

Bias unit current while VDDA rises from 0 V in 1 us (drawn parts).

![leakage](plots/leakage.png)

Summing-node leakage with the switch open against temperature at tt (drawn parts,
`make plots` sweep).

![layout](plots/felt_layout.png)

The macro, 575.46 x 160.48 um, 92,350 um2, origin at (0, 0), every signal pin on the
bottom edge and each supply's pin its met4 ring; its LEF gives every pin its direction
and use (`make layout-png`, from the layout of this commit).

## Noise

This is an estimate from `.noise` at tt (`make noise`, `benches/noise.sp`, run on this
commit on the extracted `felt_bias`, `felt_ota`, `felt_rst` and `felt_cmp` and the
schematic of `felt_cint`; poly resistors and devices make noise there, the extracted
wiring capacitors do not).
ngspice has no periodic noise analysis, so each block is taken at one operating point:
the integrator with OUT held at 1.0 V between the thresholds and the switch open, and
the comparator just below its trip at VSTART. OUT's noise is integrated from half a
window's inverse (slower noise moves a whole reading, as a drift) to 20 MHz, and each
figure is referred to a crossing by the ramp's slope.

| sensor | OUT noise, rms | jitter of one crossing | of the window |
|---|---|---|---|
| 100 kOhm | 231 uV | 0.46 ns | 0.046% |
| 1 MOhm | 237 uV | 4.7 ns | 0.047% |
| 20 MOhm | 239 uV | 96 ns | 0.048% |

OUT's noise hardly changes with the sensor (231 to 239 uV), so the sensor's own noise
adds little above half a window's inverse and the rest comes from the integrator's
devices; no breakdown by device was run. The comparator's input noise is 123 uV rms from 50 kHz to 20 MHz, 2.5 ns a
crossing at 1 MOhm. With the two crossings of a window uncorrelated, one 1 MOhm ramp
carries about 7.5 ns (0.075%) rms, and a 32-ramp reading about 0.013%.

## felt4

felt4 reads up to four sensors through felt_mux with felt's one integrator; the
README's felt4 section gives its scan, every row and the place of every pin. It is a
macro of its own, 680.34 x 293.76 um (199,860 um2), every signal pin on its bottom edge
and each supply's pin its met4 ring, with a LEF that gives every pin its direction and
use.

![felt4 layout](plots/felt4_layout.png)

*felt4's layout, by `make layout-png` from the drawn macro of this commit.*

| pin | direction | use | level | function |
|---|---|---|---|---|
| VDDA | inout | power | 1.62 to 1.98 V | analog supply |
| VSS | inout | ground | 0 V | ground |
| VREF | input | analog | 1.25 V | reference |
| SNS_DRV | output | analog | 0.20 V | drive end of every sensor |
| SNS_SENSE | input | analog | 0.20 V | the buffer's sense input, joined to the sensors' common drive node |
| SNS0 .. SNS3 | inout | analog | 0.70 V | the sensors' other pins |
| ON0 .. ON3 | input | signal | VDDA logic | channel's path to the summing node closed while high |
| PARK0 .. PARK3 | input | signal | VDDA logic | channel's PARK gate to VPK closed while high |
| RST, DLY1, DLY0, SEL | input | signal | VDDA logic | as felt's |
| CMP | output | signal | VDDA logic | comparator |

Worst over tt, ss_cold and ff_hot, from `signoff run signoff/felt.toml` in `.ci/run`
on a clean clone of commit 3284c9e (whose circuits are this commit's), every part drawn and extracted:
the whole-circuit rows on felt4's flat extraction, the others on the extracted cells.

| row | limit | worst | where |
|---|---|---|---|
| channel crosstalk, 100 Ohm drive line | 0.05% | 0.016% | ff_hot |
| masked shorted neighbour | 0.05% | 0.0056% | ss_cold |
| repeated reading after a parked short | 0.05% | 0.013% | ss_cold |
| summing-node leakage, 105 C (with ngspice's gmin shunts, see the README) | 200 pA | 73.1 pA | ss_cold |
| felt_mux leakage, 105 C (the same) | 80 pA | 70.4 pA | ss_cold |
| closed ON path | 200 Ohm | 75.2 Ohm | ss_cold |
| ON path drift within a process | 80 Ohm | 67.7 Ohm | ss_cold |
| felt_park limit into a short | 16 to 40 uA | 17.7 and 37.5 uA | ss_cold, ff_hot |
| integrator, buffer and felt_park phase margins | 55 deg | 82.3, 74.0, 61.5 deg | ff_hot |
| ripple, 10 MHz and detuned | 0.5% (stretch 0.1%) | 0.053%, 0.063% | tt, ss_cold |
| reset loop idle, CMP peak to peak | 1 mV | 8.2e-8 mV | ss_cold |
| trimmed error, worst channel (model on the extracted blocks) | 1.5% | 0.44% | ss_cold |
| supply current, four 100 kOhm sensors | 150 uA | 116.1 uA | tt |
| bias across channel 0's sensor in reset, the macro alone (`felt4_macro.toml`) | 5 mV | 1.81 mV | ff_hot |
