* lane_wake: the lane's start-up after power-down, until the LA's DC offset cancellation (DCOC) has settled
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 iavg=0
.param tm0=0 tm1=0 tm2=0 tm3=0 tm4=0 ts=0
* pd falls at tpdt (1 ns edge, through 1 kohm) once tpd = 1 below
.param tpd=0 tpdt=2u tcal=1
.include $ROOT/benchlib/lane.spice
* operating points by Newton and then source stepping: the lane's took a
* gmin-stepping homotopy every time (about 3 s), source stepping about 1 s,
* to the same solution (design notes, item 109)
.option gminsteps=0
Ipd 0 pd dc {iavg}
* a differential current into the LA's inputs (xdut.fe_outp and fe_outn): 0
* in the operating points, and in the transients that read the LA's DC gain
* a ramp from ila0 to ila1 over 2 us. Slow ramps in place of DC sweeps: a DC
* sweep of the lane took a gmin-stepping homotopy at every point (3 s each,
* 184 points at tt), a transient step takes milliseconds, and the 2 us ramp
* is quasi-static for an LA of over 1 GHz with the DCOC off
.param ila0=0 ila1=0
Ila xdut.fe_outn xdut.fe_outp dc 0 pwl(0 {ila0} 2u {ila1})
* In the dark at trim code 0. Figures:
*   lane_wake_us   from pd's fall until v(la_outp,la_outn) is within 1 mV of
*                  the operating point with pd low (cal low), referred to the
*                  LA's input by its DC gain A0 with the DCOC off, and within
*                  half its saturated swing (beyond it the gain no longer
*                  refers it), and i(Vdd) and i(Vla) are each within 1 % of
*                  theirs; the whole 38 us after the fall when not settled
*   la_hold_us     from pd's fall until the LA's hold_b rises through vdd/2
*   lane_a0        A0, from DC sweeps of Ila with cal high
*   lane_out_mv    v(la_outp,la_outn) at the operating point with pd low
.control
set num_threads=1
save la_outp la_outn xdut.fe_outp xdut.fe_outn vdd_la i(Vdd) i(Vla) xdut.xla.hold_b
* values pass from one analysis to the next as strings (set)

