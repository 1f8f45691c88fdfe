* eye: PRBS7 eye of rx_frontend at average photocurrent iavg
* 127-bit PRBS7 (x^7 + x^6 + 1, tests/cases/prbs7_pwl.spice from tools/prbs7.py)
* at 1.25 Gb/s, extinction ratio er = 5, 80 ps 20-80 % optical edges.
* The optical power is P0 (1 + (er - 1) pat) with pat from 0 to 1, scaled so
* that its mean is iavg: the '1' level is 2 er/(er + 1) iavg, the '0' level
* 2/(er + 1) iavg. The pattern starts mid-edge (pat = 0.5), so the operating
* point is taken at the average current. Two periods settle, the third (and 4
* bits more, for the delay) is written to eye.txt, and benches/eye.py, run as
* this bench's post, prints eye_mv.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 iavg=30u er=5
.param tm0=0 tm1=0 tm2=0 tm3=0 tm4=0 ts=0
.param tpd=0 tpdt=1 acdd=0
.include $ROOT/benchlib/frontend.spice
.include $ROOT/tests/cases/prbs7_pwl.spice
Bpd 0 pd i = 2*iavg/(er+1) * (1 + (er-1)*v(pat))
Rpat pat 0 1meg
.control
set num_threads=1
save outp outn
tran 10p 308.8n 0 20p
let vd = v(outp) - v(outn)
wrdata eye.txt vd
let vc = (v(outp) + v(outn)) / 2
meas tran vcm avg vc from=203.2n to=304.8n
echo "vcm_v = $&vcm"
.endc
.end
