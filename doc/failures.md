# Design failures

Each failure met while building felt, its cause and its fix. Every figure here is a
schematic simulation (no block is drawn yet): a block bench in `benches/blocks/` run
with `signoff sim signoff/felt.toml BENCH --corner C` at tt, ss_cold and ff_hot with the
bench's own 1 uA bias, or a whole-circuit bench where one is named. Figures of earlier
versions were read from the same benches before the fix.

## Vector ports through d_cosim gave no events
The controller first reached ngspice as one input vector and one output vector. Its
outputs never changed in ngspice, and a two-bit test module showed the same. Icarus's
d_cosim shim here passes no events on vector ports. Every port of the wrapper
`benches/cosim/felt_ctrl_cosim.sv` is now a single bit, in the order that the
decks list them.

## Bias off its contract
The first `felt_bias` gave 0.74 uA and 0.95 uA on its NB and PB unit devices against
1 uA. The kit's size bins make a W=4 nfet_01v8 carry 2.13 times a W=2 one and a W=8
pfet_01v8_lvt only 1.55 times a W=4 one, so widening a device does not scale its
current. The diodes are now built from the contract's own W=2/L=2 and W=4/L=2 units,
and every block repeats unit devices instead of widening them.

## Start-up current once started
A start-up sense pull-up that was always on drew 58 nA after start. The sense stack
is now fed from PB and gated by NB, so it is sub-threshold once the bias runs
(3.2 nA at ff_hot, `bias_start`).

## Bias start-up at ss_cold on a slow ramp
On the 1 ms ramp at ss_cold the bias did not start: pA currents were charging the
1 pF decoupling, and the start device from PB to NB ran as a source follower. An lvt
kick device from PB to VSS and a weaker sense pull-down fixed it. The 1 us ramp at tt
then settled late (start ratio 0.946) through the long sense stack, which a 70 fF
capacitor from VDDA to the sense node cured (`bias_start`).

## Sensor buffer latched
The first `felt_buf` latched at a rail: the input polarity was wrong for a PMOS pair
with an NMOS mirror and an inverting second stage. INN now drives the diode side and
INP the mirror's output side.

## Buffer load regulation
With an L=2 input pair the buffer's output moved 0.2 mV between 25 nA and 5 uA of
sensor current, from too little first-stage gain. An L=4 pair (W=20), W=6/L=6 mirror
and output units and 12 uA of standing current bring it to 0.067 to 0.101 mV
(`buf_loop`).

## Reset switch closed while RST was low
The first `felt_rst` drove its NMOS gate with the inverse of the release signal, so the
switch was closed while RST was low. The `rst_leak` bench read 255 uA and the Ron bench
2.5 GOhm. The driver chain is now ordered so that the NMOS gate follows RST.

## OTA gain
The first `felt_ota` reached 71 dB, limited by the output conductance of an L=1 pair and
of the second stage. A 3 x 20/2.5 pair, an L=3 mirror and an lvt cascode on NB above
the second-stage NMOS give at least 82 dB at every corner (`ota_ol`). The cascode first had 5 mV
of saturation margin at ff_hot; four cascode devices in parallel give 39 mV.

## Reset switch resistance spread
An lvt NMOS alone gave Ron from 1.0 kOhm (ff_hot) to 2.45 kOhm (ss_cold), outside
1 to 2 kOhm. A wider NMOS with about 0.7 kOhm of res_high_po in series gives 1.08 to
1.71 kOhm (`rst_leak`).

## Comparator hysteresis from a latch
Cross-coupled lvt loads at L=0.5 gave 0.025 mV of hysteresis, because the loads' output
conductance cancels the latch's extra gain. At L=1 or 2 it worked but moved from 1 to
9 mV over corners for a 5% width step, and the long loads put about 1 pF on the first
stage (84 ns delay, 3.5 ns between the two thresholds). The hysteresis now comes from
a small NB current steered to one side of the first stage by the output state, with a
half-strength cross pair for gain only: 2.2 to 5.0 mV, 15 to 22 ns delay, and 0.6 to
0.8 ns between the thresholds (`cmp_dc`, `cmp_delay`). A hysteresis current from PB through standard-Vt
switches had moved 3.3 to 8 mV over corners before the NB sink replaced it.

## Comparator offset and tail headroom
A 3 to 5 mV systematic offset came from a drain-voltage mismatch in the second stage;
an L=2 NMOS mirror and a first inverter skewed low bring it to 0.4 to 1.6 mV. The tail
had 0.164 V at ss_cold with INN at 0.75 V; a wider pair (2 x 20/1 a side) at 6 uA gives
it 0.213 V (`cmp_dc`).

