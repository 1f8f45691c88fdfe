* lane_eye: PRBS7 eyes of the lane (rx_frontend and the limiting amplifier)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 iavg=37.5u er=5
.param tm0=0 tm1=0 tm2=0 tm3=0 tm4=0 ts=0
.param tpd=0 tpdt=1 tcal=0
.include $ROOT/benchlib/lane.spice
* operating points by Newton and then source stepping: the lane's took a
* gmin-stepping homotopy every time (about 3 s), source stepping about 1 s,
* to the same solution (design notes, item 109)
.option gminsteps=0
* 127-bit PRBS7 at 1.25 Gb/s (tests/cases/prbs7_pwl.spice, as the eye bench);
* it starts mid-edge, so each operating point is taken at the average current
.include $ROOT/tests/cases/prbs7_pwl.spice
Bpd 0 pd i = 2*iavg/(er+1) * (1 + (er-1)*v(pat))
Rpat pat 0 1meg
.control
set num_threads=1
save dout la_outp la_outn vdd_la
* trim code 0, cal low (the DCOC on), average photocurrent 7.5, 37.5 and
* 300 uA, each its own transient from the operating point at that average:
* 16 bits settle, the next 127 (one pattern period, read from its bit 16)
* and 5 bits more (for the delay) are measured by benches/lane_eye.py (the
* bench's post, --settle 0 --skip-bits 16) from lane_eye_TAG.txt: time,
* v(dout), time, v(la_outp) - v(la_outn), time, v(vdd_la). At 7.5 uA,
* windows from 8, 16, 32 and 127 bits measured dout's opening alike within
* 0.002 UI at each corner (lane_eye's earlier run of three periods)
alterparam iavg=7.5u
reset
tran 10p 118.4n 0 20p
let vla = v(la_outp) - v(la_outn)
wrdata lane_eye_7u5.txt v(dout) vla v(vdd_la)
alterparam iavg=37.5u
reset
tran 10p 118.4n 0 20p
let vla = v(la_outp) - v(la_outn)
wrdata lane_eye_37u5.txt v(dout) vla v(vdd_la)
alterparam iavg=300u
reset
tran 10p 118.4n 0 20p
let vla = v(la_outp) - v(la_outn)
wrdata lane_eye_300u.txt v(dout) vla v(vdd_la)
.endc
.end
