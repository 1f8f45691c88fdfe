* ac: differential transimpedance of rx_frontend, |v(outp,outn) / i_pd|
* Figures, each printed for every case below (every printed value is judged,
* so a row holds the worst case):
*   zt_db     at 10 MHz, dBohm
*   f_hi_mhz  upper -3 dB frequency relative to the 10 MHz value, MHz
*   f_lo_khz  lower -3 dB frequency relative to the 10 MHz value, kHz
*   vcm_v     the outputs' common mode (v(outp) + v(outn)) / 2, V
* Cases: 30 uA and 300 uA average photocurrent, each at trim code 0 and at
* full scale (magnitude 31) with s = 0 and with s = 1; code 0 is run with
* both signs too, so 8 runs. |Zt| in dBohm against frequency goes to
* zt_<full><s>-<iavg>.txt (wrdata), e.g. zt_00-30u.txt.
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
      op
      let vcm = (v(outp) + v(outn)) / 2
      set vcmv = "$&vcm"
      ac dec 20 100 10g
      let zdb = db(v(outp) - v(outn))
      meas ac zt find zdb at=10meg
      let lvl = zt - 3
      meas ac fhi when zdb=$&lvl fall=last
      meas ac flo when zdb=$&lvl rise=1
      let fhi_mhz = fhi / 1e6
      let flo_khz = flo / 1e3
      wrdata zt_{$full}{$sgn}-{$ia}.txt zdb
      echo "zt_db = $&zt"
      echo "f_hi_mhz = $&fhi_mhz"
      echo "f_lo_khz = $&flo_khz"
      echo "vcm_v = $vcmv"
    end
  end
end
.endc
.end