## Time reversal in the co-simulation
The 20 MOhm reading of the span bench and the shorted sensor at ss_cold ended with
"time reversal in Icarus Shim VPI": ngspice rejected an analog step after Icarus had
already run to its end, at a reset that follows a stop crossing. The controller's time
unit and precision are now 1 ns, and the co-simulated benches hold the step to 1 ns,
so that a rejected step never goes back more than one Icarus tick.

## Integrator lag reaches the sensor
The whole-circuit span bench read 100 kOhm 4% long at tt. During a ramp the OTA's input must carry
the ramp's slope over its unity-gain angular frequency, about 16 mV at 100 kOhm with
the first OTA (about 5 MHz), so the summing node sat that far below VG and the sensor
saw less than 0.5 V. The ramp time is then R C plus one over that angular frequency,
a fixed 45 ns that the two-point trim removes but whose drift with the OTA's bandwidth
over temperature and supply stays in the trimmed error. The plan had taken the lag to
cancel between the two crossings, which holds for the timing but not for the sensor's
voltage. The OTA now reaches about 20 MHz: more tail current and input pair, a second
stage of four 10/0.5 devices with less gate capacitance, a 1.0 pF Miller capacitor with
an 18 kOhm nulling resistor, and a doubled mirror that also takes its systematic offset
from about 1 mV to under 0.4 mV. The summing node now sits 3.5 to 4.2 mV low at
100 kOhm (`ota_ramp` block bench) and the OTA draws 62 uA at tt. The integrator's phase
margin fell from 92 to 72 degrees at worst, and in reset from 61 to 59, both still above
their rows.

The span bench's reading of exactly 200 counts at 100 kOhm was no proof of the fix. It
read four ramps, which use only the four rising-edge release phases; every start
crossing fell on the same side of the sampling edge, every ramp counted 50, and the
analog window was still 1.0% long. The span bench now reads 100 kOhm over eight ramps
(every release phase) and prints the analog window from the comparator's edges beside
the count: at tt the window is 0.84% long (the lag's 7.6 ns time offset and Cint's
10.003 pF) and the count 1.0% long, with 0.16% of quantisation. The trim's offset term
takes the lag out; what stays is its drift, under 2 ns within each process
(`ota_ramp.lag_100k_ns`, see the README).

## Phase margin read past a full turn
With the faster OTA the stability bench printed 440 degrees for the integrator at
OUT = 0.75 V. That loop gain turned from +30 degrees through +180 at a gain of about
400 near 40 kHz and crossed 1 at -100 degrees, and the measurement had followed the
phase continuously from 10 Hz. The margin is now 180 less the crossover phase taken
within one turn, after a check that the loop feeds back negatively at the lowest
frequency.

## Comparator kickback through the ladder
The turn past 180 degrees above was real. With OUT a few tens of mV above VSTART the
comparator's input pair is active, and its input capacitance couples OUT into REF,
through `felt_refsel` into the VSTART tap, and along the ladder into VG, the OTA's
non-inverting input. That second loop never passes the INN joint. Its gain is about
the OTA's unity-gain angular frequency times the coupling's time constant (8.2 ns at
tt with 10 kOhm units): 1.1 at tt with the faster OTA, enough to give the OTA's
in-circuit gain a right-half-plane pole near 4 kHz, so the integrator was only
conditionally stable between about 0.72 V and 0.82 V. Cutting each path in turn
(a quiet copy of VG at INP, of REF, of OUT at the comparator) removed it, and the OTA
alone was normal at every output level. The ladder's units are now 2.5 kOhm instead of
10 kOhm, which takes the coupling down fourfold; the in-circuit gain at OUT = 0.75 V is
again a plain left-half-plane pole at every corner (`stability` bench). The reference
now carries 20 uA instead of 5 uA.

## Shorted sensor read as open at ff_hot
With SNS_IN shorted to SNS_DRV, the whole circuit at ff_hot (`sensorfault` bench)
ended its reading with err_open after 2^16 clocks instead of err_short. The OTA drove
OUT from VG to the rail within about 0.3 us of the release, so OUT was already above
VSTOP when sel switched the comparator's reference; the comparator never fell, and the
controller waited for that fall with only the open-sensor time-out. At ss_cold, with less
output current, OUT was slow enough for the comparator to fall and rise again, and the
window under 32 clocks gave err_short. The controller now ends the reading with
err_short when the comparator is still high a full shortest window (32 clocks) after the
start crossing (`tests/ctrl` has that case).

## Start-up chain in a bin with a negative Pclm
The start-up sense chain of `felt_bias` was three pfet_01v8 of W = 0.42, L = 20 in
series. At ss and -40 C that geometry's model bin has Pclm = -0.00102, which ngspice's
own parameter check stops on; signoff runs with the check off, so the simulation went
on with a non-physical output conductance. The chain is now six devices of L = 10
(the same 60 um of gate), whose bin passes the check at all nine corners of
`make opcheck`, which reruns the whole netlist with the check on.

