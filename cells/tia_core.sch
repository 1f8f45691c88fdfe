v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -800 0 0 {name=p1 lab=in}
C {devices/iopin.sym} 40 -760 0 0 {name=p2 lab=dp}
C {devices/iopin.sym} 40 -720 0 0 {name=p3 lab=dn}
C {devices/iopin.sym} 40 -680 0 0 {name=p4 lab=ib1}
C {devices/iopin.sym} 40 -640 0 0 {name=p5 lab=ib2}
C {devices/iopin.sym} 40 -600 0 0 {name=p6 lab=irb1}
C {devices/iopin.sym} 40 -560 0 0 {name=p7 lab=irb2}
C {devices/iopin.sym} 40 -520 0 0 {name=p8 lab=vcas}
C {devices/iopin.sym} 40 -320 0 0 {name=p13 lab=vcas1}
C {devices/iopin.sym} 40 -480 0 0 {name=p11 lab=hold}
C {devices/iopin.sym} 40 -440 0 0 {name=p12 lab=hold_b}
C {devices/iopin.sym} 40 -400 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} 40 -360 0 0 {name=p10 lab=vss}
T {tia_core: gm-boosted common-gate (M1) / cascoded common-source (M2) input core; floating-mirror bias through subthreshold MOS resistors RB1, RB2} 40 -880 0 0 0.15 0.15 {}
T {Random dark offset: the M0 to M3 mirrors carry most of its variance (shares at the 5 um fingers of the earlier core: M3 7.8, M2 7.4, M0 7.2, M1 5.6, RD1 and RD2 3.3 mV each, schematic, ss_cold); their gate area is 1.44 times that core's (W and L each 1.2 times), for a 17 mV budget of the pooled sigma of three 30-sample deals (row offset_sigma, at most 20 mV a deal). The core carries no estimated wire loads: it is drawn (layout/tia_core.tcl) and every bench simulates its extraction} 40 -860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -760 0 0 {name=M1
L=0.3
W=120
nf=20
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
C {devices/lab_pin.sym} 320 -790 0 1 {name=l1 sig_type=std_logic lab=xm1}
C {devices/lab_pin.sym} 280 -760 0 0 {name=l2 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 320 -730 0 1 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 -760 0 1 {name=l4 sig_type=std_logic lab=vss}
T {M1 120/0.3 nf=20: common gate, gm about 10 mS at 0.6 mA; L 0.3 and 6 um fingers give 1.44 times the gate area of 95/0.25 (a 1.2 times smaller Vt sigma) at the same W/L; 20 fingers to M0 12 (1.67:1) with M1's Vds at 0.33 to 0.40 V under Mc1, below M0's Vgs: the dark offset reads -5.9 to +17.9 mV over the corners (dark, merged extraction), inside the trim range} 390 -780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -620 0 0 {name=M0
L=0.3
W=72
nf=12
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
C {devices/lab_pin.sym} 320 -650 0 1 {name=l5 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 280 -620 0 0 {name=l6 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 320 -590 0 1 {name=l7 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 -620 0 1 {name=l8 sig_type=std_logic lab=vss}
T {M0 72/0.3 nf=12: diode of the floating mirror, 0.36 mA, same L and 6 um fingers as M1; its size costs little at the input (its gate follows in)} 390 -640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 300 -480 0 0 {name=Rs
W=2
L=8.6
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -510 0 1 {name=l9 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 300 -450 0 1 {name=l10 sig_type=std_logic lab=vss}
T {Rs 2/8.6 (about 215 ohm): carries I1 + I0 (0.97 mA dark): V(in) 0.20 V dark, 0.26 V at 300 uA (tt, schematic); lowered from 285 ohm so that M1 and its cascode Mc1 both keep their Vds at ss_hot, 300 uA and full-scale code (headroom_m1, headroom_mc1); 1/Rs is 4.7 mS of the input conductance (Zt 0.7 dB lower and f_hi 12 pct higher than at 285 ohm, schematic); W 2 carries 1.3 mA} 390 -500 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 300 -340 0 0 {name=RD1
W=4
L=63.9
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -370 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -310 0 1 {name=l12 sig_type=std_logic lab=dp}
T {RD1 4/63.9 (780 ohm): gain against the dp pole (780 ohm x 92 fF, 2.2 GHz); 0.47 V drop; four times the area of 2/31.5 for half its sigma R/R (0.75 %), a 3.3 mV share of the random offset each instead of 6.6; L 63.9 keeps the value (width offset 0.056 um), so the trim LSB and range stay} 390 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 300 -200 0 0 {name=RD2
W=4
L=63.9
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -230 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -170 0 1 {name=l14 sig_type=std_logic lab=dn}
T {RD2 4/63.9: equal to RD1 so the dark offset is set by I1 - I2 only} 390 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -60 0 0 {name=Cc1 model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -90 0 1 {name=l15 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l16 sig_type=std_logic lab=in}
T {Cc1 39x39 MIM (3.1 pF): couples in to g2, A = Cc/(Cc+Cp) at least 0.9 (core_ac coupling); grown from 35.2 um with M2's gate area, whose Cgs is most of Cp; bottom plate on in keeps its parasitic off g2} 390 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 80 0 0 {name=Cc2 model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 50 0 1 {name=l17 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 300 110 0 1 {name=l18 sig_type=std_logic lab=vss}
T {Cc2 39x39 MIM (3.1 pF): AC ground of the M1 gate above f_lo; bottom plate on vss; the same size as Cc1 so that the two MIMs sit side by side as one cell drawn twice (more is harmless here: it only lowers f_lo)} 390 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -760 0 0 {name=M2
L=0.2
W=120
nf=20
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
C {devices/lab_pin.sym} 1420 -790 0 1 {name=l19 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1380 -760 0 0 {name=l20 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1420 -730 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -760 0 1 {name=l22 sig_type=std_logic lab=vss}
T {M2 120/0.2 nf=20: common source, gm about 9 mS at 0.6 mA; L 0.2 and 6 um fingers for 1.44 times the gate area per finger of 5/0.17; 20 fingers to M3 12 (1.67:1) give I2 = I1 at Vds2 about 0.47 V, below Vgs3} 1490 -780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -620 0 0 {name=Mc2
L=0.15
W=60
nf=12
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
C {devices/lab_pin.sym} 1420 -650 0 1 {name=l23 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1380 -620 0 0 {name=l24 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1420 -590 0 1 {name=l25 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1420 -620 0 1 {name=l26 sig_type=std_logic lab=vss}
T {Mc2 60/0.15 nf=12: cascode, hides Cgd2 (Miller) and ro2; minimum L, 60 um: wider lowers its Vgs but its Cgs and Csb on x cost bandwidth} 1490 -640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -480 0 0 {name=M3
L=0.2
W=72
nf=12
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
C {devices/lab_pin.sym} 1420 -510 0 1 {name=l27 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 1380 -480 0 0 {name=l28 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 1420 -450 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -480 0 1 {name=l30 sig_type=std_logic lab=vss}
T {M3 72/0.2 nf=12: diode of the M2 mirror, 0.36 mA, same L and 6 um fingers as M2; it sits behind RB2, so its size costs no Cp} 1490 -500 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -340 0 0 {name=MRB1
L=0.5
W=3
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
C {devices/lab_pin.sym} 1420 -310 0 1 {name=l31 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1380 -340 0 0 {name=l32 sig_type=std_logic lab=irb1}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l33 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 1420 -340 0 1 {name=l34 sig_type=std_logic lab=ib1}
T {MRB1 3/0.5: RB1, subthreshold PMOS resistor in its own n-well on ib1 (g0); 1.6 MOhm at 20 nA; W 3 L 0.5 lowers its Vt so irb1 stays 0.29 V or more above vss} 1490 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MRB1R
L=0.5
W=3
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
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l35 sig_type=std_logic lab=irb1}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l36 sig_type=std_logic lab=irb1}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l37 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l38 sig_type=std_logic lab=ib1}
T {MRB1R 3/0.5: replica diode of RB1, same size, same well; its nA returns to ib1, not through RB1} 1490 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -60 0 0 {name=MRB2
L=0.5
W=3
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
C {devices/lab_pin.sym} 1420 -90 0 1 {name=l39 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1380 -60 0 0 {name=l40 sig_type=std_logic lab=irb2}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l41 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 1420 -60 0 1 {name=l42 sig_type=std_logic lab=vss}
T {MRB2 3/0.5: RB2, subthreshold NMOS resistor from g3 (ib2) to g2; 1.6 MOhm at 20 nA, f_lo about 10 kHz with Cc1 + Cp} 1490 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 80 0 0 {name=MRB2R
L=0.5
W=3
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
C {devices/lab_pin.sym} 1420 50 0 1 {name=l43 sig_type=std_logic lab=irb2}
C {devices/lab_pin.sym} 1380 80 0 0 {name=l44 sig_type=std_logic lab=irb2}
C {devices/lab_pin.sym} 1420 110 0 1 {name=l45 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 1420 80 0 1 {name=l46 sig_type=std_logic lab=vss}
T {MRB2R 3/0.5: replica diode of RB2, same size; its nA returns to ib2; irb2 stays 0.17 V or more below vdd} 1490 60 0 0 0.15 0.15 {}
T {Hold switches: while hold is high (pd, and 3 to 10 us after pd falls) RB1 and RB2 are shorted, so g1 and g2 follow g0 and g3 as the bias comes up and Cc1, Cc2 need not charge through RB's nA} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MSR1N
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
C {devices/lab_pin.sym} 320 270 2 0 {name=l_MSR1N_a sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 280 300 0 0 {name=l_MSR1N_g sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 320 330 2 0 {name=l_MSR1N_b sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 320 300 2 0 {name=l_MSR1N_w sig_type=std_logic lab=vss}
T {MSR1N 0.42/0.15: NMOS half of RB1's hold switch (g0 to g1); passes g0 near vss in pd and while the bias starts; minimum W for about 0.5 fC of charge at g1} 280 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 300 0 0 {name=MSR1P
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 270 2 0 {name=l_MSR1P_a sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 800 300 0 0 {name=l_MSR1P_g sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 840 330 2 0 {name=l_MSR1P_b sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 840 300 2 0 {name=l_MSR1P_w sig_type=std_logic lab=ib1}
T {MSR1P 2/0.15: PMOS half of RB1's hold switch, in RB1's own n-well on g0: it passes g0 at 1.0 to 1.25 V at the slow corners, where the NMOS alone is off (design review R8); 2 um so that g1 (Cc2, 3 pF) has caught up with g0 when hold falls: at 0.42 um it lagged 0.7 mV at ss_cold with Rs 215 ohm and the outputs took RB1's slow recovery (wake over 38 us)} 800 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 300 0 0 {name=MSR2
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
C {devices/lab_pin.sym} 1360 270 2 0 {name=l_MSR2_a sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l_MSR2_g sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1360 330 2 0 {name=l_MSR2_b sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 1360 300 2 0 {name=l_MSR2_w sig_type=std_logic lab=vss}
T {MSR2 1/0.15 lvt: RB2's hold switch (g3 to g2); g3 sits near 0.85 V at ss_cold, where a standard NMOS with 1.62 V on its gate is at threshold and left g2 0.11 V high after the input's rise kicked it through Cc1 (wake 38 us); lvt keeps it on; off capacitance about 1 fF at g2} 1320 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -900 0 0 {name=Mc1
L=0.15
W=120
nf=24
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
C {devices/lab_pin.sym} 320 -930 0 1 {name=l_Mc1_d sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 280 -900 0 0 {name=l_Mc1_g sig_type=std_logic lab=vcas1}
C {devices/lab_pin.sym} 320 -870 0 1 {name=l_Mc1_s sig_type=std_logic lab=xm1}
C {devices/lab_pin.sym} 320 -900 0 1 {name=l_Mc1_b sig_type=std_logic lab=vss}
T {Mc1 120/0.15 nf=24 lvt: cascode of M1, so that dp, which follows vdd through RD1, no longer moves I1 (supply rejection); its gate line vcas1 is v(ib1) plus 10 uA through Rls (bias_tree), so M1's Vds follows v(in) with light and temperature (0.33 to 0.40 V, headroom_m1); lvt for a low Vgs under a gate line that must stay below vddb; wide for a low Vdsat, and its Cgs and Csb sit on xm1, not on in} 390 -920 0 0 0.15 0.15 {}
