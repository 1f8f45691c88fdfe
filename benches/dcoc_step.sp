* dcoc_step: the limiting amplifier's DC offset cancellation loop (DCOC): its DC gain, step response and residual at +-60 mV
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vd=0 tpd=0 tpdt=1 tcal=1
.include $ROOT/benchlib/la_source.spice
* Gear integration: the trapezoidal rule rang point to point on the LA's fast
* nodes at the long steps of these runs (tau/50), which read as a false peak
.option method=gear
* The input offset is set through the followers' series sources (vd, and a
* step on Vdp) and read back at inp and inn. The correction is v(xla.vc) less
* v(xla.vref), the integrator's output against the DCOC pair's other gate.
* Figures:
*   dcoc_a0               the LA's DC gain, cal high (the DCOC off)
*   dcoc_f_lo_khz         the loop's low corner, cal low (as la_ac's)
*   dcoc_peak             peak of the correction over its settled change, for
*                         a small step of input offset with none applied
*   dcoc_residual_pos_mv  settled v(la_outp,la_outn)/A0 at +60 mV, mV
*   dcoc_residual_neg_mv  the same at -60 mV
*   dcoc_residual_mv      the one of the two of larger magnitude
*   dcoc_out0_mv          settled v(la_outp,la_outn) with no offset applied, mV
.control
set num_threads=1
save inp inn la_outp la_outn bp rdp xla.vc xla.vref
* values pass from one analysis to the next as strings (set), since each
* analysis opens a plot of its own

* ---- (a) A0, cal high: slow ramps of Vdp across the LA's linear range ----
* Each ramp is Vdp's pulse, rising over 2 us from the operating point at its
* start: quasi-static for an LA of over 1 GHz with the DCOC off, where a DC
* sweep took a gmin-stepping homotopy at every point (0.5 s each, 183 points
* at tt). sl is the largest slope of the output against Vdp, V/V.
* coarse: where the output crosses zero, and its saturated swing; a medium
* ramp about the crossing gives a slope that sizes the fine one
alter @vdp[pulse] = [ -100m 100m 0 2u 1n 1 2 ]
tran 2n 2u
let vin = v(inp) - v(inn)
let vla = v(la_outp) - v(la_outn)
let vdps = v(bp) - v(rdp)
let vsat = vecmax(abs(vla))
let sl = vecmax(abs(deriv(vla))) * 2u / 200m
* the correction's nodes: a failed let keeps the 1e6 that marks them missing
let vcchk = 1e6
let vcchk = v(xla.vc)[0] - v(xla.vref)[0]
if abs(vcchk) > 1e5
  echo "dcoc_step: the LA's nodes xla.vc and xla.vref are not in the circuit; no figure is printed"
  quit 1
end
* the followers' gain from Vdp to the LA's input
let gf = (vin[length(vin) - 1] - vin[0]) / (vdps[length(vdps) - 1] - vdps[0])
* a failed measure keeps the value it had: 1e6 marks one that found nothing
let vdp0 = 1e6
meas tran vdp0 find vdps when vla=0
if abs(vdp0) > 1
  echo "dcoc_step: the output does not cross zero in the cal-high ramp; no figure is printed"
  quit 1
end
if sl < 1
  echo "dcoc_step: the LA's gain from Vdp is under 1 in the cal-high ramp; no figure is printed"
  quit 1
end
* medium: two coarse-sweep steps (2 mV) either side of the crossing
let m1 = vdp0 - 4m
let m2 = vdp0 + 4m
set gfv = "$&gf"
set vlinv = "$&vsat"
alter @vdp[pulse] = [ $&m1 $&m2 0 2u 1n 1 2 ]
tran 2n 2u
let vla = v(la_outp) - v(la_outn)
let vdps = v(bp) - v(rdp)
let sl = vecmax(abs(deriv(vla))) * 2u / 8m
let vdp1 = 1e6
meas tran vdp1 find vdps when vla=0
if abs(vdp1) > 1
  echo "dcoc_step: the output does not cross zero in the medium ramp; no figure is printed"
  quit 1
end
* fine: across three times the input that gives 20 mV at the output; A0
* from the inputs at which the output is +20 mV and -20 mV
let w = 60m / sl
let f1 = vdp1 - w
let f2 = vdp1 + w
alter @vdp[pulse] = [ $&f1 $&f2 0 2u 1n 1 2 ]
tran 2n 2u
let vin = v(inp) - v(inn)
let vla = v(la_outp) - v(la_outn)
let vinp = 1e6
let vinm = 1e6
meas tran vinp find vin when vla=20m
meas tran vinm find vin when vla=-20m
if abs(vinp) > 1
  echo "dcoc_step: the output does not reach +20 mV in the fine ramp; no figure is printed"
  quit 1
end
if abs(vinm) > 1
  echo "dcoc_step: the output does not reach -20 mV in the fine ramp; no figure is printed"
  quit 1
end
let a0 = 40m / (vinp - vinm)
set a0v = "$&a0"

* ---- (b) the loop's low corner, cal low: the time scale of the steps ----
alterparam tcal=0
reset
ac dec 40 100 100meg
let gl = db((v(la_outp) - v(la_outn)) / (v(inp) - v(inn)))
let gmid = 0
meas ac gmid find gl at=100meg
let lvl = gmid - 3
let flo = -1
meas ac flo when gl=$&lvl rise=1
if flo < 0
  echo "dcoc_step: no low corner was found; no figure is printed"
  quit 1