## Reset switch pfet leaking at ff, 105 C, 1.62 V
At the crossing of the fast process, 105 C and the low supply, `rst_leak` read 151 pA
into the summing node against the switch's 50 pA budget (9.6 pA at ff_hot, 1.98 V). The
switch's pfet was an lvt device whose gate sits at VDDA when off; at 1.62 V its
gate is only 0.37 V above OUT = 1.25 V, so it conducted in weak inversion. It is now a
standard-Vt pfet_01v8 (7.9 pA at that crossing), and the switch's nfet is 5 um wide
instead of 4.5 um, so that Ron stays between 1.05 and 1.94 kOhm at every crossing.

## Reference leading the supply
`felt_refsel`'s pfets had their well on VDDA and their p+ on the ladder's taps. With
VREF up while VDDA was still held at 0 V, those junctions carried the ladder's current
into VDDA and lifted it to 0.47 V (startup bench, with a VDDA source that cannot sink
current). The startup bench's ideal VDDA source had absorbed that current. The wells
are now on VSTOP, the highest tap, and VDDA stays at 0 V until its source rises
(`reference_first` row).

## False operating point in the OTA's loop bench
At ss with low passives and -40 C, `ota_loop` found its operating point at
R = 100 kOhm, OUT = 0.75 V with OUT at the rail, where the bench's bounded DC servo
cannot pull it back, and its ac measure found no crossover. The same netlist at
ss_cold converged normally. The bench now sets OUT's node to its target before the
operating point.

## Resistors lost their implant in the written GDS
Writing the GDS after Magic's full DRC style had been loaded dropped the high-po
resistor marker layer, so every res_high_po extracted as a generic poly resistor and
LVS failed. The layout scripts write the GDS before any DRC style is loaded.

