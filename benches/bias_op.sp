* bias_op: the bias tree's outputs, its pins held
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
Vdd vdd 0 {vdd}
Iref vdd iref 20u
* the followers' and the DAC's gate lines (vbn_buf, vbn_dac) are read open
Xbias iref ib1 ib2 irb1 irb2 vcas vcas1 vbn_buf vbn_dac 0 hold hold_b vdd 0 bias_tree
* the pins held at the levels that the input core holds them to, dark, typical
Vib1 ib1 0 1.1
Vib2 ib2 0 0.74
Virb1 irb1 0 0.4
Virb2 irb2 0 1.3
.control
set num_threads=1
save vcas vbn_buf vbn_dac i(Vdd) i(Vib1) i(Vib2) i(Virb1) i(Virb2)
tran 1n 1u
meas tran ib1 avg i(Vib1) from=0.5u to=1u
meas tran ib2 avg i(Vib2) from=0.5u to=1u
meas tran irb1 avg i(Virb1) from=0.5u to=1u
meas tran irb2 avg i(Virb2) from=0.5u to=1u
meas tran idd avg i(Vdd) from=0.5u to=1u
meas tran vc avg v(vcas) from=0.5u to=1u
meas tran vb avg v(vbn_buf) from=0.5u to=1u
meas tran vdac avg v(vbn_dac) from=0.5u to=1u
* currents flowing out of the tree into a pin's source read positive here
let ib1_ua = ib1 * 1e6
let ib2_ua = ib2 * 1e6
let ibd = (ib1 - ib2) / ib2 * 100
let irb1_na = -irb1 * 1e9
let irb2_na = irb2 * 1e9
let tree_ua = (-idd - ib1 - ib2 - irb2) * 1e6
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "ib_diff_pct = $&ibd"
echo "irb1_na = $&irb1_na"
echo "irb2_na = $&irb2_na"
echo "vcas_v = $&vc"
echo "vbn_buf_v = $&vb"
echo "vbn_dac_v = $&vdac"
echo "tree_ua = $&tree_ua"
.endc
.end
