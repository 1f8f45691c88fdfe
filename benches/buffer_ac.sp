* buffer_ac: one output follower into the LA's input
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include $ROOT/benchlib/la_input.spice
Vdd vdd 0 {vdd}
Vla vdd_la 0 {vdd}
Iref vdd iref 20u
Xbias iref ib1 ib2 irb1 irb2 vcas vcas1 vbn_buf vbn_dac 0 hold hold_b vdd 0 bias_tree
* the bias tree's pins that feed the core, held where the core holds them
Vib1 ib1 0 1.1
Vib2 ib2 0 0.74
Virb1 irb1 0 0.4
Virb2 irb2 0 1.3
* the follower's input: a load node like the core's, 780 ohm poly (RD) from
* vdd carrying the core's 0.6 mA, with the unit ac current into it
XRD vdd bin sky130_fd_pr__res_generic_po W=2 L=31.5
Icore bin 0 dc 0.6m ac 1
Xbuf bin out vbn_buf vdd 0 out_buffer
Xbuf2 bin2 out2 vbn_buf vdd 0 out_buffer
Vbin2 bin2 0 dc 1.3
Xla out out2 vdd_la 0 la_input
.control
set num_threads=1
save bin out
op
let vi = v(bin)
let vo = v(out)
set vin = "$&vi"
set vout = "$&vo"
ac dec 20 1meg 100g
let g = mag(v(out) / v(bin))
meas ac gain find g at=10meg
let gdb = db(g)
meas ac g10 find gdb at=10meg
let lvl = g10 - 3
meas ac fsf when gdb=$&lvl fall=last
let fsf_mhz = fsf / 1e6
echo "buf_gain = $&gain"
echo "f_sf_mhz = $&fsf_mhz"
echo "vin_v = $vin"
echo "vout_v = $vout"
.endc
.end
