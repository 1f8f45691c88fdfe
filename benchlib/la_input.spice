* la_input: the limiting amplifier's first stage, the load of every output
* bench (bench library, not the IP). On its own supply vdd_la so that supply
* power counts the macro alone.
* PMOS pair 20/0.15 each, 300 uA tail, 1 kohm poly loads, 30 fF wire per input.
* The tail is a PMOS mirror of a 30 uA bench reference (1:10).
.subckt la_input inp inn vdd_la vss
Ibias pb vss 30u                                        $ bench reference of the LA's tail
XMb pb pb vdd_la vdd_la sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2
+ ad=1.16 as=2.32 pd=9.16 ps=18.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
XMt tail pb vdd_la vdd_la sky130_fd_pr__pfet_01v8 L=0.5 W=80 nf=20
+ ad=11.6 as=12.18 pd=95.8 ps=100.58 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0
XMp la_on inp tail vdd_la sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
XMn la_op inn tail vdd_la sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
XRp la_on vss sky130_fd_pr__res_generic_po W=1 L=19.6    $ 1 kohm load (51 ohm/sq at W=1)
XRn la_op vss sky130_fd_pr__res_generic_po W=1 L=19.6    $ 1 kohm (51 ohm/sq at W 1)
Cwp inp vss 30f                                         $ wire to the LA, each input
Cwn inn vss 30f
.ends la_input
