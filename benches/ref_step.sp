* ref_step: step response of the loop that sets the trim unit's reference
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
Vdd vdd 0 {vdd}
Iref vdd iref 20u
Xbias iref ib1 ib2 irb1 irb2 vcas vcas1 vbn_buf vbn_dac 0 hold hold_b vdd 0 bias_tree
* the pins held as in bias_op
Vib1 ib1 0 1.1
Vib2 ib2 0 0.74
Virb1 irb1 0 0.4
Virb2 irb2 0 1.3
* vbn_dac loaded by trim_dac, its load nodes held at 1.2 V, code 0
Xdac dp dn m0 m1 m2 m3 m4 s vbn_dac vdd 0 trim_dac
Vdp dp 0 1.2
Vdn dn 0 1.2
Vm0 m0 0 0
Vm1 m1 0 0
Vm2 m2 0 0
Vm3 m3 0 0
Vm4 m4 0 0
Vs s 0 0
* 1 uA, about a tenth of Rdac's current, stepped into vr at 1 us: MNa holds
* v(vr) at its Vgs, so the loop takes the step from the follower MNf and
* vbn_dac falls to a new level
Istep 0 xbias.vr pulse(0 1u 1u 1n 1n 10u 20u)
.control
set num_threads=1
save vbn_dac
tran 0.5n 3u
meas tran v0 avg v(vbn_dac) from=0.8u to=1u
meas tran v1 avg v(vbn_dac) from=2.5u to=3u
let d = v1 - v0
* a settled change under 0.5 mV: the step did not reach the loop
if abs(d) < 0.5e-3
  echo "ref_step: the step did not move vbn_dac; no figure is printed"
  quit 1
end
* the excursion over the settled change: 1 for a monotonic response, 1 +
* overshoot for a ringing one
let r = (v(vbn_dac) - v0) / d
meas tran pk max r from=1u to=3u
let step_mv = d * 1e3
echo "ref_peak = $&pk"
echo "ref_step_mv = $&step_mv"
.endc
.end
