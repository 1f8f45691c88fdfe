* rx_lane: the lane's top level (hand-written SPICE): light in, data out.
* rx_frontend (the drawn macro) drives the limiting amplifier limiting_amp
* (xschem leaf) over an on-chip wire: outp to inp, outn to inn.
* Pins: in (photodiode), dout (CMOS data on vdd_la), la_outp and la_outn
* (the LA's CML outputs), iref (the front end's 20 uA reference), iref_la (the
* LA's own 20 uA reference), the trim pins m0..m4 and s, pd (high = off, both
* blocks), cal (high: the LA's DC offset cancellation off, for the lane trim),
* vdd (the front end's supply), vdd_la (the LA's) and vss.
* The wire between the blocks is estimated until the lane is drawn: 30 fF on
* each LA input, as the front end's load la_input has.
.subckt rx_lane in dout la_outp la_outn iref iref_la m0 m1 m2 m3 m4 s pd cal vdd vdd_la vss
Xfe in fe_outp fe_outn iref m0 m1 m2 m3 m4 s pd vdd vss rx_frontend
Cwp fe_outp vss 30f
Cwn fe_outn vss 30f
Xla fe_outp fe_outn la_outp la_outn dout iref_la pd cal vdd_la vss limiting_amp
.ends rx_lane
