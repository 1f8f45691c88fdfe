* rx_frontend: the hard macro's top level (hand-written SPICE).
* One photodiode input `in`, differential source-follower outputs outp/outn,
* the bench's 20 uA reference `iref`, the six static trim pins m0..m4, s, and
* the static power-down pin pd (high = off).
* Leaf cells (xschem): tia_core, bias_tree, out_buffer (twice), trim_dac,
* supply_filter (bias_tree's local supply vddb).
* Signal sign: more light raises `in`, lowers M1's current (dp rises) and,
* through Cc1, raises M2's gate (dn falls): v(outp,outn) rises with light.
.subckt rx_frontend in outp outn iref m0 m1 m2 m3 m4 s pd vdd vss
Xcore in dp dn ib1 ib2 irb1 irb2 vcas vcas1 hold hold_b vdd vss tia_core
Xflt vdd vddb vss supply_filter
Xbias iref ib1 ib2 irb1 irb2 vcas vcas1 vbn_buf vbn_dac pd hold hold_b vddb vss bias_tree
Xbufp dp outp vbn_buf vdd vss out_buffer
Xbufn dn outn vbn_buf vdd vss out_buffer
Xdac dp dn m0 m1 m2 m3 m4 s vbn_dac vdd vss trim_dac
.ends rx_frontend