end
let f_lo_khz = flo / 1e3
set flov = "$&f_lo_khz"
let tau = 1 / (2 * pi * flo)
set tauv = "$&tau"

* ---- (c) a step at 0, +60 mV and -60 mV, each ending at that offset ----
* The step is 40 mV at the output over A0, on Vdp alone, at t1 = 2 tau; the
* run lasts 14 tau after it, at tau/50 a point. k = 0: no offset, the step
* up, whose correction gives dcoc_peak; k = 1: +60 mV, the step up; k = 2:
* -60 mV, the step down; at +-60 mV the step shows a loop that cannot hold its
* operating point. vd is set so that the input read back after the step is
* the target (two corrections from the followers' read-back, which also take
* out the followers' own offset in a mismatch sample). A figure that cannot
* be measured is not printed, which fails its row. Vectors are rebuilt from
* the strings after each analysis.
set kv = 0
while $kv < 3
  let k = $kv
  if k = 0
    set tgv = 0
    set sgv = 1
  end
  if k = 1
    set tgv = 60m
    set sgv = 1
  end
  if k = 2
    set tgv = -60m
    set sgv = -1
  end
  let vdk = $tgv / $gfv
  set vdv = "$&vdk"
  set itv = 0
  while $itv < 2
    alterparam vd = $vdv
    reset
    op
    let vrb = v(inp) - v(inn)
    let vdk = $vdv + ($tgv - vrb) / $gfv
    set vdv = "$&vdk"
    let it = $itv + 1
    set itv = "$&it"
  end
  alterparam vd = $vdv
  reset
  let tau = $tauv
  let dvp = 40m / abs($a0v) / $gfv
  let t1 = 2 * tau
  let tend = 16 * tau
  let tstp = tau / 50
  let va = $vdv / 2 - $sgv * dvp
  let vb = $vdv / 2
  alter @vdp[dc] = $&va
  alter @vdp[pulse] = [ $&va $&vb $&t1 1n 1n 1 2 ]
  set t1v = "$&t1"
  set tendv = "$&tend"
  tran $&tstp $&tend 0 $&tstp
  let t1 = $t1v
  let tend = $tendv
  let tau = $tauv
  let vin = v(inp) - v(inn)
  let vla = v(la_outp) - v(la_outn)
  let cor = v(xla.vc) - v(xla.vref)
  let ta = t1 - tau
  let tb = tend - tau
  let tc = tend - 2 * tau
  meas tran c0 avg cor from=$&ta to=$&t1
  meas tran c1 avg cor from=$&tb to=$&tend
  meas tran c2 avg cor from=$&tc to=$&tb
  meas tran vin1 avg vin from=$&tb to=$&tend
  meas tran vla1 avg vla from=$&tb to=$&tend
  meas tran vla2 avg vla from=$&tc to=$&tb
  let k = $kv
  * the output settled: its last tau moves by under 0.1 mV at the LA's input
  let vset = abs(vla1 - vla2) lt 0.1m * abs($a0v)
  let vok = abs(vin1 - $tgv) lt 0.5m
  if vok = 0
    echo "dcoc_step: case $kv: the input read back is $&vin1 V, not its target; its figures are not printed"
  end
  if vset = 0
    echo "dcoc_step: case $kv: the output has not settled at the end of the run; its figures are not printed"
  end
  if k = 0
    let d = c1 - c0
    * a correction that moves under 1 uV: the step did not reach the loop;
    * not settled: the last tau still moves by more than 2 % of the change
    let pok = vok * vset * (abs(d) ge 1e-6) * (abs(c1 - c2) le 0.02 * abs(d))
    if pok = 1
      let r = (cor - c0) / d
      meas tran pk max r from=$&t1 to=$&tend
      set pkv0 = "$&pk"
      set vlav0 = "$&vla1"
    else
      echo "dcoc_step: the step's correction did not settle to a change of 1 uV or more; dcoc_peak is not printed"
    end
  else
    if vok * vset = 1
      * the settled residual referred to the LA's input; an output beyond its
      * linear range (half its saturated swing) reads as the coarse sweep's
      * end, 100 mV of Vdp at the followers' gain, which fails the row
      if abs(vla1) > $vlinv / 2
        let res = 100m * $gfv * vla1 / abs(vla1) * $a0v / abs($a0v) * 1e3
      else
        let res = vla1 / $a0v * 1e3
      end
      if k = 1
        set resv1 = "$&res"
        set vinv1 = "$&vin1"
      else
        set resv2 = "$&res"
        set vinv2 = "$&vin1"
      end
    end
  end
  let k = $kv + 1
  set kv = "$&k"
end
echo "dcoc_a0 = $a0v"
echo "dcoc_f_lo_khz = $flov"
if $?pkv0
  let out0_mv = $vlav0 * 1e3
  echo "dcoc_peak = $pkv0"
  echo "dcoc_out0_mv = $&out0_mv"
end
if $?resv1
  let vinp_mv = $vinv1 * 1e3
  echo "dcoc_residual_pos_mv = $resv1"
  echo "dcoc_vin_pos_mv = $&vinp_mv"
end
if $?resv2
  let vinn_mv = $vinv2 * 1e3
  echo "dcoc_residual_neg_mv = $resv2"
  echo "dcoc_vin_neg_mv = $&vinn_mv"
end
* the worse of the two signs, when both were measured
if $?resv1
  if $?resv2
    let rp = $resv1
    let rn = $resv2
    if abs(rp) >= abs(rn)
      let rw = rp
    else
      let rw = rn
    end
    echo "dcoc_residual_mv = $&rw"
  end
end
.endc
.end
