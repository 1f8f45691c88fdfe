* frontend: the whole-circuit fixture of the ac, noise, eye and dark benches
* (bench library, not the IP): rx_frontend behind the photodiode, loaded by
* the limiting amplifier's input stage, with the bench's 20 uA reference on a
* supply of its own (so that i(Vdd) is the macro's current alone), and the six
* trim pins and the power-down pin as levels through 1 kohm.
* The deck supplies the photocurrent into node pd, and the parameters
*   vdd            the macro's supply (and the LA's, on its own source)
*   tm0..tm4, ts   trim pins, 0 or 1
*   tpd, tpdt      pd starts at tpd (0 or 1) and falls to 0 at time tpdt
*                  with a 1 ns edge (tpd = 0: pd low throughout)
*   acdd           the ac magnitude on the macro's supply vdd (0 but in psrr)
.include $ROOT/spice/rx_frontend.spice
.include $ROOT/benchlib/photodiode.spice
.include $ROOT/benchlib/la_input.spice
Vdd vdd 0 dc {vdd} ac {acdd}
Vla vdd_la 0 {vdd}
Vref vdd_ref 0 {vdd}
Iref vdd_ref iref 20u
Xpd pd in photodiode
Xdut in outp outn iref m0 m1 m2 m3 m4 s pwd vdd 0 rx_frontend
Xla outp outn vdd_la 0 la_input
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
