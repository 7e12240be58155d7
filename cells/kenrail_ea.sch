v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kenrail_ea: error amplifier stages 1 and 2 (FB up: N1 down, NG up)} -400 -560 0 0 0.35 0.35 {}
T {EN_I is not used inside this cell: ENB_I parks N1 and N1M.} -400 -536 0 0 0.2 0.2 {}
T {Stage 1 gm1 about 29 uS at 2.5 uA a side; stage 2 32 uA.} -400 -512 0 0 0.2 0.2 {}
T {tail 5 uA: 5 PB units} 80 -155 0 0 0.15 0.15 {}
T {pair, FBG side: 150 um2, gm/Id 11.5 at 2.5 uA, gm1 29 uS; body on TL for headroom at ss_cold} 500 -155 0 0 0.15 0.15 {}
T {pair, VREF side, as M1} 920 -155 0 0 0.15 0.15 {}
T {mirror bottom, 12 um2; W/L 3 holds N1M up, so MO keeps 50 mV at ff_hot under the W/L 12 tops} 1340 -155 0 0 0.15 0.15 {}
T {self-cascode top, 12 um2, W/L 12: 4.3 mV of VOUT sigma each at W=6 L=1; L 1.5 and 2 rang at 100 ns edges} 1760 -155 0 0 0.15 0.15 {}
T {mirror bottom, output side, matches M3B} 2180 -155 0 0 0.15 0.15 {}
T {self-cascode top, output side} 80 45 0 0 0.15 0.15 {}
T {stage 2, 32 uA (16 uA: wake limit cycle); W 8 (16: drawn core rang at 37 MHz)} 500 45 0 0 0.15 0.15 {}
T {bounded pull-down, 72 NB units: 64 starve M1 at ff_hot, 80 ring at 100 ns edges} 920 45 0 0 0.15 0.15 {}
T {stage 2 load, 32 PB units} 1340 45 0 0 0.15 0.15 {}
T {power-down park of N1 at VSS (stage 2 off)} 1760 45 0 0 0.15 0.15 {}
T {power-down park of N1M at VSS} 2180 45 0 0 0.15 0.15 {}
C {devices/iopin.sym} -380 -200 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -380 -170 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -380 -140 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} -380 -110 0 0 {name=p4 lab=FBG}
C {devices/ipin.sym} -380 -80 0 0 {name=p5 lab=PB}
C {devices/ipin.sym} -380 -50 0 0 {name=p6 lab=NB}
C {devices/iopin.sym} -380 -20 0 0 {name=p7 lab=N1}
C {devices/iopin.sym} -380 10 0 0 {name=p8 lab=N1M}
C {devices/opin.sym} -380 40 0 0 {name=p9 lab=NG}
C {devices/ipin.sym} -380 70 0 0 {name=p10 lab=EN_I}
C {devices/ipin.sym} -380 100 0 0 {name=p11 lab=ENB_I}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=MT
L=2
W=2
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l1 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l2 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l3 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l4 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -200 0 0 {name=M1
L=5
W=30
nf=1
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
C {devices/lab_pin.sym} 540 -230 0 1 {name=l5 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l6 sig_type=std_logic lab=FBG}
C {devices/lab_pin.sym} 540 -170 0 1 {name=l7 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 540 -200 0 1 {name=l8 sig_type=std_logic lab=TL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 -200 0 0 {name=M2
L=5
W=30
nf=1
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
C {devices/lab_pin.sym} 960 -230 0 1 {name=l9 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l10 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 960 -170 0 1 {name=l11 sig_type=std_logic lab=N1M}
C {devices/lab_pin.sym} 960 -200 0 1 {name=l12 sig_type=std_logic lab=TL}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -200 0 0 {name=M3B
L=2
W=6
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
C {devices/lab_pin.sym} 1380 -230 0 1 {name=l13 sig_type=std_logic lab=X3}
C {devices/lab_pin.sym} 1340 -200 0 0 {name=l14 sig_type=std_logic lab=N1M}
C {devices/lab_pin.sym} 1380 -170 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 -200 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -200 0 0 {name=M3T
L=1
W=12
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
C {devices/lab_pin.sym} 1800 -230 0 1 {name=l17 sig_type=std_logic lab=N1M}
C {devices/lab_pin.sym} 1760 -200 0 0 {name=l18 sig_type=std_logic lab=N1M}
C {devices/lab_pin.sym} 1800 -170 0 1 {name=l19 sig_type=std_logic lab=X3}
C {devices/lab_pin.sym} 1800 -200 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -200 0 0 {name=M4B
L=2
W=6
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
C {devices/lab_pin.sym} 2220 -230 0 1 {name=l21 sig_type=std_logic lab=X4}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l22 sig_type=std_logic lab=N1M}
C {devices/lab_pin.sym} 2220 -170 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 -200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M4T
L=1
W=12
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
C {devices/lab_pin.sym} 120 -30 0 1 {name=l25 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 80 0 0 0 {name=l26 sig_type=std_logic lab=N1M}
C {devices/lab_pin.sym} 120 30 0 1 {name=l27 sig_type=std_logic lab=X4}
C {devices/lab_pin.sym} 120 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M5
L=1
W=8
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
C {devices/lab_pin.sym} 540 -30 0 1 {name=l29 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 500 0 0 0 {name=l30 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 540 30 0 1 {name=l31 sig_type=std_logic lab=X5}
C {devices/lab_pin.sym} 540 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 940 0 0 0 {name=M5L
L=2
W=1
nf=1
mult=72
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l33 sig_type=std_logic lab=X5}
C {devices/lab_pin.sym} 920 0 0 0 {name=l34 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 960 30 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 0 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1360 0 0 0 {name=M6
L=2
W=2
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -30 0 1 {name=l37 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l38 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l39 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l40 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 1780 0 0 0 {name=MK1
L=0.15
W=1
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
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l41 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1760 0 0 0 {name=l42 sig_type=std_logic lab=ENB_I}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 0 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MK2
L=0.15
W=1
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
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l45 sig_type=std_logic lab=N1M}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l46 sig_type=std_logic lab=ENB_I}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l48 sig_type=std_logic lab=VSS}
