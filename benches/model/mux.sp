felt model: sensor multiplexer, each channel's closed ON path resistance and the leakage into the summing node with that channel selected
.include header.spice
.include cells.spice

* CONDITIONS
* The deck sets its own temperature and supply after the header: 27 C and 1.8 V here,
* then each extreme of -40 and 105 C with 1.62 and 1.98 V in the loop below.
.temp 27
.param vdd=1.8

Vdd vdda 0 {vdd}
Vhi hi 0 {vdd}
Vdrv drv 0 0.2
Vpk pk 0 0.7

* LEAKAGE
* Channel k closed in XLk, SNSk joined only through its path, so that its junctions' current
* reaches SNS_IN; the other three parked with 100 kOhm sensors to the drive line. Current
* from the mux into SNS_IN flows on into VINLk and reads positive.
VINL0 inl0 0 0.7
XL0 vdda 0 hi 0 0 0 0 hi hi hi inl0 pk l0s0 l0s1 l0s2 l0s3 felt_mux
RL0S1 l0s1 drv 100k
RL0S2 l0s2 drv 100k
RL0S3 l0s3 drv 100k

VINL1 inl1 0 0.7
XL1 vdda 0 0 hi 0 0 hi 0 hi hi inl1 pk l1s0 l1s1 l1s2 l1s3 felt_mux
RL1S0 l1s0 drv 100k
RL1S2 l1s2 drv 100k
RL1S3 l1s3 drv 100k

VINL2 inl2 0 0.7
XL2 vdda 0 0 0 hi 0 hi hi 0 hi inl2 pk l2s0 l2s1 l2s2 l2s3 felt_mux
RL2S0 l2s0 drv 100k
RL2S1 l2s1 drv 100k
RL2S3 l2s3 drv 100k

VINL3 inl3 0 0.7
XL3 vdda 0 0 0 0 hi hi hi hi 0 inl3 pk l3s0 l3s1 l3s2 l3s3 felt_mux
RL3S0 l3s0 drv 100k
RL3S1 l3s1 drv 100k
RL3S2 l3s2 drv 100k

* ON RESISTANCE
* Channel k closed in XRk with a 100 kOhm sensor, 5 uA at VG; the other three parked on
* 100 kOhm. The path's current is the sensor's.
VINR0 inr0 0 0.7
XR0 vdda 0 hi 0 0 0 0 hi hi hi inr0 pk r0s0 r0s1 r0s2 r0s3 felt_mux
RR0S0 r0s0 drv 100k
RR0S1 r0s1 drv 100k
RR0S2 r0s2 drv 100k
RR0S3 r0s3 drv 100k

VINR1 inr1 0 0.7
XR1 vdda 0 0 hi 0 0 hi 0 hi hi inr1 pk r1s0 r1s1 r1s2 r1s3 felt_mux
RR1S0 r1s0 drv 100k
RR1S1 r1s1 drv 100k
RR1S2 r1s2 drv 100k
RR1S3 r1s3 drv 100k

VINR2 inr2 0 0.7
XR2 vdda 0 0 0 hi 0 hi hi 0 hi inr2 pk r2s0 r2s1 r2s2 r2s3 felt_mux
RR2S0 r2s0 drv 100k
RR2S1 r2s1 drv 100k
RR2S2 r2s2 drv 100k
RR2S3 r2s3 drv 100k

VINR3 inr3 0 0.7
XR3 vdda 0 0 0 0 hi hi hi hi 0 inr3 pk r3s0 r3s1 r3s2 r3s3 felt_mux
RR3S0 r3s0 drv 100k
RR3S1 r3s1 drv 100k
RR3S2 r3s2 drv 100k
RR3S3 r3s3 drv 100k

.control
foreach tc 27 -40 105
  foreach vc 1.8 1.62 1.98
    let nominal = ($tc eq 27) and ($vc eq 1.8)
    let extreme = ($tc ne 27) and ($vc ne 1.8)
    if nominal or extreme
      alterparam vdd = $vc
      reset
      option temp = $tc
      op
      foreach k 0 1 2 3
        let sns = v(r{$k}s{$k})
        let ron = (0.7 - sns) / ((sns - 0.2) / 100e3)
        let leak = i(vinl{$k}) * 1e12
        echo "at $tc $vc mux_ron{$k}_ohm = $&ron"
        echo "at $tc $vc mux_leak{$k}_pa = $&leak"
      end
    end
  end
end
.endc
.end
