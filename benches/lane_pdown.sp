* lane_pdown: the LA in power-down, and the lane's dark rest levels with pd low
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 iavg=0
.param tm0=0 tm1=0 tm2=0 tm3=0 tm4=0 ts=0
* pd high from the start: tpd = 1, its fall beyond the run; cal low
.param tpd=1 tpdt=1 tcal=0
.include $ROOT/benchlib/lane.spice
* operating points by Newton and then source stepping: the lane's took a
* gmin-stepping homotopy every time (about 3 s), source stepping about 1 s,
* to the same solution (design notes, item 109)
.option gminsteps=0
Ipd 0 pd dc {iavg}
.control
set num_threads=1
save i(Vla) dout la_outp la_outn
* levels from transients, not from an operating point (a failed one becomes
* a transient one): each is the average of the second microsecond; dout
* moving by more than 1 mV from its first half to its second, la_out by more
* than 5 mV (at ss_cold it wanders by about 10 mV over 20 us after the
* operating point, the lane's slow loops), or a measure that found nothing
* (its value stays 1e6), prints no figure
* case 1: dark, pd high: the LA's current from vdd_la (the reference and the
* flip-flop have supplies of their own) and dout
tran 10n 2u
let ila = 1e6
let vdo = 1e6
let vd1 = 1e6
let vd2 = 1e6
meas tran ila avg i(Vla) from=1u to=2u
meas tran vdo avg v(dout) from=1u to=2u
meas tran vd1 avg v(dout) from=1u to=1.5u
meas tran vd2 avg v(dout) from=1.5u to=2u
if abs(ila) > 1e3 | abs(vdo) > 1e3 | abs(vd1) > 1e3 | abs(vd2) > 1e3
  echo "lane_pdown: a level with pd high was not found; no figure is printed"
  quit 1
end
if abs(vd2 - vd1) > 1m
  echo "lane_pdown: dout still moves with pd high; no figure is printed"
  quit 1
end
let la_pd_ua = -ila * 1e6
set la_pd = "$&la_pd_ua"
set dout_pd = "$&vdo"
* case 2: dark, pd low (the DCOC on): dout's rest level, la_out's residual
* and the outputs' common mode
alterparam tpd=0
reset
tran 10n 2u
let vla = v(la_outp) - v(la_outn)
let vcm = (v(la_outp) + v(la_outn)) / 2
let vdk = 1e6
let vk1 = 1e6
let vk2 = 1e6
let vl = 1e6
let vl1 = 1e6
let vl2 = 1e6
let vc = 1e6
meas tran vdk avg v(dout) from=1u to=2u
meas tran vk1 avg v(dout) from=1u to=1.5u
meas tran vk2 avg v(dout) from=1.5u to=2u
meas tran vl avg vla from=1u to=2u
meas tran vl1 avg vla from=1u to=1.5u
meas tran vl2 avg vla from=1.5u to=2u
meas tran vc avg vcm from=1u to=2u
if abs(vdk) > 1e3 | abs(vk1) > 1e3 | abs(vk2) > 1e3 | abs(vl) > 1e3 | abs(vl1) > 1e3 | abs(vl2) > 1e3 | abs(vc) > 1e3
  echo "lane_pdown: a dark level with pd low was not found; no figure is printed"
  quit 1
end
if abs(vk2 - vk1) > 1m
  echo "lane_pdown: dout still moves in the dark; no figure is printed"
  quit 1
end
if abs(vl2 - vl1) > 5m
  echo "lane_pdown: la_out still moves in the dark (the DCOC unsettled); no figure is printed"
  quit 1
end
let la_dark_mv = vl * 1e3
echo "la_pd_ua = $la_pd"
echo "dout_pd_v = $dout_pd"
echo "dout_dark_v = $&vdk"
echo "la_dark_mv = $&la_dark_mv"
echo "la_cm_dark_v = $&vc"
.endc
.end