* ---- A0, cal high: the LA's input moved by Ila through the front end's
* output followers, read back at its input nodes ----
* coarse: where the output crosses zero, and its saturated swing. Ila maps
* to the input read back linearly (the followers' output resistance), so the
* crossing in the input gives the current about which the next ramp runs.
* Ila at time t is ila0 + (ila1 - ila0) t / 2 us; sl is the largest slope of
* the output against Ila, V/A
alterparam ila0=-200u
alterparam ila1=200u
reset
tran 2n 2u
let vin = v(xdut.fe_outp) - v(xdut.fe_outn)
let vla = v(la_outp) - v(la_outn)
let vsat = vecmax(abs(vla))
let sl = vecmax(abs(deriv(vla))) * 2u / 400u
let rin = (vin[length(vin) - 1] - vin[0]) / 400u
* a failed measure keeps the value it had: 1e6 marks one that found nothing
let vx0 = 1e6
meas tran vx0 find vin when vla=0
if abs(vx0) > 1
  echo "lane_wake: the LA's output does not cross zero in the cal-high ramp; no figure is printed"
  quit 1
end
if sl < 1
  echo "lane_wake: the LA's output does not move with Ila in the cal-high ramp; no figure is printed"
  quit 1
end
* medium: two coarse-sweep steps (4 uA) either side of the crossing
let i0 = -200u + (vx0 - vin[0]) / rin
let m1 = i0 - 8u
let m2 = i0 + 8u
set vsatv = "$&vsat"
set m1v = "$&m1"
alterparam ila0=$&m1
alterparam ila1=$&m2
reset
tran 2n 2u
let vin = v(xdut.fe_outp) - v(xdut.fe_outn)
let vla = v(la_outp) - v(la_outn)
let sl = vecmax(abs(deriv(vla))) * 2u / 16u
let rin = (vin[length(vin) - 1] - vin[0]) / 16u
let vx1 = 1e6
meas tran vx1 find vin when vla=0
if abs(vx1) > 1
  echo "lane_wake: the LA's output does not cross zero in the medium ramp; no figure is printed"
  quit 1
end
* fine: across three times the current that gives 20 mV at the output; A0
* from the inputs at which the output is +20 mV and -20 mV
let i1 = $m1v + (vx1 - vin[0]) / rin
let w = 60m / sl
let f1 = i1 - w
let f2 = i1 + w
alterparam ila0=$&f1
alterparam ila1=$&f2
reset
tran 2n 2u
let vin = v(xdut.fe_outp) - v(xdut.fe_outn)
let vla = v(la_outp) - v(la_outn)
let vinp = 1e6
let vinm = 1e6
meas tran vinp find vin when vla=20m
meas tran vinm find vin when vla=-20m
if abs(vinp) > 1
  echo "lane_wake: the LA's output does not reach +20 mV in the fine ramp; no figure is printed"
  quit 1
end
if abs(vinm) > 1
  echo "lane_wake: the LA's output does not reach -20 mV in the fine ramp; no figure is printed"
  quit 1
end
let a0 = 40m / (vinp - vinm)
set a0v = "$&a0"
alterparam ila0=0
alterparam ila1=0

* ---- the reference: pd low throughout, cal low ----
alterparam tcal=0
reset
op
let vla_ref = v(la_outp) - v(la_outn)
let idd_ref = i(Vdd)
let ila_ref = i(Vla)
if abs(idd_ref) < 1e-4
  echo "lane_wake: the front end's reference operating point draws under 0.1 mA; no figure is printed"
  quit 1
end
if abs(ila_ref) < 1e-4
  echo "lane_wake: the LA's reference operating point draws under 0.1 mA; no figure is printed"
  quit 1
end
set vrefv = "$&vla_ref"
set iddv = "$&idd_ref"
set ilav = "$&ila_ref"

* ---- the wake: pd high, falling at tpdt ----
alterparam tpd=1
reset
tran 20n 40u
let vla = v(la_outp) - v(la_outn)
let dv = abs(vla - $vrefv) / abs($a0v)
let di = abs(i(Vdd) - $iddv) / abs($iddv)
let dl = abs(i(Vla) - $ilav) / abs($ilav)
* out of settling: v(la_outp,la_outn) more than 1 mV at the LA's input from
* the reference or beyond half its saturated swing, or a supply current more
* than 1 % from its reference
let out = (dv gt 1m) + (abs(vla) gt $vsatv / 2) + (di gt 0.01) + (dl gt 0.01)
let out = out gt 0.5
meas tran out_end find out at=40u
meas tran out_pd find out at=1.9u
if out_pd < 0.5
  echo "lane_wake: the lane sits at its operating point while pd is high; no figure is printed"
  quit 1
end
if out_end > 0.5
  * not settled by the end: the whole 38 us after the fall
  let lane_wake_us = 38
else
  let tset = -1
  meas tran tset when out=0.5 fall=last
  if tset < 0
    echo "lane_wake: no last settling edge was found; no figure is printed"
    quit 1
  end
  let lane_wake_us = (tset - 2u) * 1e6
end
* hold_b last rises through vdd/2: the integrator's boost ends
meas tran vsup find v(vdd_la) at=40u
let hmid = vsup / 2
let thold = -1
meas tran thold when v(xdut.xla.hold_b)=$&hmid rise=last
if thold < 0
  echo "lane_wake: the LA's hold_b never rose through vdd/2; no figure is printed"
  quit 1
end
let la_hold_us = (thold - 2u) * 1e6
let lane_out_mv = $vrefv * 1e3
echo "lane_wake_us = $&lane_wake_us"
echo "la_hold_us = $&la_hold_us"
echo "lane_a0 = $a0v"
echo "lane_out_mv = $&lane_out_mv"
.endc
.end
