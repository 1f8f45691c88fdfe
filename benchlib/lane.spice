* lane: the fixture of the lane benches (bench library, not the IP): rx_lane
* behind the photodiode. Each reference (20 uA into iref and into iref_la) has a
* supply of its own, and dout's load, the kit's flip-flop sky130_fd_sc_hd__dfxtp_1
* (its D pin, clock held low) with 20 fF, has one too, so that i(Vdd) and
* i(Vla) are the front end's and the LA's currents alone. la_outp and la_outn
* carry 20 fF each. Trim pins, pd and cal are levels through 1 kohm.
* The deck supplies the photocurrent into node pd, and the parameters
*   vdd            both supplies, vdd (front end) and vdd_la (LA)
*   tm0..tm4, ts   trim pins, 0 or 1
*   tpd, tpdt      pd starts at tpd (0 or 1) and falls to 0 at time tpdt
*                  with a 1 ns edge (tpd = 0: pd low throughout)
*   tcal           cal, 0 or 1
.include $ROOT/spice/rx_lane.spice
.include $ROOT/spice/rx_frontend.spice
.include $ROOT/build/limiting_amp.spice
.include $ROOT/benchlib/photodiode.spice
* the kit's standard cells as transistors, for the flip-flop
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
Vdd vdd 0 {vdd}
Vla vdd_la 0 {vdd}
Vref vdd_ref 0 {vdd}
Iref vdd_ref iref 20u
Vrla vdd_rla 0 {vdd}
Irla vdd_rla iref_la 20u
Vff vdd_ff 0 {vdd}
Xpd pd in photodiode
Xdut in dout la_outp la_outn iref iref_la m0 m1 m2 m3 m4 s pwd calp vdd vdd_la 0 rx_lane
Cop la_outp 0 20f
Con la_outn 0 20f
Cdo dout 0 20f
Xff 0 dout 0 0 vdd_ff vdd_ff ffq sky130_fd_sc_hd__dfxtp_1
Vtm0 tm0 0 {tm0*vdd}
Vtm1 tm1 0 {tm1*vdd}
Vtm2 tm2 0 {tm2*vdd}
Vtm3 tm3 0 {tm3*vdd}
Vtm4 tm4 0 {tm4*vdd}
Vts  tsg 0 {ts*vdd}
Rtm0 tm0 m0 1k
Rtm1 tm1 m1 1k
Rtm2 tm2 m2 1k
Rtm3 tm3 m3 1k
Rtm4 tm4 m4 1k
Rts  tsg s  1k
Vtpd tpdv 0 pulse({tpd*vdd} 0 {tpdt} 1n 1n 1 2)
Rtpd tpdv pwd 1k
Vtcal tcalv 0 {tcal*vdd}
Rtcal tcalv calp 1k
