* ref_step: the loop that sets the trim unit's reference in bias_tree (MNa
* holds v(vr) at its Vgs, the follower MNf drives Rdac), kicked by a current
* step. bias_tree with its pins held as in bias_op, vbn_dac loaded by trim_dac
* (its load nodes held at 1.2 V, code 0). 1 uA, about a tenth of Rdac's
* current, is stepped into vr at 1 us with a 1 ns edge; the loop takes it from
* the follower, so vbn_dac falls to a new level.
*   ref_peak     the largest excursion of v(vbn_dac) after the step over its
*                settled change, (v - v0) / (v1 - v0), with v0 the level before
*                the step and v1 the level from 2.5 to 3 us: 1 for a monotonic
*                response, 1 + overshoot for a ringing one
*   ref_step_mv  the settled change v1 - v0, mV
* A settled change under 0.5 mV means the step did not reach the loop: no
* figure is printed and the run fails.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
Vdd vdd 0 {vdd}
Iref vdd iref 20u
Xbias iref ib1 ib2 irb1 irb2 vcas vbn_buf vbn_dac 0 hold hold_b vdd 0 bias_tree
Vib1 ib1 0 1.1
Vib2 ib2 0 0.74
Virb1 irb1 0 0.4
Virb2 irb2 0 1.3
Xdac dp dn m0 m1 m2 m3 m4 s vbn_dac vdd 0 trim_dac
Vdp dp 0 1.2
Vdn dn 0 1.2
Vm0 m0 0 0
Vm1 m1 0 0
Vm2 m2 0 0
Vm3 m3 0 0
Vm4 m4 0 0
Vs s 0 0
Istep 0 xbias.vr pulse(0 1u 1u 1n 1n 10u 20u)
.control
set num_threads=1
save vbn_dac
tran 0.5n 3u
meas tran v0 avg v(vbn_dac) from=0.8u to=1u
meas tran v1 avg v(vbn_dac) from=2.5u to=3u
let d = v1 - v0
if abs(d) < 0.5e-3
  echo "ref_step: the step did not move vbn_dac; no figure is printed"
  quit 1
end
let r = (v(vbn_dac) - v0) / d
meas tran pk max r from=1u to=3u
let step_mv = d * 1e3
echo "ref_peak = $&pk"
echo "ref_step_mv = $&step_mv"
.endc
.end
