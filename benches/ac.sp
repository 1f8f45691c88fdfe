* ac: differential transimpedance of rx_frontend, |v(outp,outn) / i_pd|
* Figures, each printed once at 30 uA and once at 300 uA average photocurrent
* (every printed value is judged, so a row holds the worse of the two):
*   zt_db     at 10 MHz, dBohm
*   f_hi_mhz  upper -3 dB frequency relative to the 10 MHz value, MHz
*   f_lo_khz  lower -3 dB frequency relative to the 10 MHz value, kHz
*   vcm_v     the outputs' common mode (v(outp) + v(outn)) / 2, V
* |Zt| in dBohm against frequency goes to zt_30u.txt and zt_300u.txt (wrdata).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 iavg=30u
.param tm0=0 tm1=0 tm2=0 tm3=0 tm4=0 ts=0
.include $ROOT/benchlib/frontend.spice
Ipd 0 pd dc {iavg} ac 1
.control
set num_threads=1
save outp outn
alterparam iavg=30u
reset
op
let vcm = (v(outp) + v(outn)) / 2
set vcm_30 = "$&vcm"
ac dec 20 100 10g
let zdb = db(v(outp) - v(outn))
meas ac zt find zdb at=10meg
let lvl = zt - 3
meas ac fhi when zdb=$&lvl fall=last
meas ac flo when zdb=$&lvl rise=1
let fhi_mhz = fhi / 1e6
let flo_khz = flo / 1e3
set zt_30 = "$&zt"
wrdata zt_30u.txt zdb
set fhi_30 = "$&fhi_mhz"
set flo_30 = "$&flo_khz"
alterparam iavg=300u
reset
op
let vcm = (v(outp) + v(outn)) / 2
set vcm_300 = "$&vcm"
ac dec 20 100 10g
let zdb = db(v(outp) - v(outn))
meas ac zt find zdb at=10meg
let lvl = zt - 3
meas ac fhi when zdb=$&lvl fall=last
meas ac flo when zdb=$&lvl rise=1
let fhi_mhz = fhi / 1e6
let flo_khz = flo / 1e3
set zt_300 = "$&zt"
wrdata zt_300u.txt zdb
set fhi_300 = "$&fhi_mhz"
set flo_300 = "$&flo_khz"
echo "zt_db = $zt_30"
echo "zt_db = $zt_300"
echo "f_hi_mhz = $fhi_30"
echo "f_hi_mhz = $fhi_300"
echo "f_lo_khz = $flo_30"
echo "f_lo_khz = $flo_300"
echo "vcm_v = $vcm_30"
echo "vcm_v = $vcm_300"
.endc
.end
