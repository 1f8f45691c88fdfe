v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_dac: 5 bit + sign offset trim, binary NMOS current sinks steered onto dp or dn} 0 -1000 0 0 0.3 0.3 {}
T {Unit sink 3.15/1 mirrors the 4/1 vbn_dac diode, which carries bias_tree's Vgs/Rdac (about 10 uA at tt): Iu about 7.7 uA; the LSB, Iu x RD x 0.87, keeps the res corner out. LSB 4.84 to 5.70 mV, range 144.7 mV or more each sign over the five corners and three crossings (dac_steps, schematic, signoff sim and make crossings).} 0 -960 0 0 0.2 0.2 {}
T {Each bit k: 2^k repeated unit instances (own mismatch draw each) into node xk; MAk (gate mk) passes them to sh,} 0 -930 0 0 0.2 0.2 {}
T {MBk (gate mk_b) dumps them into vdd when the bit is off, so every unit stays biased. Sign pair: s=1 sinks sh at dp (outp down).} 0 -900 0 0 0.2 0.2 {}
T {Only MSP and MSN drains sit on dp and dn. The on path is in triode at low dp, so sh and the bit nodes show through it:} 0 -870 0 0 0.2 0.2 {}
T {switch channels are kept small (<= 15 fF at dp/dn at full code, dp 0.84 V, ss 100 C); the cost is 0.27 V left on x4 there.} 0 -840 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -780 0 0 {name=p1 lab=dp}
C {devices/iopin.sym} 0 -750 0 0 {name=p2 lab=dn}
C {devices/iopin.sym} 0 -720 0 0 {name=p3 lab=m0}
C {devices/iopin.sym} 0 -690 0 0 {name=p4 lab=m1}
C {devices/iopin.sym} 0 -660 0 0 {name=p5 lab=m2}
C {devices/iopin.sym} 0 -630 0 0 {name=p6 lab=m3}
C {devices/iopin.sym} 0 -600 0 0 {name=p7 lab=m4}
C {devices/iopin.sym} 0 -570 0 0 {name=p8 lab=s}
C {devices/iopin.sym} 0 -540 0 0 {name=p9 lab=vbn_dac}
C {devices/iopin.sym} 0 -510 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} 0 -480 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -740 0 0 {name=MPI0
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
C {devices/lab_pin.sym} 420 -710 0 1 {name=l1 sig_type=std_logic lab=m0_b}
C {devices/lab_pin.sym} 420 -770 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -740 0 0 {name=l3 sig_type=std_logic lab=m0}
C {devices/lab_pin.sym} 420 -740 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {MPI0 1/0.15: static local inverter, pull-up for m0_b} 510 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -620 0 0 {name=MNI0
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
C {devices/lab_pin.sym} 420 -650 0 1 {name=l5 sig_type=std_logic lab=m0_b}
C {devices/lab_pin.sym} 420 -590 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -620 0 0 {name=l7 sig_type=std_logic lab=m0}
C {devices/lab_pin.sym} 420 -620 0 1 {name=l8 sig_type=std_logic lab=vss}
T {MNI0 0.5/0.15: near-minimum pull-down, static} 510 -640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -740 0 0 {name=MPI1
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
C {devices/lab_pin.sym} 920 -710 0 1 {name=l9 sig_type=std_logic lab=m1_b}
C {devices/lab_pin.sym} 920 -770 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -740 0 0 {name=l11 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 920 -740 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {MPI1 1/0.15: static local inverter, pull-up for m1_b} 1010 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -620 0 0 {name=MNI1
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
C {devices/lab_pin.sym} 920 -650 0 1 {name=l13 sig_type=std_logic lab=m1_b}
C {devices/lab_pin.sym} 920 -590 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 -620 0 0 {name=l15 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 920 -620 0 1 {name=l16 sig_type=std_logic lab=vss}
T {MNI1 0.5/0.15: near-minimum pull-down, static} 1010 -640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -740 0 0 {name=MPI2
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
C {devices/lab_pin.sym} 1420 -710 0 1 {name=l17 sig_type=std_logic lab=m2_b}
C {devices/lab_pin.sym} 1420 -770 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -740 0 0 {name=l19 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1420 -740 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {MPI2 1/0.15: static local inverter, pull-up for m2_b} 1510 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -620 0 0 {name=MNI2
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
C {devices/lab_pin.sym} 1420 -650 0 1 {name=l21 sig_type=std_logic lab=m2_b}
C {devices/lab_pin.sym} 1420 -590 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 -620 0 0 {name=l23 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1420 -620 0 1 {name=l24 sig_type=std_logic lab=vss}
T {MNI2 0.5/0.15: near-minimum pull-down, static} 1510 -640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -740 0 0 {name=MPI3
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
C {devices/lab_pin.sym} 1920 -710 0 1 {name=l25 sig_type=std_logic lab=m3_b}
C {devices/lab_pin.sym} 1920 -770 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 -740 0 0 {name=l27 sig_type=std_logic lab=m3}
C {devices/lab_pin.sym} 1920 -740 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {MPI3 1/0.15: static local inverter, pull-up for m3_b} 2010 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -620 0 0 {name=MNI3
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
C {devices/lab_pin.sym} 1920 -650 0 1 {name=l29 sig_type=std_logic lab=m3_b}
C {devices/lab_pin.sym} 1920 -590 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1880 -620 0 0 {name=l31 sig_type=std_logic lab=m3}
C {devices/lab_pin.sym} 1920 -620 0 1 {name=l32 sig_type=std_logic lab=vss}
T {MNI3 0.5/0.15: near-minimum pull-down, static} 2010 -640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -740 0 0 {name=MPI4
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
C {devices/lab_pin.sym} 2420 -710 0 1 {name=l33 sig_type=std_logic lab=m4_b}
C {devices/lab_pin.sym} 2420 -770 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 -740 0 0 {name=l35 sig_type=std_logic lab=m4}
C {devices/lab_pin.sym} 2420 -740 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {MPI4 1/0.15: static local inverter, pull-up for m4_b} 2510 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -620 0 0 {name=MNI4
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
C {devices/lab_pin.sym} 2420 -650 0 1 {name=l37 sig_type=std_logic lab=m4_b}
C {devices/lab_pin.sym} 2420 -590 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 -620 0 0 {name=l39 sig_type=std_logic lab=m4}
C {devices/lab_pin.sym} 2420 -620 0 1 {name=l40 sig_type=std_logic lab=vss}
T {MNI4 0.5/0.15: near-minimum pull-down, static} 2510 -640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -740 0 0 {name=MPIS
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
C {devices/lab_pin.sym} 2920 -710 0 1 {name=l41 sig_type=std_logic lab=s_b}
C {devices/lab_pin.sym} 2920 -770 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2880 -740 0 0 {name=l43 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 2920 -740 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {MPIS 1/0.15: static local inverter, pull-up for s_b} 3010 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -620 0 0 {name=MNIS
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
C {devices/lab_pin.sym} 2920 -650 0 1 {name=l45 sig_type=std_logic lab=s_b}
C {devices/lab_pin.sym} 2920 -590 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2880 -620 0 0 {name=l47 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 2920 -620 0 1 {name=l48 sig_type=std_logic lab=vss}
T {MNIS 0.5/0.15: near-minimum pull-down, static} 3010 -640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -440 0 0 {name=MSP
W=2
L=0.15
nf=2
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
C {devices/lab_pin.sym} 420 -470 0 1 {name=l49 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l50 sig_type=std_logic lab=sh}
C {devices/lab_pin.sym} 380 -440 0 0 {name=l51 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 420 -440 0 1 {name=l52 sig_type=std_logic lab=vss}
T {MSP 2/0.15 nf=2: 217 uA full scale drops 0.48 V at dp 0.84 V ss 100 C (x4 0.27 V > vdsat 0.16 V); wider shows more sh charge at dp} 510 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -440 0 0 {name=MSN
W=2
L=0.15
nf=2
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
C {devices/lab_pin.sym} 1720 -470 0 1 {name=l53 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1720 -410 0 1 {name=l54 sig_type=std_logic lab=sh}
C {devices/lab_pin.sym} 1680 -440 0 0 {name=l55 sig_type=std_logic lab=s_b}
C {devices/lab_pin.sym} 1720 -440 0 1 {name=l56 sig_type=std_logic lab=vss}
T {MSN 2/0.15 nf=2: mirror of MSP for s=0 (sinks at dn)} 1810 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MA0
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
C {devices/lab_pin.sym} 420 -330 0 1 {name=l57 sig_type=std_logic lab=sh}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l58 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l59 sig_type=std_logic lab=m0}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l60 sig_type=std_logic lab=vss}
T {MA0 0.42/0.15: on switch for 7 uA, near minimum: its channel shows at dp when on} 510 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -180 0 0 {name=MB0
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
C {devices/lab_pin.sym} 420 -210 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l62 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 380 -180 0 0 {name=l63 sig_type=std_logic lab=m0_b}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l64 sig_type=std_logic lab=vss}
T {MB0 0.42/0.15: dump to vdd when off, x0 ~ vdd - 0.7 V like the on side} 510 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -300 0 0 {name=MA1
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
C {devices/lab_pin.sym} 1070 -330 0 1 {name=l65 sig_type=std_logic lab=sh}
C {devices/lab_pin.sym} 1070 -270 0 1 {name=l66 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1030 -300 0 0 {name=l67 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 1070 -300 0 1 {name=l68 sig_type=std_logic lab=vss}
T {MA1 0.42/0.15: on switch for 14 uA, near minimum: its channel shows at dp when on} 1160 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -180 0 0 {name=MB1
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
C {devices/lab_pin.sym} 1070 -210 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1070 -150 0 1 {name=l70 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1030 -180 0 0 {name=l71 sig_type=std_logic lab=m1_b}
C {devices/lab_pin.sym} 1070 -180 0 1 {name=l72 sig_type=std_logic lab=vss}
T {MB1 0.42/0.15: dump to vdd when off, x1 ~ vdd - 0.7 V like the on side} 1160 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -300 0 0 {name=MA2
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
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l73 sig_type=std_logic lab=sh}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l74 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l75 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l76 sig_type=std_logic lab=vss}
T {MA2 0.5/0.15: on switch for 28 uA, near minimum: its channel shows at dp when on} 1810 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -180 0 0 {name=MB2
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
C {devices/lab_pin.sym} 1720 -210 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 -150 0 1 {name=l78 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1680 -180 0 0 {name=l79 sig_type=std_logic lab=m2_b}
C {devices/lab_pin.sym} 1720 -180 0 1 {name=l80 sig_type=std_logic lab=vss}
T {MB2 0.5/0.15: dump to vdd when off, x2 ~ vdd - 0.7 V like the on side} 1810 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2350 -300 0 0 {name=MA3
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
C {devices/lab_pin.sym} 2370 -330 0 1 {name=l81 sig_type=std_logic lab=sh}
C {devices/lab_pin.sym} 2370 -270 0 1 {name=l82 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 2330 -300 0 0 {name=l83 sig_type=std_logic lab=m3}
C {devices/lab_pin.sym} 2370 -300 0 1 {name=l84 sig_type=std_logic lab=vss}
T {MA3 1/0.15: on switch for 56 uA, near minimum: its channel shows at dp when on} 2460 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2350 -180 0 0 {name=MB3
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
C {devices/lab_pin.sym} 2370 -210 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2370 -150 0 1 {name=l86 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 2330 -180 0 0 {name=l87 sig_type=std_logic lab=m3_b}
C {devices/lab_pin.sym} 2370 -180 0 1 {name=l88 sig_type=std_logic lab=vss}
T {MB3 1/0.15: dump to vdd when off, x3 ~ vdd - 0.7 V like the on side} 2460 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -300 0 0 {name=MA4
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
C {devices/lab_pin.sym} 3020 -330 0 1 {name=l89 sig_type=std_logic lab=sh}
C {devices/lab_pin.sym} 3020 -270 0 1 {name=l90 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 2980 -300 0 0 {name=l91 sig_type=std_logic lab=m4}
C {devices/lab_pin.sym} 3020 -300 0 1 {name=l92 sig_type=std_logic lab=vss}
T {MA4 2/0.15: on switch for 112 uA, near minimum: its channel shows at dp when on} 3110 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -180 0 0 {name=MB4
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
C {devices/lab_pin.sym} 3020 -210 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 -150 0 1 {name=l94 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 2980 -180 0 0 {name=l95 sig_type=std_logic lab=m4_b}
C {devices/lab_pin.sym} 3020 -180 0 1 {name=l96 sig_type=std_logic lab=vss}
T {MB4 2/0.15: dump to vdd when off, x4 ~ vdd - 0.7 V like the on side} 3110 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -20 0 0 {name=MU0_0
W=3.15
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
C {devices/lab_pin.sym} 420 -50 0 1 {name=l97 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 420 10 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -20 0 0 {name=l99 sig_type=std_logic lab=vbn_dac}
C {devices/lab_pin.sym} 420 -20 0 1 {name=l100 sig_type=std_logic lab=vss}
T {MU0_0 3.15/1: unit about 7.8 uA from the 4/1 diode, L=1 to match; W sets the LSB (range 140 mV at ff cold, LSB under 6 mV at ss hot)} 510 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MU1_0
W=3.15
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
C {devices/lab_pin.sym} 420 90 0 1 {name=l101 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 420 150 0 1 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 120 0 0 {name=l103 sig_type=std_logic lab=vbn_dac}
C {devices/lab_pin.sym} 420 120 0 1 {name=l104 sig_type=std_logic lab=vss}
T {MU1_0 3.15/1: unit about 7.8 uA from the 4/1 diode, L=1 to match; W sets the LSB (range 140 mV at ff cold, LSB under 6 mV at ss hot)} 510 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 120 0 0 {name=MU1_1
W=3.15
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
C {devices/lab_pin.sym} 920 90 0 1 {name=l105 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 920 150 0 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 120 0 0 {name=l107 sig_type=std_logic lab=vbn_dac}
C {devices/lab_pin.sym} 920 120 0 1 {name=l108 sig_type=std_logic lab=vss}
T {MU1_1 3.15/1: unit about 7.8 uA from the 4/1 diode, L=1 to match; W sets the LSB (range 140 mV at ff cold, LSB under 6 mV at ss hot)} 1010 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=MU2_0
W=3.15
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
C {devices/lab_pin.sym} 420 230 0 1 {name=l109 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 420 290 0 1 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 260 0 0 {name=l111 sig_type=std_logic lab=vbn_dac}
C {devices/lab_pin.sym} 420 260 0 1 {name=l112 sig_type=std_logic lab=vss}
T {MU2_0 3.15/1: unit about 7.8 uA from the 4/1 diode, L=1 to match; W sets the LSB (range 140 mV at ff cold, LSB under 6 mV at ss hot)} 510 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MU2_1
W=3.15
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
C {devices/lab_pin.sym} 920 230 0 1 {name=l113 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 920 290 0 1 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 260 0 0 {name=l115 sig_type=std_logic lab=vbn_dac}
C {devices/lab_pin.sym} 920 260 0 1 {name=l116 sig_type=std_logic lab=vss}
T {MU2_1 3.15/1: unit about 7.8 uA from the 4/1 diode, L=1 to match; W sets the LSB (range 140 mV at ff cold, LSB under 6 mV at ss hot)} 1010 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 260 0 0 {name=MU2_2
W=3.15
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
C {devices/lab_pin.sym} 1420 230 0 1 {name=l117 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1420 290 0 1 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l119 sig_type=std_logic lab=vbn_dac}
C {devices/lab_pin.sym} 1420 260 0 1 {name=l120 sig_type=std_logic lab=vss}
T {MU2_2 3.15/1: unit about 7.8 uA from the 4/1 diode, L=1 to match; W sets the LSB (range 140 mV at ff cold, LSB under 6 mV at ss hot)} 1510 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 260 0 0 {name=MU2_3
W=3.15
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
C {devices/lab_pin.sym} 1920 230 0 1 {name=l121 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1920 290 0 1 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1880 260 0 0 {name=l123 sig_type=std_logic lab=vbn_dac}
C {devices/lab_pin.sym} 1920 260 0 1 {name=l124 sig_type=std_logic lab=vss}
T {MU2_3 3.15/1: unit about 7.8 uA from the 4/1 diode, L=1 to match; W sets the LSB (range 140 mV at ff cold, LSB under 6 mV at ss hot)} 2010 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MU3_0
W=3.15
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
C {devices/lab_pin.sym} 420 370 0 1 {name=l125 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 420 430 0 1 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 400 0 0 {name=l127 sig_type=std_logic lab=vbn_dac}
C {devices/lab_pin.sym} 420 400 0 1 {name=l128 sig_type=std_logic lab=vss}
T {MU3_0 3.15/1: unit about 7.8 uA from the 4/1 diode, L=1 to match; W sets the LSB (range 140 mV at ff cold, LSB under 6 mV at ss hot)} 510 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MU3_1
W=3.15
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
C {devices/lab_pin.sym} 920 370 0 1 {name=l129 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 920 430 0 1 {name=l130 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 400 0 0 {name=l131 sig_type=std_logic lab=vbn_dac}
C {devices/lab_pin.sym} 920 400 0 1 {name=l132 sig_type=std_logic lab=vss}
T {MU3_1 3.15/1: unit about 7.8 uA from the 4/1 diode, L=1 to match; W sets the LSB (range 140 mV at ff cold, LSB under 6 mV at ss hot)} 1010 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MU3_2
W=3.15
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
C {devices/lab_pin.sym} 1420 370 0 1 {name=l133 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l134 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l135 sig_type=std_logic lab=vbn_dac}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l136 sig_type=std_logic lab=vss}
T {MU3_2 3.15/1: unit about 7.8 uA from the 4/1 diode, L=1 to match; W sets the LSB (range 140 mV at ff cold, LSB under 6 mV at ss hot)} 1510 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 400 0 0 {name=MU3_3
W=3.15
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
C {devices/lab_pin.sym} 1920 370 0 1 {name=l137 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 1920 430 0 1 {name=l138 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l139 sig_type=std_logic lab=vbn_dac}
C {devices/lab_pin.sym} 1920 400 0 1 {name=l140 sig_type=std_logic lab=vss}
T {MU3_3 3.15/1: unit about 7.8 uA from the 4/1 diode, L=1 to match; W sets the LSB (range 140 mV at ff cold, LSB under 6 mV at ss hot)} 2010 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MU3_4
W=3.15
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
C {devices/lab_pin.sym} 2420 370 0 1 {name=l141 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l143 sig_type=std_logic lab=vbn_dac}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l144 sig_type=std_logic lab=vss}
T {MU3_4 3.15/1: unit about 7.8 uA from the 4/1 diode, L=1 to match; W sets the LSB (range 140 mV at ff cold, LSB under 6 mV at ss hot)} 2510 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 400 0 0 {name=MU3_5
W=3.15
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
C {devices/lab_pin.sym} 2920 370 0 1 {name=l145 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 2920 430 0 1 {name=l146 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2880 400 0 0 {name=l147 sig_type=std_logic lab=vbn_dac}
C {devices/lab_pin.sym} 2920 400 0 1 {name=l148 sig_type=std_logic lab=vss}
T {MU3_5 3.15/1: unit about 7.8 uA from the 4/1 diode, L=1 to match; W sets the LSB (range 140 mV at ff cold, LSB under 6 mV at ss hot)} 3010 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 400 0 0 {name=MU3_6
W=3.15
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
C {devices/lab_pin.sym} 3420 370 0 1 {name=l149 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 3420 430 0 1 {name=l150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3380 400 0 0 {name=l151 sig_type=std_logic lab=vbn_dac}
C {devices/lab_pin.sym} 3420 400 0 1 {name=l152 sig_type=std_logic lab=vss}
T {MU3_6 3.15/1: unit about 7.8 uA from the 4/1 diode, L=1 to match; W sets the LSB (range 140 mV at ff cold, LSB under 6 mV at ss hot)} 3510 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 400 0 0 {name=MU3_7
W=3.15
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
C {devices/lab_pin.sym} 3920 370 0 1 {name=l153 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 3920 430 0 1 {name=l154 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3880 400 0 0 {name=l155 sig_type=std_logic lab=vbn_dac}
C {devices/lab_pin.sym} 3920 400 0 1 {name=l156 sig_type=std_logic lab=vss}
T {MU3_7 3.15/1: unit about 7.8 uA from the 4/1 diode, L=1 to match; W sets the LSB (range 140 mV at ff cold, LSB under 6 mV at ss hot)} 4010 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 540 0 0 {name=MU4_0
W=3.15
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
C {devices/lab_pin.sym} 420 510 0 1 {name=l157 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 420 570 0 1 {name=l158 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 540 0 0 {name=l159 sig_type=std_logic lab=vbn_dac}
C {devices/lab_pin.sym} 420 540 0 1 {name=l160 sig_type=std_logic lab=vss}
T {MU4_0 3.15/1: unit about 7.8 uA from the 4/1 diode, L=1 to match; W sets the LSB (range 140 mV at ff cold, LSB under 6 mV at ss hot)} 510 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 540 0 0 {name=MU4_1
W=3.15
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
C {devices/lab_pin.sym} 920 510 0 1 {name=l161 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 920 570 0 1 {name=l162 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 540 0 0 {name=l163 sig_type=std_logic lab=vbn_dac}
C {devices/lab_pin.sym} 920 540 0 1 {name=l164 sig_type=std_logic lab=vss}
T {MU4_1 3.15/1: unit about 7.8 uA from the 4/1 diode, L=1 to match; W sets the LSB (range 140 mV at ff cold, LSB under 6 mV at ss hot)} 1010 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 540 0 0 {name=MU4_2
W=3.15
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
C {devices/lab_pin.sym} 1420 510 0 1 {name=l165 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l166 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 540 0 0 {name=l167 sig_type=std_logic lab=vbn_dac}
C {devices/lab_pin.sym} 1420 540 0 1 {name=l168 sig_type=std_logic lab=vss}
T {MU4_2 3.15/1: unit about 7.8 uA from the 4/1 diode, L=1 to match; W sets the LSB (range 140 mV at ff cold, LSB under 6 mV at ss hot)} 1510 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 540 0 0 {name=MU4_3
W=3.15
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
C {devices/lab_pin.sym} 1920 510 0 1 {name=l169 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 1920 570 0 1 {name=l170 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1880 540 0 0 {name=l171 sig_type=std_logic lab=vbn_dac}
C {devices/lab_pin.sym} 1920 540 0 1 {name=l172 sig_type=std_logic lab=vss}
T {MU4_3 3.15/1: unit about 7.8 uA from the 4/1 diode, L=1 to match; W sets the LSB (range 140 mV at ff cold, LSB under 6 mV at ss hot)} 2010 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 540 0 0 {name=MU4_4
W=3.15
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
C {devices/lab_pin.sym} 2420 510 0 1 {name=l173 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l174 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 540 0 0 {name=l175 sig_type=std_logic lab=vbn_dac}
C {devices/lab_pin.sym} 2420 540 0 1 {name=l176 sig_type=std_logic lab=vss}
T {MU4_4 3.15/1: unit about 7.8 uA from the 4/1 diode, L=1 to match; W sets the LSB (range 140 mV at ff cold, LSB under 6 mV at ss hot)} 2510 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 540 0 0 {name=MU4_5
W=3.15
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
C {devices/lab_pin.sym} 2920 510 0 1 {name=l177 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 2920 570 0 1 {name=l178 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2880 540 0 0 {name=l179 sig_type=std_logic lab=vbn_dac}
C {devices/lab_pin.sym} 2920 540 0 1 {name=l180 sig_type=std_logic lab=vss}
T {MU4_5 3.15/1: unit about 7.8 uA from the 4/1 diode, L=1 to match; W sets the LSB (range 140 mV at ff cold, LSB under 6 mV at ss hot)} 3010 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 540 0 0 {name=MU4_6
W=3.15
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
C {devices/lab_pin.sym} 3420 510 0 1 {name=l181 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 3420 570 0 1 {name=l182 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3380 540 0 0 {name=l183 sig_type=std_logic lab=vbn_dac}
C {devices/lab_pin.sym} 3420 540 0 1 {name=l184 sig_type=std_logic lab=vss}
T {MU4_6 3.15/1: unit about 7.8 uA from the 4/1 diode, L=1 to match; W sets the LSB (range 140 mV at ff cold, LSB under 6 mV at ss hot)} 3510 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 540 0 0 {name=MU4_7
W=3.15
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
C {devices/lab_pin.sym} 3920 510 0 1 {name=l185 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 3920 570 0 1 {name=l186 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3880 540 0 0 {name=l187 sig_type=std_logic lab=vbn_dac}
C {devices/lab_pin.sym} 3920 540 0 1 {name=l188 sig_type=std_logic lab=vss}
T {MU4_7 3.15/1: unit about 7.8 uA from the 4/1 diode, L=1 to match; W sets the LSB (range 140 mV at ff cold, LSB under 6 mV at ss hot)} 4010 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 680 0 0 {name=MU4_8
W=3.15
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
C {devices/lab_pin.sym} 420 650 0 1 {name=l189 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 420 710 0 1 {name=l190 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 680 0 0 {name=l191 sig_type=std_logic lab=vbn_dac}
C {devices/lab_pin.sym} 420 680 0 1 {name=l192 sig_type=std_logic lab=vss}
T {MU4_8 3.15/1: unit about 7.8 uA from the 4/1 diode, L=1 to match; W sets the LSB (range 140 mV at ff cold, LSB under 6 mV at ss hot)} 510 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 680 0 0 {name=MU4_9
W=3.15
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
C {devices/lab_pin.sym} 920 650 0 1 {name=l193 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 920 710 0 1 {name=l194 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 680 0 0 {name=l195 sig_type=std_logic lab=vbn_dac}
C {devices/lab_pin.sym} 920 680 0 1 {name=l196 sig_type=std_logic lab=vss}
T {MU4_9 3.15/1: unit about 7.8 uA from the 4/1 diode, L=1 to match; W sets the LSB (range 140 mV at ff cold, LSB under 6 mV at ss hot)} 1010 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 680 0 0 {name=MU4_10
W=3.15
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
C {devices/lab_pin.sym} 1420 650 0 1 {name=l197 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 1420 710 0 1 {name=l198 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 680 0 0 {name=l199 sig_type=std_logic lab=vbn_dac}
C {devices/lab_pin.sym} 1420 680 0 1 {name=l200 sig_type=std_logic lab=vss}
T {MU4_10 3.15/1: unit about 7.8 uA from the 4/1 diode, L=1 to match; W sets the LSB (range 140 mV at ff cold, LSB under 6 mV at ss hot)} 1510 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 680 0 0 {name=MU4_11
W=3.15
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
C {devices/lab_pin.sym} 1920 650 0 1 {name=l201 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 1920 710 0 1 {name=l202 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1880 680 0 0 {name=l203 sig_type=std_logic lab=vbn_dac}
C {devices/lab_pin.sym} 1920 680 0 1 {name=l204 sig_type=std_logic lab=vss}
T {MU4_11 3.15/1: unit about 7.8 uA from the 4/1 diode, L=1 to match; W sets the LSB (range 140 mV at ff cold, LSB under 6 mV at ss hot)} 2010 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 680 0 0 {name=MU4_12
W=3.15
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
C {devices/lab_pin.sym} 2420 650 0 1 {name=l205 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 2420 710 0 1 {name=l206 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 680 0 0 {name=l207 sig_type=std_logic lab=vbn_dac}
C {devices/lab_pin.sym} 2420 680 0 1 {name=l208 sig_type=std_logic lab=vss}
T {MU4_12 3.15/1: unit about 7.8 uA from the 4/1 diode, L=1 to match; W sets the LSB (range 140 mV at ff cold, LSB under 6 mV at ss hot)} 2510 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 680 0 0 {name=MU4_13
W=3.15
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
C {devices/lab_pin.sym} 2920 650 0 1 {name=l209 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 2920 710 0 1 {name=l210 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2880 680 0 0 {name=l211 sig_type=std_logic lab=vbn_dac}
C {devices/lab_pin.sym} 2920 680 0 1 {name=l212 sig_type=std_logic lab=vss}
T {MU4_13 3.15/1: unit about 7.8 uA from the 4/1 diode, L=1 to match; W sets the LSB (range 140 mV at ff cold, LSB under 6 mV at ss hot)} 3010 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 680 0 0 {name=MU4_14
W=3.15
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
C {devices/lab_pin.sym} 3420 650 0 1 {name=l213 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 3420 710 0 1 {name=l214 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3380 680 0 0 {name=l215 sig_type=std_logic lab=vbn_dac}
C {devices/lab_pin.sym} 3420 680 0 1 {name=l216 sig_type=std_logic lab=vss}
T {MU4_14 3.15/1: unit about 7.8 uA from the 4/1 diode, L=1 to match; W sets the LSB (range 140 mV at ff cold, LSB under 6 mV at ss hot)} 3510 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 680 0 0 {name=MU4_15
W=3.15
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
C {devices/lab_pin.sym} 3920 650 0 1 {name=l217 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 3920 710 0 1 {name=l218 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3880 680 0 0 {name=l219 sig_type=std_logic lab=vbn_dac}
C {devices/lab_pin.sym} 3920 680 0 1 {name=l220 sig_type=std_logic lab=vss}
T {MU4_15 3.15/1: unit about 7.8 uA from the 4/1 diode, L=1 to match; W sets the LSB (range 140 mV at ff cold, LSB under 6 mV at ss hot)} 4010 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MCD
W=30
L=8
nf=6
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
C {devices/lab_pin.sym} 420 770 0 1 {name=l300 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 830 0 1 {name=l301 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 800 0 0 {name=l302 sig_type=std_logic lab=vbn_dac}
C {devices/lab_pin.sym} 420 800 0 1 {name=l303 sig_type=std_logic lab=vss}
T {MCD 30/8 nf=6: MOS capacitor, about 2 pF of inverted gate on the units' gate line. The 31 units copy the vbn_dac diode's noise onto one load node at a full-scale code; with the line at about 0.1 pF that noise reached 1 GHz (0.81 uArms input-referred against 0.66 at code 0, ff_hot, schematic). 2 pF puts the diode's gm/C corner near 10 MHz: 0.77 uArms (scratch .noise at ff_hot, 30 uA, s = 1, schematic). Line settling 20 ns, inside a trim step} 510 780 0 0 0.15 0.15 {}
