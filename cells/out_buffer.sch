v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_buffer: NMOS source follower with mirrored tail, one per output (dp, dn)} 0 -560 0 0 0.3 0.3 {}
T {Body of MF at vss: the body effect lifts Vgs at high output levels and keeps out below 1.05 V at ff 0 C.} 0 -520 0 0 0.15 0.15 {}
T {Gain about 0.86, -3 dB several GHz into the limiting amplifier input (PMOS pair 20/0.15 and 30 fF wire).} 0 -500 0 0 0.15 0.15 {}
C {devices/iopin.sym} 0 -420 0 0 {name=p1 lab=in}
C {devices/iopin.sym} 130 -420 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 260 -420 0 0 {name=p3 lab=vbn_buf}
C {devices/iopin.sym} 390 -420 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 520 -420 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -200 0 0 {name=MF
W=48
L=0.15
nf=12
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
C {devices/lab_pin.sym} 120 -230 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 120 -170 2 0 {name=l3 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 120 -200 2 0 {name=l4 sig_type=std_logic lab=vss}
T {MF 48/0.15 nf=12 lvt: Vgs about 0.66 V at 0.4 mA (ss 100 C) keeps out above 0.3 V from in 0.97 V; wider adds Cgd (about 0.47 fF/um) at the 780 ohm load node; Cin about 23 fF} 80 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -200 0 0 {name=MT
W=80
L=0.5
nf=40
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
C {devices/lab_pin.sym} 640 -230 2 0 {name=l5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 600 -200 0 0 {name=l6 sig_type=std_logic lab=vbn_buf}
C {devices/lab_pin.sym} 640 -170 2 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -200 2 0 {name=l8 sig_type=std_logic lab=vss}
T {MT 80/0.5 nf=40: 10x the tree diode 8/0.5 nf=4 at 40 uA gives 0.4 mA at tt; 0.5 mA left the output under 0.3 V at ss 100 C with a full-scale trim code; Vdsat about 0.14 V} 600 -150 0 0 0.15 0.15 {}
