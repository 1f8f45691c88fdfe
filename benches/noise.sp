* noise: input-referred noise current of rx_frontend
* in_rms_ua = output noise of v(outp,outn) integrated from 10 kHz to 1 GHz
*             (.noise), divided by |Zt(10 MHz)| from an ac point; uArms.
* Printed once at 30 uA and once at 300 uA average photocurrent (every printed
* value is judged, so the row holds the worse of the two). KLU is not used:
* it breaks .noise.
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
ac lin 1 10meg 10meg
let zt = mag(v(outp) - v(outn))
set zt_30 = "$&zt"
noise v(outp,outn) Ipd dec 20 10k 1g
let in_rms = onoise_total / $zt_30 * 1e6
set in_30 = "$&in_rms"
let vn_uv = onoise_total * 1e6
set vn_30 = "$&vn_uv"
alterparam iavg=300u
reset
ac lin 1 10meg 10meg
let zt = mag(v(outp) - v(outn))
set zt_300 = "$&zt"
noise v(outp,outn) Ipd dec 20 10k 1g
let in_rms = onoise_total / $zt_300 * 1e6
set in_300 = "$&in_rms"
let vn_uv = onoise_total * 1e6
set vn_300 = "$&vn_uv"
echo "in_rms_ua = $in_30"
echo "in_rms_ua = $in_300"
echo "vn_out_uv = $vn_30"
echo "vn_out_uv = $vn_300"
.endc
.end
