* lane_zt: the front end's transimpedance at 10 MHz with the limiting amplifier as its load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* The front end with the LA as its load (the lane, benchlib/lane.spice) against the same front end loaded
* by la_input, the load that its rows were signed off into (a second copy in
* this deck, as in benchlib/frontend.spice), at 30 uA average and trim code 0
.param vdd=1.8 iavg=30u
.param tm0=0 tm1=0 tm2=0 tm3=0 tm4=0 ts=0
.param tpd=0 tpdt=1 tcal=0
.include $ROOT/benchlib/lane.spice
* operating points by Newton and then source stepping: the lane's took a
* gmin-stepping homotopy every time (about 3 s), source stepping about 1 s,
* to the same solution (design notes, item 109)
.option gminsteps=0
.include $ROOT/benchlib/la_input.spice
Ipd 0 pd dc {iavg} ac 1
* the second copy: photodiode, front end, la_input on a supply of its own,
* the reference on a supply of its own; trim and pd pins shared with the lane
Xpd2 pd2 in2 photodiode
Xfe2 in2 o2p o2n iref2 m0 m1 m2 m3 m4 s pwd vdd 0 rx_frontend
Vla2 vdd_la2 0 {vdd}
Xla2 o2p o2n vdd_la2 0 la_input
Vref2 vdd_ref2 0 {vdd}
Iref2 vdd_ref2 iref2 20u
Ipd2 0 pd2 dc {iavg} ac 1
.control
set num_threads=1
save xdut.fe_outp xdut.fe_outn o2p o2n
op
ac lin 1 10meg 10meg
let zl = db(v(xdut.fe_outp) - v(xdut.fe_outn))
let zi = db(v(o2p) - v(o2n))
let zd = zl - zi
let zt_lane_db = zl
let zt_la_input_db = zi
let zt_diff_db = zd
echo "zt_lane_db = $&zt_lane_db"
echo "zt_la_input_db = $&zt_la_input_db"
echo "zt_diff_db = $&zt_diff_db"
.endc
.end
