* noise: input-referred noise current of rx_frontend
* in_rms_ua = output noise of v(outp,outn) integrated from 10 kHz to 1 GHz
*             (.noise), divided by |Zt(10 MHz)| from an ac point; uArms.
* Printed for 30 uA and 300 uA average photocurrent, each at trim code 0 and
* at full scale (magnitude 31) with s = 0 and with s = 1 (the trim units and
* their gate line add noise at the load nodes once they are switched there);
* every printed value is judged, so the row holds the worst case. KLU is not
* used: it breaks .noise.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 iavg=30u
.param tm0=0 tm1=0 tm2=0 tm3=0 tm4=0 ts=0
.param tpd=0 tpdt=1 acdd=0
.include $ROOT/benchlib/frontend.spice
Ipd 0 pd dc {iavg} ac 1
.control
set num_threads=1
save outp outn
foreach full 0 1
  alterparam tm0=$full
  alterparam tm1=$full
  alterparam tm2=$full
  alterparam tm3=$full
  alterparam tm4=$full
  foreach sgn 0 1
    alterparam ts=$sgn
    foreach ia 30u 300u
      alterparam iavg=$ia
      reset
      ac lin 1 10meg 10meg
      let zt = mag(v(outp) - v(outn))
      set ztv = "$&zt"
      noise v(outp,outn) Ipd dec 20 10k 1g
      let in_rms = onoise_total / $ztv * 1e6
      let vn_uv = onoise_total * 1e6
      echo "in_rms_ua = $&in_rms"
      echo "vn_out_uv = $&vn_uv"
    end
  end
end
.endc
.end
