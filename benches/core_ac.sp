* core_ac: the input core alone, behind the photodiode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 iavg=30u
.include $ROOT/benchlib/photodiode.spice
.include $ROOT/benchlib/la_input.spice
Vdd vdd 0 {vdd}
Vla vdd_la 0 {vdd}
Iref vdd iref 20u
Xpd pd in photodiode
Ipd 0 pd dc {iavg} ac 1
Xcore in dp dn ib1 ib2 irb1 irb2 vcas vcas1 hold hold_b vdd 0 tia_core
Xbias iref ib1 ib2 irb1 irb2 vcas vcas1 vbn_buf vbn_dac 0 hold hold_b vdd 0 bias_tree
Xbufp dp outp vbn_buf vdd 0 out_buffer
Xbufn dn outn vbn_buf vdd 0 out_buffer
Xla outp outn vdd_la 0 la_input
.control
set num_threads=1
save dp dn in xcore.g2
ac dec 20 100 10g
let zdb = db(v(dp) - v(dn))
meas ac zt find zdb at=10meg
let lvl = zt - 3
meas ac fhi when zdb=$&lvl fall=last
meas ac flo when zdb=$&lvl rise=1
let a_vec = mag(v(xcore.g2) / v(in))
meas ac a find a_vec at=10meg
let zin_vec = mag(v(in))
meas ac zin find zin_vec at=10meg
let fhi_mhz = fhi / 1e6
let flo_khz = flo / 1e3
echo "zt_core_db = $&zt"
echo "f_hi_core_mhz = $&fhi_mhz"
echo "f_lo_core_khz = $&flo_khz"
echo "coupling_a = $&a"
echo "zin_ohm = $&zin"
.endc
.end