## Extraction cost the integrator 8 degrees
On the extracted core the integrator's worst phase margin at ff_hot is 61.4 degrees
against 69.7 on the schematic, and in reset 54.6 against 57.8. Both rows still hold.
The wiring adds about 0.5 pF of OTA-internal capacitance (the Miller node's and the
pair's tail well). No change was made.

## Span bench too short for the extracted core
The first CI run on the extracted core failed the span bench at every corner: the
20 MOhm reading had not ended when the 255 us transient did. Cint is about 5.5% larger
on the extracted core, and 12% more at ss_cold's high capacitor corner, so the 20 MOhm
window and its approach from VG to VSTART take up to 260 us after the second start at
22 us. The transient now runs 300 us. Because that took 22 to 28 minutes a corner, the
eight-ramp 100 kOhm reading that the release rows need at every corner now has its own
short bench, `release`, and the span bench runs only at tt, where its rows are judged.

## Stability bench: a false operating point in one mismatch sample
Of thirty mismatch samples at tt, sample 2 ended the stability bench's operating point
with the four servo rigs' outputs at 1.78 V and -0.47 V, and its loop gain never fell
through 1. The same deck converged when run without signoff's init file, and failed
again with `ngbehavior=hsa` alone, under which gmin and source stepping both failed and
the transient operating point settled on a false state. The servo's 10 mS
transconductance had no limit, so during the search it could drag the summing node far
outside the OTA's input range. The servo's current is now limited to 20 uA (four times
the 100 kOhm sensor's 5 uA) by a tanh, and all thirty samples converge. The nominal
margins did not move.

## Stability and leakage rigs off their operating point
The stability bench's seven rigs each held a 62.5 kOhm ladder on one VREF behind the
bench's 1 kOhm, so VREF fell to 1.124 V and VG to 0.63 V at ff_hot, and every loop was
measured about 60 mV off its point (integrator_pm 61.4 degrees where one reference a
rig gives 60.5). The leakage bench's two rigs shared VREF the same way. Each rig now
has its own source, and a lone ladder gives the taps that the measurement checks
every rig against (5 mV).

## Release taps sized on the schematic, a quarter short on the layout
The first repair of the release-phase gap lengthened the three delay resistors from
24 to 28.8 um, sized on the schematic (widest gap 3.75 ns at ff with low passives,
cold). On that try the third resistor's metal1 head also landed on the DLY0 select
inverter's source strap, and LVS found B3 merged with VSS; the resistors' staggered
starts went from 0.7 to 0.45 um apart. Once the model's block decks took the drawn
switch cell, its taps came out 23 to 28% longer than the schematic's (the m3 tap
tracks and the resistors' own wiring), and the widest gap at ss with high passives,
105 C, reached 4.61 ns. The resistors are now 20 um, sized on the extracted cell:
3.64 ns at ff, cold, and 3.58 ns at ss, hot.

## Bias current 9% low on the drawn bias
The drawn beta multiplier's resistor is a snake of eight segments, each with its two
contact heads, where the schematic had one 93.6 um body with two. The extracted
layout gave 0.912 uA a unit instead of 0.999 uA, and VDDA fell from 90.8 to 80.8 uA.
The schematic now holds the eight segments as drawn, each 10.68 um, which together
with their heads give the single body's 30.8 kOhm: 0.998 uA a unit on the extracted
layout at tt.

## Buffer's output resistance: a self-cascode did not lower it
felt4's buffer sinks the current of four sensors on one SNS_DRV, so its closed-loop
output resistance is crosstalk between channels. The first stage had 48 dB: the nfet
mirror's 51 nS of output conductance against the pair's 11 nS at 1 uA. The closed
loop gave 14 Ohm. A self-cascode, the mirror's gate also driving a wide 0.5 or 1 um
device in series, gave 11 to 16 Ohm over the corners. A low-voltage cascode biased
from one PB unit into a long diode (W 0.6, L 8) gives 2.0 to 3.8 Ohm; its drains sit
135 to 390 mV clear of saturation over the corners (`buf_loop`, schematic).

## ON path at 236 Ohm with 55 um gates
felt_mux's two series gates were first 55 um of lvt nfet each, the size the plan's
review had estimated. With the body at VSS and the channel at 0.7 V, the overdrive at
ss, 105 C and 1.62 V left 236 Ohm and 107 Ohm of drift within the process. The gates
are now 88 um (16 fingers of 5.5 um): at most 183.5 Ohm and 66.7 Ohm of drift
(`mux` block bench and the `model4` bench's five conditions).

## Mux drivers leaking through their supply filter
The ON and PARK drivers first had L = 0.15. At ff and 105 C their off-state current,
1.2 uA in all, ran through the 49.6 kOhm filter resistor and held the drivers' supply
58 mV under VDDA, which lowers every closed gate's drive. The drivers are now L = 0.5,
and the drop is under 1 mV.

## Parked short: the repeated reading off by 0.1 to 0.26%
The first felt_park had a loop of 60 to 95 kHz. Held in its current limit by a sensor
shorted while parked, it wound up, and when the shorted channel's PARK gate opened VPK
overshot to 1.19 V at tt and took over 20 us to come back. Every open channel's middle
node follows VPK through its tie, and each open ON gate couples that node to SNS_IN, so
the repeated reading of channel 0 came out 0.096% off the clean one at tt
(`parked_short`, limit 0.05%). felt_park was resized to settle a 5 uA step within
0.8 us and to recover from a released short within 1.6 us, and the sequencer waited
5 us before the repeat: 0.057% at tt and 0.26% at ff_hot. With 20 us before the repeat
the reading is 0.0031% off at ff_hot.

## The reset loop oscillating with every path open
While no ON path is closed (between scans, and during the 20 us wait before a repeat)
the integrator sits in reset with SNS_IN carrying no sensor cable. The OTA is
compensated for the feedback factor Cint / (Cint + Cin) that a sensor's cable gives;
with Cin near zero the reset loop oscillated at about 50 MHz with 0.43 V peak to peak on
SNS_IN and OUT at ff_hot (felt4 schematic, every channel parked, in reset: a scratch
deck of one ON pulse). It stopped as soon as a path closed, so no reading moved, but it
doubled the simulator's steps in the parked_short bench at ff_hot, and it would put
50 MHz on the die between scans. An earlier note put it at about 500 kHz; that figure
came from the sparse points of the saved waveform. 2 pF from SNS_IN to VSS still
left 28 mV, 5 pF stopped it at ff_hot. felt_mux now holds SNS_IN on CH, 2 x 50 x 50 um
of MIM (about 10 pF) to VSS, drawn beside its SNS_IN trunk: the same idle deck reads
under 10 pV peak to peak at tt, ss_cold and ff_hot, on the schematic and with the drawn
felt_mux.

## felt4's first placement: pins 0.5 um off felt_mux's
The macro procs first put a part's pins at its corner plus their x in the part's own
coordinates. felt_mux's drawn shapes start at x 0.55, not 0, and the part is placed by
its bounding box, so in felt4 every felt_mux pin came out 0.5 um off, mirrored: the
ON and PARK lines missed their pins (LVS: ON0 to PARK3 without their gates) and sat
0.1 um from them (32 met2 spacing errors). The procs now read each part's bounding box
when they place it and take the pins from that. felt's buffer moved by 0.06 um with it
(its drawn width is 148.86 um, not 148.8); felt's DRC and LVS pass as before.
