# Design failures

Each failure met while building felt, its cause and its fix.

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
(3.2 nA at ff_hot).

## Bias start-up at ss_cold on a slow ramp
On the 1 ms ramp at ss_cold the bias did not start: pA currents were charging the
1 pF decoupling, and the start device from PB to NB ran as a source follower. An lvt
kick device from PB to VSS and a weaker sense pull-down fixed it. The 1 us ramp at tt
then settled late (start ratio 0.946) through the long sense stack, which a 70 fF
capacitor from VDDA to the sense node cured.

## Sensor buffer latched
The first `felt_buf` latched at a rail: the input polarity was wrong for a PMOS pair
with an NMOS mirror and an inverting second stage. INN now drives the diode side and
INP the mirror's output side.

## Buffer load regulation
With an L=2 input pair the buffer's output moved 0.2 mV between 25 nA and 5 uA of
sensor current, from too little first-stage gain. An L=4 pair (W=20), W=6/L=6 mirror
and output units and 12 uA of standing current bring it to 0.067 to 0.101 mV.
