* la_noise: input-referred noise of the limiting amplifier alone, 10 kHz to 1 GHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* The followers of benchlib/la_source.spice set the input common mode; the
* LA's inputs are then driven from ideal sources at that level (Vcp, Ecn), so
* that the followers' own noise (the front end's, counted in its noise row)
* stays out. cal high: the DCOC's correction off (with it on, the noise below
* the lane's low corner, 4 to 34 kHz, would be referred through a falling gain).
.param vdd=1.8 vd=0 tpd=0 tpdt=1 tcal=1 vcm_la=0.6
.include $ROOT/benchlib/la_source.spice
* the LA under test, driven differentially about vcm_la
Vcm cmla 0 {vcm_la}
Vcp lin_p cmla dc 0 ac 1
Ecn lin_n cmla lin_p cmla -1
Xla2 lin_p lin_n lo2p lo2n dout2 iref_la2 pdl calp vdd_la 0 limiting_amp
Cw2p lin_p 0 30f
Cw2n lin_n 0 30f
Co2p lo2p 0 20f
Co2n lo2n 0 20f
Cd2 dout2 0 20f
Vrl2 vdd_rl2 0 {vdd}
Irl2 vdd_rl2 iref_la2 20u
.control
set num_threads=1
save inp inn lo2p lo2n
* the followers' output common mode at this corner
op
let vcm = (v(inp) + v(inn)) / 2
set vcmv = "$&vcm"
alterparam vcm_la = $vcmv
reset
* Vcp drives lin_p by v and lin_n by -v: the differential input is 2 v, so the
* differential input-referred noise is twice the noise referred to Vcp
noise v(lo2p,lo2n) Vcp dec 40 10k 1g
setplot noise2
let la_noise_mvrms = 2 * inoise_total * 1e3
echo "la_noise_mvrms = $&la_noise_mvrms"
echo "la_vcm_in_v = $vcmv"
.endc
.end
