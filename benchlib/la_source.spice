* la_source: the fixture of the limiting amplifier's block benches (bench
* library, not the IP): limiting_amp driven by two copies of the front end's
* output follower (out_buffer), biased by bias_tree as in the macro, each
* follower's input a core-like load node (780 ohm poly from vdd carrying the
* core's 0.6 mA) with a source in series; the LA's wire (30 fF an input), its
* loads (20 fF on la_outp and la_outn, the kit's flip-flop's D pin and 20 fF on
* dout) and its 20 uA reference on a supply of its own.
* Parameters:
*   vdd        both supplies, vdd (bias and followers) and vdd_la (LA)
*   dvla       vdd_la less vdd (0; the crossings of the two supplies, outside CI)
*   vd         DC difference between the followers' inputs, V (vdp - vdn)
*   tpd, tpdt  the LA's pd starts at tpd (0 or 1) and falls at tpdt (1 ns edge)
*   tcal       cal, 0 or 1
* Nodes: inp, inn (the LA's inputs), la_outp, la_outn, dout; the series
* sources Vdp and Vdn (bp = rdp + vd/2, bn = rdn - vd/2) carry ac 0.5 and
* -0.5 for a differential ac drive.
.include $ROOT/build/limiting_amp.spice
* the kit's standard cells as transistors, for the flip-flop
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
Vdd vdd 0 {vdd}
.param dvla=0
Vla vdd_la 0 {vdd + dvla}
Vbr vdd_br 0 {vdd}
Ibr vdd_br iref 20u
Xbias iref ib1 ib2 irb1 irb2 vcas vcas1 vbn_buf vbn_dac 0 hold hold_b vdd 0 bias_tree
* the bias tree's pins that feed the core, held where the core holds them
Vib1 ib1 0 1.1
Vib2 ib2 0 0.74
Virb1 irb1 0 0.4
Virb2 irb2 0 1.3
XRDp vdd rdp sky130_fd_pr__res_generic_po W=2 L=31.5
XRDn vdd rdn sky130_fd_pr__res_generic_po W=2 L=31.5
Icp rdp 0 0.6m
Icn rdn 0 0.6m
Vdp bp rdp dc {vd/2} ac 0.5
Vdn bn rdn dc {-vd/2} ac -0.5
Xbufp bp inp vbn_buf vdd 0 out_buffer
Xbufn bn inn vbn_buf vdd 0 out_buffer
Cwp inp 0 30f
Cwn inn 0 30f
Vrla vdd_rla 0 {vdd}
Irla vdd_rla iref_la 20u
Vff vdd_ff 0 {vdd}
Vtpd tpdv 0 pulse({tpd*vdd} 0 {tpdt} 1n 1n 1 2)
Rtpd tpdv pdl 1k
Vtcal tcalv 0 {tcal*vdd}
Rtcal tcalv calp 1k
Xla inp inn la_outp la_outn dout iref_la pdl calp vdd_la 0 limiting_amp
Cop la_outp 0 20f
Con la_outn 0 20f
Cdo dout 0 20f
Xff 0 dout 0 0 vdd_ff vdd_ff ffq sky130_fd_sc_hd__dfxtp_1
