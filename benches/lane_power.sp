* lane_power: the LA's and the lane's supply power with PRBS7 at 37.5 uA average
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 iavg=37.5u er=5
.param tm0=0 tm1=0 tm2=0 tm3=0 tm4=0 ts=0
.param tpd=0 tpdt=1 tcal=0
.include $ROOT/benchlib/lane.spice
* operating points by Newton and then source stepping: the lane's took a
* gmin-stepping homotopy every time (about 3 s), source stepping about 1 s,
* to the same solution (design notes, item 109)
.option gminsteps=0
* 127-bit PRBS7 at 1.25 Gb/s, as lane_eye
.include $ROOT/tests/cases/prbs7_pwl.spice
Bpd 0 pd i = 2*iavg/(er+1) * (1 + (er-1)*v(pat))
Rpat pat 0 1meg
.control
set num_threads=1
save vdd vdd_la i(Vla) i(Vdd)
* trim code 0, cal low; 16 bits settle from the operating point at the
* average current, as in lane_eye, and the next pattern period is averaged.
* vdd is the front end's supply, vdd_la the LA's, each at its own level; the
* references and the flip-flop have supplies of their own and are not
* counted. A measure that found nothing (its value stays 1e6) prints nothing
tran 10p 114.4n 0 20p
let vsup = 1e6
let vsla = 1e6
let idd = 1e6
let ila = 1e6
meas tran vsup avg v(vdd) from=12.8n to=114.4n
meas tran vsla avg v(vdd_la) from=12.8n to=114.4n
meas tran idd avg i(Vdd) from=12.8n to=114.4n
meas tran ila avg i(Vla) from=12.8n to=114.4n
if abs(vsup) > 1e3 | abs(vsla) > 1e3 | abs(idd) > 1e3 | abs(ila) > 1e3
  echo "lane_power: a supply's level or current was not found; no figure is printed"
  quit 1
end
let la_power_mw = -ila * vsla * 1e3
let fe_power_mw = -idd * vsup * 1e3
let lane_power_mw = la_power_mw + fe_power_mw
echo "la_power_mw = $&la_power_mw"
echo "fe_power_mw = $&fe_power_mw"
echo "lane_power_mw = $&lane_power_mw"
.endc
.end
