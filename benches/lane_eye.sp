* lane_eye: PRBS7 eye of the lane (rx_frontend and the limiting amplifier)
* at average photocurrent iavg, trim code 0, cal low (the DCOC on)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 iavg=37.5u er=5
.param tm0=0 tm1=0 tm2=0 tm3=0 tm4=0 ts=0
.param tpd=0 tpdt=1 tcal=0
.include $ROOT/benchlib/lane.spice
* 127-bit PRBS7 at 1.25 Gb/s (tests/cases/prbs7_pwl.spice, as the eye bench)
.include $ROOT/tests/cases/prbs7_pwl.spice
Bpd 0 pd i = 2*iavg/(er+1) * (1 + (er-1)*v(pat))
Rpat pat 0 1meg
.control
set num_threads=1
save dout la_outp la_outn vdd_la i(Vla) i(Vdd)
tran 10p 308.8n 0 20p
let vla = v(la_outp) - v(la_outn)
wrdata lane_eye.txt v(dout) vla
meas tran vsup avg v(vdd_la) from=203.2n to=304.8n
meas tran ila avg i(Vla) from=203.2n to=304.8n
meas tran idd avg i(Vdd) from=203.2n to=304.8n
let p_la_mw = -ila * vsup * 1e3
echo "p_la_mw = $&p_la_mw"
.endc
.end
