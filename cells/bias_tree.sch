v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_tree: every bias current of the front end mirrored from iref (20 uA) but the trim unit's, which is Vgs(MNa)/Rdac so that it follows 1/R of the load poly; vcas (Mc2's gate) from a diode stack fed by a PMOS mirror (MPv); vcas1 (Mc1's gate) 10 uA through Rls above ib1 (MPv1), matched on ib2 by MPv2; no start-up. Its supply pin is the macro's filtered node vddb (supply_filter), so every PMOS here, their gate lines and the vdd plates of MCf and Cvpc see one ripple} 0 -560 0 0 0.3 0.3 {}
T {Ratios: every ratioed MOSFET is at least 8 um wide in total (one model bin) with equal finger widths, so a ratio is an nf ratio.} 0 -520 0 0 0.15 0.15 {}
T {ib1/ib2: low-voltage cascode mirror; Rcb sets the main devices Vsd (about 0.13 V), leaving the cascodes MPc1, MPc2 saturated at 300 uA with the filter's 50 mV drop taken out (a cascode near triode passes x1's capacitance to ib1 and cost 7 pct of f_hi)} 0 -500 0 0 0.15 0.15 {}
T {Tree current about 0.13 mA over the corners (bias_op tree_ua, schematic) including iref, the vcas stack and the trim unit reference; ib1, ib2 (0.36 mA each) and irb2 are delivered to the pins.} 0 -480 0 0 0.15 0.15 {}
C {devices/iopin.sym} 0 -420 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} 130 -420 0 0 {name=p2 lab=ib1}
C {devices/iopin.sym} 260 -420 0 0 {name=p3 lab=ib2}
C {devices/iopin.sym} 390 -420 0 0 {name=p4 lab=irb1}
C {devices/iopin.sym} 520 -420 0 0 {name=p5 lab=irb2}
C {devices/iopin.sym} 650 -420 0 0 {name=p6 lab=vcas}
C {devices/iopin.sym} 1690 -420 0 0 {name=p14 lab=vcas1}
C {devices/iopin.sym} 780 -420 0 0 {name=p7 lab=vbn_buf}
C {devices/iopin.sym} 910 -420 0 0 {name=p8 lab=vbn_dac}
C {devices/iopin.sym} 1040 -420 0 0 {name=p11 lab=pd}
C {devices/iopin.sym} 1170 -420 0 0 {name=p12 lab=hold}
C {devices/iopin.sym} 1300 -420 0 0 {name=p13 lab=hold_b}
C {devices/iopin.sym} 1430 -420 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} 1560 -420 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=MN0
W=32
L=1
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -230 2 0 {name=l1 sig_type=std_logic lab=xn0}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l2 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 120 -170 2 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -200 2 0 {name=l4 sig_type=std_logic lab=vss}
T {MN0 32/1 nf=16: iref diode, 20 uA, weak to moderate inversion (Vdsat about 0.08 V), under MN0c so that its Vds equals MNp's} 80 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -200 0 0 {name=MNp
W=32
L=1
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -230 2 0 {name=l5 sig_type=std_logic lab=xnp}
C {devices/lab_pin.sym} 600 -200 0 0 {name=l6 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 640 -170 2 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -200 2 0 {name=l8 sig_type=std_logic lab=vss}
T {MNp 32/1 nf=16: 1:1, 20 uA through the PMOS reference and Rcb; under MNpc, since its drain vpc follows the supply (a 12 mV/V move of the vbp diode's Vsg, and so of the feeds' current, through MNp's output conductance: supply rejection at 10 kHz)} 600 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -200 0 0 {name=MNv2
W=16
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -230 2 0 {name=l9 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1120 -200 0 0 {name=l10 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1160 -170 2 0 {name=l11 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1160 -200 2 0 {name=l12 sig_type=std_logic lab=vss}
T {MNv2 16/0.5 nf=4: upper diode of the vcas stack, about 10 uA, source on vmid (its body effect is Mc2's)} 1120 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -200 0 0 {name=MNv1
W=16
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -230 2 0 {name=l9v sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l10v sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 2220 -170 2 0 {name=l11v sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -200 2 0 {name=l12v sig_type=std_logic lab=vss}
T {MNv1 16/0.5 nf=4: lower diode of the vcas stack; two Vgs falling about 1.2 mV/C follow the cascodes' gate line as their sources need} 2180 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -200 0 0 {name=MN1u
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 -230 2 0 {name=l13 sig_type=std_logic lab=xn1u}
C {devices/lab_pin.sym} 1640 -200 0 0 {name=l14 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1680 -170 2 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 -200 2 0 {name=l16 sig_type=std_logic lab=vss}
T {MN1u 2/1: about 1.1 uA for the nA branch (1/16 of MN0; a single narrow finger: ratio good to about 20 pct), under MN1uc like MN0} 1640 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MPr
W=32
L=0.5
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 130 2 0 {name=l17 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 80 100 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 120 70 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 100 2 0 {name=l20 sig_type=std_logic lab=vdd}
T {MPr 32/0.5 nf=8: PMOS reference, 20 uA, 4 um fingers so Vsg stays near 1.0 V; gate on the cascode drain so its Vsd copies the outputs} 80 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 100 0 0 {name=MPcr
W=32
L=0.5
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 130 2 0 {name=l21 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 600 100 0 0 {name=l22 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 640 70 2 0 {name=l23 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 640 100 2 0 {name=l24 sig_type=std_logic lab=vdd}
T {MPcr 32/0.5 nf=8: reference cascode, same density as the output cascodes} 600 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 1140 100 0 0 {name=Rcb
W=0.5
L=65
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1140 70 2 0 {name=l25 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1140 130 2 0 {name=l26 sig_type=std_logic lab=vpc}
T {Rcb 0.5/65 poly, about 7 kohm: 20 uA x R sets the main devices Vsd near 0.13 V} 1120 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 100 0 0 {name=MP1
W=576
L=0.5
nf=144
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 130 2 0 {name=l27 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1640 100 0 0 {name=l28 sig_type=std_logic lab=vbpf}
C {devices/lab_pin.sym} 1680 70 2 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 100 2 0 {name=l30 sig_type=std_logic lab=vdd}
T {MP1 576/0.5 nf=144: gate on vbpf (filtered vbp), 18x MPr, ib1 = 0.36 mA (0.34 to 0.38 over the corners), three times the old feed for three times the mirror diodes M0 and M3; same density as MPr} 1640 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=MPc1
W=192
L=0.25
nf=48
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 430 2 0 {name=l31 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 80 400 0 0 {name=l32 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 120 370 2 0 {name=l33 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 120 400 2 0 {name=l34 sig_type=std_logic lab=x1}
T {MPc1 192/0.25 nf=48: cascode, holds ib1 to ib2 within 0.3 pct over 0.36 V of pin difference; its drain loads the input through M0: at 576/0.5 it cost 100 MHz of f_hi (sign-off ac, ss_hot, 300 uA, full-scale code, schematic), so it is a third of the width at half the L; Vsd left at ss_hot, 300 uA: 0.37 V; in an n-well of its own tied to x1, so its drain junction (about 0.1 pF) couples vdd to ib1 no more: with the well on vdd, a supply ripple at 1 GHz reached the input through M0 at -8 dB (psrr, tt, schematic)} 80 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 400 0 0 {name=MP2
W=576
L=0.5
nf=144
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 430 2 0 {name=l35 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 600 400 0 0 {name=l36 sig_type=std_logic lab=vbpf}
C {devices/lab_pin.sym} 640 370 2 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 400 2 0 {name=l38 sig_type=std_logic lab=vdd}
T {MP2 576/0.5 nf=144: gate on vbpf, 18x MPr, ib2 = 0.36 mA, equal to MP1} 600 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 400 0 0 {name=MPc2
W=192
L=0.25
nf=48
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 430 2 0 {name=l39 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l40 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 1160 370 2 0 {name=l41 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1160 400 2 0 {name=l42 sig_type=std_logic lab=x2}
T {MPc2 192/0.25 nf=48: cascode, same as MPc1, in its own n-well on x2} 1120 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 400 0 0 {name=MPb
W=64
L=0.5
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 430 2 0 {name=l43 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1640 400 0 0 {name=l44 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1680 370 2 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 400 2 0 {name=l46 sig_type=std_logic lab=vdd}
T {MPb 64/0.5 nf=16: 2x MPr, 40 uA into the vbn_buf diode} 1640 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 700 0 0 {name=MPcb
W=64
L=0.5
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 730 2 0 {name=l47 sig_type=std_logic lab=vbn_buf}
C {devices/lab_pin.sym} 80 700 0 0 {name=l48 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 120 670 2 0 {name=l49 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 120 700 2 0 {name=l50 sig_type=std_logic lab=vdd}
T {MPcb 64/0.5 nf=16: cascode} 80 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 700 0 0 {name=MNb
W=8
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 670 2 0 {name=l51 sig_type=std_logic lab=vbn_buf}
C {devices/lab_pin.sym} 600 700 0 0 {name=l52 sig_type=std_logic lab=vbn_buf}
C {devices/lab_pin.sym} 640 730 2 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 700 2 0 {name=l54 sig_type=std_logic lab=vss}
T {MNb 8/0.5 nf=4: vbn_buf diode, 40 uA; each follower tail 80/0.5 nf=40 takes 10x = 0.4 mA} 600 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 700 0 0 {name=MPd
W=16
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 730 2 0 {name=l55 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 1120 700 0 0 {name=l56 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1160 670 2 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 700 2 0 {name=l58 sig_type=std_logic lab=vdd}
T {MPd 16/0.5 nf=4: 1:2, 10 uA into MNa, whose Vgs sets v(vr)} 1120 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 700 0 0 {name=MPcd
W=16
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 730 2 0 {name=l59 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 1640 700 0 0 {name=l60 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 1680 670 2 0 {name=l61 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 1680 700 2 0 {name=l62 sig_type=std_logic lab=vdd}
T {MPcd 16/0.5 nf=4: cascode} 1640 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1000 0 0 {name=MNd
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 970 2 0 {name=l63 sig_type=std_logic lab=vbn_dac}
C {devices/lab_pin.sym} 80 1000 0 0 {name=l64 sig_type=std_logic lab=vbn_dac}
C {devices/lab_pin.sym} 120 1030 2 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 1000 2 0 {name=l66 sig_type=std_logic lab=vss}
T {MNd 4/1 nf=1: vbn_dac diode, fixed by the trim DAC contract; carries I_R = v(vr)/Rdac from MPm, about 10 uA at tt} 80 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 1000 0 0 {name=Cc model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 970 2 0 {name=l69 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1140 1030 2 0 {name=l70 sig_type=std_logic lab=vss}
T {Cc 16x16 MIM, 0.52 pF: keeps the cascode gate AC-quiet} 1120 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1000 0 0 {name=MP1u
W=24
L=2
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 1030 2 0 {name=l71 sig_type=std_logic lab=vp1u}
C {devices/lab_pin.sym} 1640 1000 0 0 {name=l72 sig_type=std_logic lab=vp1u}
C {devices/lab_pin.sym} 1680 970 2 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 1000 2 0 {name=l74 sig_type=std_logic lab=vdd}
T {MP1u 24/2 nf=12: 1.1 uA PMOS diode in weak inversion; the 1/16 unit then gives about 12 nA} 1640 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1300 0 0 {name=MP1m
W=24
L=2
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1330 2 0 {name=l75 sig_type=std_logic lab=nsub}
C {devices/lab_pin.sym} 80 1300 0 0 {name=l76 sig_type=std_logic lab=vp1u}
C {devices/lab_pin.sym} 120 1270 2 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 1300 2 0 {name=l78 sig_type=std_logic lab=vdd}
T {MP1m 24/2 nf=12: copies 1 uA into the NMOS diode MN1d} 80 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1300 0 0 {name=MN1d
W=16
L=2
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1270 2 0 {name=l79 sig_type=std_logic lab=nsub}
C {devices/lab_pin.sym} 600 1300 0 0 {name=l80 sig_type=std_logic lab=nsub}
C {devices/lab_pin.sym} 640 1330 2 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 1300 2 0 {name=l82 sig_type=std_logic lab=vss}
T {MN1d 16/2 nf=8: 1.1 uA NMOS diode in weak inversion; the 1/16 unit then gives about 11 nA} 600 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1300 0 0 {name=MNrb1
W=1
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 1270 2 0 {name=l83 sig_type=std_logic lab=irb1}
C {devices/lab_pin.sym} 1120 1300 0 0 {name=l84 sig_type=std_logic lab=nsub}
C {devices/lab_pin.sym} 1160 1330 2 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 1300 2 0 {name=l86 sig_type=std_logic lab=vss}
T {MNrb1 1/16: irb1 unit, 10 nA; L=32 for 5 nA, repeat the unit for 20 or 30 nA; saturated above 0.1 V} 1120 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1300 0 0 {name=MPrb2
W=1
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 1330 2 0 {name=l87 sig_type=std_logic lab=irb2}
C {devices/lab_pin.sym} 1640 1300 0 0 {name=l88 sig_type=std_logic lab=vp1u}
C {devices/lab_pin.sym} 1680 1270 2 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 1300 2 0 {name=l90 sig_type=std_logic lab=vdd}
T {MPrb2 1/16: irb2 unit, 10 nA; same rule as MNrb1; needs only about 0.1 V Vsd} 1640 1350 0 0 0.15 0.15 {}
T {Trim unit reference: the loop MNa-MNf holds v(vr) at Vgs(MNa) at 10 uA, so I_R = Vgs/Rdac; with the load resistors' poly, the trim step I_R x RD no longer follows the res corner.} 0 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1600 0 0 {name=MNa
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1570 2 0 {name=ln_aa sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 80 1600 0 0 {name=ln_ab sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 120 1630 2 0 {name=ln_ac sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 1600 2 0 {name=ln_ad sig_type=std_logic lab=vss}
T {MNa 4/1 nf=1: takes MPd's 10 uA; its Vgs, about 0.7 V, is v(vr): a moderate-inversion Vgs that moves little with temperature} 80 1650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 1600 0 0 {name=MNf
W=8
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1570 2 0 {name=ln_fa sig_type=std_logic lab=pdd}
C {devices/lab_pin.sym} 600 1600 0 0 {name=ln_fb sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 640 1630 2 0 {name=ln_fc sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 640 1600 2 0 {name=ln_fd sig_type=std_logic lab=vss}
T {MNf 8/0.5 nf=2 lvt: follower that drives Rdac; lvt so that it still conducts with 0.1 to 0.2 V Vds at 1.62 V} 600 1650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 1600 0 0 {name=MPdd
W=32
L=4
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 1570 2 0 {name=ln_pda sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1640 1600 0 0 {name=ln_pdb sig_type=std_logic lab=pdd}
C {devices/lab_pin.sym} 1680 1630 2 0 {name=ln_pdc sig_type=std_logic lab=pdd}
C {devices/lab_pin.sym} 1680 1600 2 0 {name=ln_pdd sig_type=std_logic lab=vdd}
T {MPdd 32/4 nf=8 lvt: diode for I_R; lvt for MNf's headroom at 1.62 V; L 4 so that the unlike Vsd of MPdd (its Vsg) and MPm (vdd - 0.7 V) costs little} 1640 1650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1900 0 0 {name=MPm
W=32
L=4
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1870 2 0 {name=ln_pma sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 1900 0 0 {name=ln_pmb sig_type=std_logic lab=pdd}
C {devices/lab_pin.sym} 120 1930 2 0 {name=ln_pmc sig_type=std_logic lab=vbn_dac}
C {devices/lab_pin.sym} 120 1900 2 0 {name=ln_pmd sig_type=std_logic lab=vdd}
T {MPm 32/4 nf=8 lvt: 1:1, I_R into the vbn_dac diode MNd} 80 1950 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 1140 1600 0 0 {name=Rdac
W=1
L=1400
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1140 1570 2 0 {name=ln_r1 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 1140 1630 2 0 {name=ln_r2 sig_type=std_logic lab=vss}
T {Rdac 1/1400 poly, about 71 kohm: I_R about 10 uA at tt; the poly of RD, and wider than 0.5 um, since a narrow poly's width offset moves its ratio to RD (W 2) by about 4 pct between res corners} 1120 1650 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 1900 0 0 {name=Cga model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 1870 2 0 {name=ln_c1 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 620 1930 2 0 {name=ln_c2 sig_type=std_logic lab=vss}
T {Cga 8x8 MIM, about 0.13 pF: the loop's dominant pole at ga} 600 1950 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 2200 100 0 0 {name=Rf
W=0.5
L=1000
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2200 70 2 0 {name=lf1 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2200 130 2 0 {name=lf3 sig_type=std_logic lab=vbpf}
T {Rf 0.5/1000 poly, about 110 kohm: feeds only gates, no DC drop; with MCf and the MP1, MP2 gates (about 6 pF) a low-pass near 0.2 MHz on the feeds' gate line vbpf, so the reference chain's noise (MN0, MNp, MPr, 18 times larger at ib1, which flows into the input) is filtered: noise 1.00 to 0.91 uArms worst (ff_hot, full-scale code), 0.75 to 0.68 at tt, code 0 (sign-off noise, schematic)} 2180 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 400 0 0 {name=MCf
W=24
L=16
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 430 2 0 {name=lf5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 400 0 0 {name=lf6 sig_type=std_logic lab=vbpf}
C {devices/lab_pin.sym} 2220 370 2 0 {name=lf7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 400 2 0 {name=lf8 sig_type=std_logic lab=vdd}
T {MCf 24/16 nf=6: MOS capacitor to vdd, gate on vbpf, about 3 pF; with the MP1, MP2 gates its kT/C noise at the feeds' gates is about 25 uV} 2180 450 0 0 0.15 0.15 {}
T {Power-down (pd high = off): every gate line goes to its off rail and iref is sunk to vss, so every current of the macro stops; hold (pd, or Ch below the sensing inverter's threshold) keeps RB1 and RB2 shorted in tia_core while the bias comes up after pd falls} 3000 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -200 0 0 {name=MIpdP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -230 2 0 {name=l_MIpdP_a sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l_MIpdP_g sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 3020 -170 2 0 {name=l_MIpdP_b sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 3020 -200 2 0 {name=l_MIpdP_w sig_type=std_logic lab=vdd}
T {MIpdP 1/0.15: pull-up of the pd inverter (pd_b drives the PMOS pull-ups); static} 2980 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3520 -200 0 0 {name=MIpdN
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3540 -230 2 0 {name=l_MIpdN_a sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 3500 -200 0 0 {name=l_MIpdN_g sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 3540 -170 2 0 {name=l_MIpdN_b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3540 -200 2 0 {name=l_MIpdN_w sig_type=std_logic lab=vss}
T {MIpdN 0.5/0.15: pull-down of the pd inverter; static} 3500 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4040 -200 0 0 {name=MSiref
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4060 -230 2 0 {name=l_MSiref_a sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 4020 -200 0 0 {name=l_MSiref_g sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 4060 -170 2 0 {name=l_MSiref_b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4060 -200 2 0 {name=l_MSiref_w sig_type=std_logic lab=vss}
T {MSiref 2/0.15: in pd sinks the 20 uA reference to vss (about 20 mV), so MN0 and every mirror of iref are off and the pin stays in compliance} 4020 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4560 -200 0 0 {name=MSib1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4580 -230 2 0 {name=l_MSib1_a sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 4540 -200 0 0 {name=l_MSib1_g sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 4580 -170 2 0 {name=l_MSib1_b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4580 -200 2 0 {name=l_MSib1_w sig_type=std_logic lab=vss}
T {MSib1 1/0.15: in pd pulls the feed ib1 (g0) to vss, so the feed's leakage is not mirrored into M1} 4540 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 5080 -200 0 0 {name=MSib2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5100 -230 2 0 {name=l_MSib2_a sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 5060 -200 0 0 {name=l_MSib2_g sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 5100 -170 2 0 {name=l_MSib2_b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5100 -200 2 0 {name=l_MSib2_w sig_type=std_logic lab=vss}
T {MSib2 1/0.15: in pd pulls the feed ib2 (g3) to vss, so M2 and M3 are off} 5060 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 -200 0 0 {name=MSvcas
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5620 -230 2 0 {name=l_MSvcas_a sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 5580 -200 0 0 {name=l_MSvcas_g sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 5620 -170 2 0 {name=l_MSvcas_b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5620 -200 2 0 {name=l_MSvcas_w sig_type=std_logic lab=vss}
T {MSvcas 0.42/0.15: in pd pulls the cascode gate to vss (MPv is off with vbp)} 5580 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 100 0 0 {name=MSbuf
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 70 2 0 {name=l_MSbuf_a sig_type=std_logic lab=vbn_buf}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l_MSbuf_g sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 3020 130 2 0 {name=l_MSbuf_b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 100 2 0 {name=l_MSbuf_w sig_type=std_logic lab=vss}
T {MSbuf 0.42/0.15: in pd pulls the follower tails' gate line to vss} 2980 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3520 100 0 0 {name=MSdac
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3540 70 2 0 {name=l_MSdac_a sig_type=std_logic lab=vbn_dac}
C {devices/lab_pin.sym} 3500 100 0 0 {name=l_MSdac_g sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 3540 130 2 0 {name=l_MSdac_b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3540 100 2 0 {name=l_MSdac_w sig_type=std_logic lab=vss}
T {MSdac 0.42/0.15: in pd pulls the trim units' gate line to vss} 3500 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4040 100 0 0 {name=MSnsub
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4060 70 2 0 {name=l_MSnsub_a sig_type=std_logic lab=nsub}
C {devices/lab_pin.sym} 4020 100 0 0 {name=l_MSnsub_g sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 4060 130 2 0 {name=l_MSnsub_b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4060 100 2 0 {name=l_MSnsub_w sig_type=std_logic lab=vss}
T {MSnsub 0.42/0.15: in pd pulls the gate of the RB1 replica's nA sink to vss} 4020 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4560 100 0 0 {name=MSga
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4580 70 2 0 {name=l_MSga_a sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 4540 100 0 0 {name=l_MSga_g sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 4580 130 2 0 {name=l_MSga_b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4580 100 2 0 {name=l_MSga_w sig_type=std_logic lab=vss}
T {MSga 0.42/0.15: in pd pulls the reference loop's ga to vss, so the loop restarts from zero and the wake bench sees its start-up} 4540 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5080 100 0 0 {name=MPSvbp
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5100 70 2 0 {name=l_MPSvbp_a sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5060 100 0 0 {name=l_MPSvbp_g sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 5100 130 2 0 {name=l_MPSvbp_b sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 5100 100 2 0 {name=l_MPSvbp_w sig_type=std_logic lab=vdd}
T {MPSvbp 1/0.15: in pd pulls the PMOS gate line vbp (and vpc through Rcb) to vdd} 5060 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 400 0 0 {name=MPSvp1u
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 370 2 0 {name=l_MPSvp1u_a sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l_MPSvp1u_g sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 3020 430 2 0 {name=l_MPSvp1u_b sig_type=std_logic lab=vp1u}
C {devices/lab_pin.sym} 3020 400 2 0 {name=l_MPSvp1u_w sig_type=std_logic lab=vdd}
T {MPSvp1u 0.42/0.15: in pd pulls the nA branch's PMOS gate line (RB2 replica source, hold charger) to vdd} 2980 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3520 400 0 0 {name=MPSpdd
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3540 370 2 0 {name=l_MPSpdd_a sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3500 400 0 0 {name=l_MPSpdd_g sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 3540 430 2 0 {name=l_MPSpdd_b sig_type=std_logic lab=pdd}
C {devices/lab_pin.sym} 3540 400 2 0 {name=l_MPSpdd_w sig_type=std_logic lab=vdd}
T {MPSpdd 0.42/0.15: in pd pulls the reference loop's PMOS mirror gate to vdd} 3500 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4560 400 0 0 {name=MPh
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4580 370 2 0 {name=l_MPh_a sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4540 400 0 0 {name=l_MPh_g sig_type=std_logic lab=vp1u}
C {devices/lab_pin.sym} 4580 430 2 0 {name=l_MPh_b sig_type=std_logic lab=tdel}
C {devices/lab_pin.sym} 4580 400 2 0 {name=l_MPh_w sig_type=std_logic lab=vdd}
T {MPh 2/2: one finger of MP1u (24/2 nf=12), about 0.1 uA of the reference into Ch once pd falls; long L keeps it a source up to tdel near 1 V} 4540 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 5080 400 0 0 {name=MNhr
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5100 370 2 0 {name=l_MNhr_a sig_type=std_logic lab=tdel}
C {devices/lab_pin.sym} 5060 400 0 0 {name=l_MNhr_g sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 5100 430 2 0 {name=l_MNhr_b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5100 400 2 0 {name=l_MNhr_w sig_type=std_logic lab=vss}
T {MNhr 0.42/0.15: discharges Ch while pd is high} 5060 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 400 0 0 {name=MPh1
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5620 370 2 0 {name=l_MPh1_a sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5580 400 0 0 {name=l_MPh1_g sig_type=std_logic lab=tdel}
C {devices/lab_pin.sym} 5620 430 2 0 {name=l_MPh1_b sig_type=std_logic lab=hold1}
C {devices/lab_pin.sym} 5620 400 2 0 {name=l_MPh1_w sig_type=std_logic lab=vdd}
T {MPh1 0.42/1: senses Ch; long L keeps the crowbar current of its slow ramp to a few uA} 5580 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 700 0 0 {name=MNh1
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 670 2 0 {name=l_MNh1_a sig_type=std_logic lab=hold1}
C {devices/lab_pin.sym} 2980 700 0 0 {name=l_MNh1_g sig_type=std_logic lab=tdel}
C {devices/lab_pin.sym} 3020 730 2 0 {name=l_MNh1_b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 700 2 0 {name=l_MNh1_w sig_type=std_logic lab=vss}
T {MNh1 0.42/1: senses Ch with MPh1; threshold about vdd/2} 2980 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3520 700 0 0 {name=MPh2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3540 670 2 0 {name=l_MPh2_a sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3500 700 0 0 {name=l_MPh2_g sig_type=std_logic lab=hold1}
C {devices/lab_pin.sym} 3540 730 2 0 {name=l_MPh2_b sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 3540 700 2 0 {name=l_MPh2_w sig_type=std_logic lab=vdd}
T {MPh2 1/0.15: squares the sensed edge into hold_b} 3500 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4040 700 0 0 {name=MNh2
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4060 670 2 0 {name=l_MNh2_a sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 4020 700 0 0 {name=l_MNh2_g sig_type=std_logic lab=hold1}
C {devices/lab_pin.sym} 4060 730 2 0 {name=l_MNh2_b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4060 700 2 0 {name=l_MNh2_w sig_type=std_logic lab=vss}
T {MNh2 0.5/0.15: with MPh2} 4020 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4560 700 0 0 {name=MPh3
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4580 670 2 0 {name=l_MPh3_a sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4540 700 0 0 {name=l_MPh3_g sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 4580 730 2 0 {name=l_MPh3_b sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 4580 700 2 0 {name=l_MPh3_w sig_type=std_logic lab=vdd}
T {MPh3 1/0.15: drives hold (the RB switches' NMOS gates)} 4540 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 5080 700 0 0 {name=MNh3
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5100 670 2 0 {name=l_MNh3_a sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 5060 700 0 0 {name=l_MNh3_g sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 5100 730 2 0 {name=l_MNh3_b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5100 700 2 0 {name=l_MNh3_w sig_type=std_logic lab=vss}
T {MNh3 0.5/0.15: with MPh3} 5060 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 2200 0 0 {name=Ch model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 2170 0 1 {name=l_Ch_t sig_type=std_logic lab=tdel}
C {devices/lab_pin.sym} 3000 2230 0 1 {name=l_Ch_b sig_type=std_logic lab=vss}
T {Ch 17x17 MIM, about 0.6 pF: hold lasts C Vth / I, about 5 us at tt for 0.1 uA and a threshold near vdd/2 (3 to 10 us budgeted at every corner)} 3040 2190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 2400 0 0 {name=MSRf
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 2370 2 0 {name=l_MSRf_a sig_type=std_logic lab=vbpf}
C {devices/lab_pin.sym} 2980 2400 0 0 {name=l_MSRf_g sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 3020 2430 2 0 {name=l_MSRf_b sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3020 2400 2 0 {name=l_MSRf_w sig_type=std_logic lab=vss}
T {MSRf 1/0.15 lvt: shorts the feed filter Rf while hold is high (in pd it passes vbp's pull-up to vbpf; a PMOS pull-up of its own on vbpf leaked about 10 nA at ff_hot, 1 mV across Rf, which moved the feeds when hold fell), so ib1 and ib2 settle with vbp in well under 1 us instead of the filter's several time constants (at ss_hot vbpf was still moving 1 mV when hold fell, and RB1 took that step out over tens of us); lvt, since vbp sits 0.6 to 1.1 V up} 2980 2450 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 2700 0 0 {name=Cvpc model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 2670 0 1 {name=l_Cvpc_t sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 3000 2730 0 1 {name=l_Cvpc_b sig_type=std_logic lab=vdd}
T {Cvpc 31x31 MIM, about 2 pF: holds the cascode gate vpc to vdd at high frequency, so x1 and x2 follow the supply and MP1, MP2's drain junctions pass no ripple into the feeds (with the cascodes' own wells: 1 GHz supply rejection from -8 to -15 dB at tt, schematic)} 3040 2690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -400 0 0 {name=MN0c
L=1
W=32
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l_MN0c_d sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l_MN0c_g sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l_MN0c_s sig_type=std_logic lab=xn0}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l_MN0c_b sig_type=std_logic lab=vss}
T {MN0c 32/1 nf=8 lvt: cascode of the iref diode, gate on iref: MN0's Vds is Vgs(MN0) - Vgs(MN0c), about 0.1 V, the same as MNp's under MNpc} 190 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 -400 0 0 {name=MNpc
L=1
W=32
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -430 0 1 {name=l_MNpc_d sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 600 -400 0 0 {name=l_MNpc_g sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 640 -370 0 1 {name=l_MNpc_s sig_type=std_logic lab=xnp}
C {devices/lab_pin.sym} 640 -400 0 1 {name=l_MNpc_b sig_type=std_logic lab=vss}
T {MNpc 32/1 nf=8 lvt: cascode of MNp on iref (a low-voltage cascode: vpc sits only 0.25 to 0.3 V above vss at ss_cold, so the cascode's gate is MN0's own)} 710 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 -400 0 0 {name=MN1uc
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 -430 0 1 {name=l_MN1uc_d sig_type=std_logic lab=vp1u}
C {devices/lab_pin.sym} 1640 -400 0 0 {name=l_MN1uc_g sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1680 -370 0 1 {name=l_MN1uc_s sig_type=std_logic lab=xn1u}
C {devices/lab_pin.sym} 1680 -400 0 1 {name=l_MN1uc_b sig_type=std_logic lab=vss}
T {MN1uc 2/1 lvt: cascode of MN1u, the same as MN0c, so that the nA branch keeps its 1/16 ratio} 1750 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1000 0 0 {name=MPv
L=0.5
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 970 0 1 {name=l_MPv_d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 1000 0 0 {name=l_MPv_g sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 640 1030 0 1 {name=l_MPv_s sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 640 1000 0 1 {name=l_MPv_b sig_type=std_logic lab=vdd}
T {MPv 16/0.5 nf=4: 10 uA (half of MPr) into the vcas stack; a current, not a resistor from the supply, so vcas, Mc2's gate line, does not follow vdd; it needs about 0.15 V of Vsd at ss_cold} 710 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1200 0 0 {name=MPv1
L=0.5
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1170 0 1 {name=l_MPv1_d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 1200 0 0 {name=l_MPv1_g sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 640 1230 0 1 {name=l_MPv1_s sig_type=std_logic lab=vcas1}
C {devices/lab_pin.sym} 640 1200 0 1 {name=l_MPv1_b sig_type=std_logic lab=vdd}
T {MPv1 16/0.5 nf=4: 10 uA (half of MPr) through Rls into ib1, so that vcas1 = v(ib1) + 10 uA x Rls: Mc1's gate line follows v(in) (ib1 is v(in) plus M0's Vgs at a fixed current), photocurrent and temperature included} 710 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 1140 1200 0 0 {name=Rls
W=0.5
L=204
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1140 1170 2 0 {name=l_Rls_a sig_type=std_logic lab=vcas1}
C {devices/lab_pin.sym} 1140 1230 2 0 {name=l_Rls_b sig_type=std_logic lab=ib1}
T {Rls 0.5/204 poly (about 20 kohm): the level shift of vcas1 above ib1 (0.3 V at 10 uA); with M0's Vgs less Mc1's it sets M1's Vds, 0.33 to 0.40 V over the corners, dark and at 300 uA (dark bench, schematic)} 1160 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1200 0 0 {name=Cv1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1640 1170 2 0 {name=l_Cv1_a sig_type=std_logic lab=vcas1}
C {devices/lab_pin.sym} 1640 1230 2 0 {name=l_Cv1_b sig_type=std_logic lab=vss}
T {Cv1 20x20 MIM, 0.8 pF: keeps vcas1 quiet against Mc1's Cgd from dp; with Rls a pole near 10 MHz, above which M1's Vds no longer follows v(in)} 1660 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1400 0 0 {name=MPv2
L=0.5
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1370 0 1 {name=l_MPv2_d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 1400 0 0 {name=l_MPv2_g sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 640 1430 0 1 {name=l_MPv2_s sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 640 1400 0 1 {name=l_MPv2_b sig_type=std_logic lab=vdd}
T {MPv2 16/0.5 nf=4: the same 10 uA into ib2, so that M3 gets what M0 gets from MPv1 through Rls and the two halves stay balanced (feed_match)} 710 1380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 1400 0 0 {name=MNd2
L=0.5
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 1370 0 1 {name=l_MNd2_d sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 1120 1400 0 0 {name=l_MNd2_g sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 1160 1430 0 1 {name=l_MNd2_s sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 1160 1400 0 1 {name=l_MNd2_b sig_type=std_logic lab=vss}
T {MNd2 16/0.5 nf=4 lvt: a diode under MPv2 that lifts its drain by an lvt Vgs, to within 0.05 V of MPv1's drain (ib1 + 10 uA x Rls) over the corners, so that both sources see one Vsd and deliver one current (feed_match)} 1230 1380 0 0 0.15 0.15 {}
