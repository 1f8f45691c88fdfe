* la_ac: small-signal gain of the limiting amplifier, inp/inn to la_outp/la_outn
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* The LA is behind the front end's two output followers (benchlib/la_source.spice).
.param vdd=1.8 vd=0 tpd=0 tpdt=1 tcal=1
.include $ROOT/benchlib/la_source.spice
.control
set num_threads=1
save inp inn la_outp la_outn
* cal high: the DCOC's correction off, the forward gain and the upper -3 dB
op
let vcm = (v(inp) + v(inn)) / 2
set vcmv = "$&vcm"
ac dec 40 1meg 20g
let g = db((v(la_outp) - v(la_outn)) / (v(inp) - v(inn)))
meas ac la_gain_db find g at=100meg
let lvl = la_gain_db - 3
meas ac fhi when g=$&lvl fall=last
let la_f_hi_ghz = fhi / 1e9
set g100 = "$&la_gain_db"
set fhig = "$&la_f_hi_ghz"
* cal low: the DCOC closes its loop; the lane's low corner is the LA's lower -3 dB
alterparam tcal=0
reset
op
ac dec 40 100 100meg
let gl = db((v(la_outp) - v(la_outn)) / (v(inp) - v(inn)))
meas ac gmid find gl at=100meg
let lvl2 = gmid - 3
meas ac flo when gl=$&lvl2 rise=1
let la_f_lo_khz = flo / 1e3
echo "la_gain_db = $g100"
echo "la_f_hi_ghz = $fhig"
echo "la_f_lo_khz = $&la_f_lo_khz"
echo "la_vcm_in_v = $vcmv"
.endc
.end
