v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kenrail_bias: beta multiplier with a level-sensing start-up; PB and NB gate lines} -400 -560 0 0 0.35 0.35 {}
T {Bias convention: pfet_01v8 W=2 L=2 on PB (source VIN) and nfet_01v8 W=1 L=2 on NB (source VSS) carry 1.0 uA at tt.} -400 -536 0 0 0.2 0.2 {}
T {The core draws 2 x 2.37 uA at tt. Running, the start-up carries no current: X is low, XB cuts the replica's} -400 -512 0 0 0.2 0.2 {}
T {supply and both injectors, and the MN1 replica holds X low. A dead bias (PB high, NB low) re-arms X through MSQ/MSR,} -400 -488 0 0 0.2 0.2 {}
T {so zero current is no DC solution. ENB_I high (power-down) turns both injectors off and MXA holds X high.} -400 -464 0 0 0.2 0.2 {}
T {Start-up: the NB injector (MJ) raises NB until the replica pair (full-scale MN2 and MN1 copies, R) says NB has} -400 -440 0 0 0.2 0.2 {}
T {reached its running level; meanwhile the PB servo (MYP/MYN) pulls PB down (MI2) while PB lags NB.} -400 -416 0 0 0.2 0.2 {}
C {devices/iopin.sym} -380 -200 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -380 -170 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -380 -140 0 0 {name=p3 lab=ENB_I}
C {devices/opin.sym} -380 -110 0 0 {name=p4 lab=PB}
C {devices/opin.sym} -380 -80 0 0 {name=p5 lab=NB}
T {CORE: beta multiplier, K = 4, PB and NB are its diodes} 80 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -200 0 0 {name=MP3A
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
C {devices/lab_pin.sym} 540 -230 0 1 {name=l1 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l2 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 540 -170 0 1 {name=l3 sig_type=std_logic lab=M3}
C {devices/lab_pin.sym} 540 -200 0 1 {name=l4 sig_type=std_logic lab=VIN}
T {PB diode, lower half: 5 PB units; two in series (40 um2) for the PB/NB ratio's matching} 500 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -200 0 0 {name=MP3B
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
C {devices/lab_pin.sym} 960 -230 0 1 {name=l5 sig_type=std_logic lab=M3}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l6 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 960 -170 0 1 {name=l7 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 960 -200 0 1 {name=l8 sig_type=std_logic lab=VIN}
T {PB diode, upper half} 920 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -200 0 0 {name=MP4A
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
C {devices/lab_pin.sym} 1380 -230 0 1 {name=l9 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1340 -200 0 0 {name=l10 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1380 -170 0 1 {name=l11 sig_type=std_logic lab=M4}
C {devices/lab_pin.sym} 1380 -200 0 1 {name=l12 sig_type=std_logic lab=VIN}
T {copy of the PB diode into the NB diode (1:1); the stack halves its VDS sensitivity} 1340 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -200 0 0 {name=MP4B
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
C {devices/lab_pin.sym} 1800 -230 0 1 {name=l13 sig_type=std_logic lab=M4}
C {devices/lab_pin.sym} 1760 -200 0 0 {name=l14 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1800 -170 0 1 {name=l15 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1800 -200 0 1 {name=l16 sig_type=std_logic lab=VIN}
T {copy of the PB diode, upper half} 1760 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -200 0 0 {name=MN1A
L=2
W=1
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -230 0 1 {name=l17 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l18 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2220 -170 0 1 {name=l19 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 2220 -200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {NB diode, upper half: 5 NB units; the bias current is read here (2.37 uA at tt)} 2180 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -40 0 0 {name=MN1B
L=2
W=1.08
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l21 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 80 -40 0 0 {name=l22 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 120 -10 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -40 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {NB diode, lower half 8% wider: PB and NB units equal (1.00 uA each) at tt} 80 5 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -40 0 0 {name=MN2A
L=2
W=1
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -70 0 1 {name=l25 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 500 -40 0 0 {name=l26 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 540 -10 0 1 {name=l27 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 540 -40 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {K = 4 copy of the NB diode (20 units a half), degenerated by R1 + R2} 500 5 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -40 0 0 {name=MN2B
L=2
W=1
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -70 0 1 {name=l29 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 920 -40 0 0 {name=l30 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 960 -10 0 1 {name=l31 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 960 -40 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {K = 4 copy, lower half} 920 5 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1360 -40 0 0 {name=R1
L=29.9
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1360 -70 0 1 {name=l33 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 1360 -10 0 1 {name=l34 sig_type=std_logic lab=R12}
C {devices/lab_pin.sym} 1340 -40 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {core resistor, first segment: sets 2.37 uA a branch (unit 1.0 uA) at tt} 1340 5 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1780 -40 0 0 {name=R2
L=29.9
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1780 -70 0 1 {name=l36 sig_type=std_logic lab=R12}
C {devices/lab_pin.sym} 1780 -10 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1760 -40 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {core resistor, second segment} 1760 5 0 0 0.15 0.15 {}
T {START-UP: armed (X high) from power-down or while PB is high and NB low} 2180 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 120 0 0 {name=MEP
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 120 90 0 1 {name=l39 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 80 120 0 0 {name=l40 sig_type=std_logic lab=ENB_I}
C {devices/lab_pin.sym} 120 150 0 1 {name=l41 sig_type=std_logic lab=ENL}
C {devices/lab_pin.sym} 120 120 0 1 {name=l42 sig_type=std_logic lab=VIN}
T {ENL = not ENB_I (local enable)} 80 165 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 120 0 0 {name=MEN
L=0.5
W=2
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
C {devices/lab_pin.sym} 540 90 0 1 {name=l43 sig_type=std_logic lab=ENL}
C {devices/lab_pin.sym} 500 120 0 0 {name=l44 sig_type=std_logic lab=ENB_I}
C {devices/lab_pin.sym} 540 150 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 120 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {ENL inverter; wide so that ENL falls early on a rising ENB_I and X is armed before the NB clamp acts} 500 165 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 120 0 0 {name=MIP
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 960 90 0 1 {name=l47 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 920 120 0 0 {name=l48 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 960 150 0 1 {name=l49 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 960 120 0 1 {name=l50 sig_type=std_logic lab=VIN}
T {XB = not X} 920 165 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 120 0 0 {name=MIN
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 1380 90 0 1 {name=l51 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1340 120 0 0 {name=l52 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1380 150 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 120 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {X inverter} 1340 165 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 120 0 0 {name=MSQ
L=1
W=0.42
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
C {devices/lab_pin.sym} 1800 90 0 1 {name=l55 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1760 120 0 0 {name=l56 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1800 150 0 1 {name=l57 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 1800 120 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {re-arm path (low-Vt): follows PB less a threshold} 1760 165 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 120 0 0 {name=MSR
L=1
W=0.42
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
C {devices/lab_pin.sym} 2220 90 0 1 {name=l59 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 2180 120 0 0 {name=l60 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2220 150 0 1 {name=l61 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2220 120 0 1 {name=l62 sig_type=std_logic lab=VIN}
T {re-arm path (low-Vt): X up while PB - NB exceeds both thresholds (dead bias), off when running} 2180 165 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 280 0 0 {name=MSS
L=0.5
W=1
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
C {devices/lab_pin.sym} 120 250 0 1 {name=l63 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 80 280 0 0 {name=l64 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 120 310 0 1 {name=l65 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 120 280 0 1 {name=l66 sig_type=std_logic lab=VIN}
T {supply of the replica comparator, cut once X falls} 80 325 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 280 0 0 {name=MRP
L=2
W=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 250 0 1 {name=l67 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 500 280 0 0 {name=l68 sig_type=std_logic lab=RP}
C {devices/lab_pin.sym} 540 310 0 1 {name=l69 sig_type=std_logic lab=RP}
C {devices/lab_pin.sym} 540 280 0 1 {name=l70 sig_type=std_logic lab=VIN}
T {diode of the MN2 replica current, 2 PB units for 2.37 uA} 500 325 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 280 0 0 {name=MRQ
L=2
W=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 250 0 1 {name=l71 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 920 280 0 0 {name=l72 sig_type=std_logic lab=RP}
C {devices/lab_pin.sym} 960 310 0 1 {name=l73 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 960 280 0 1 {name=l74 sig_type=std_logic lab=VIN}
T {copy of the MN2 replica current into X (pull-up)} 920 325 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 280 0 0 {name=MR2A
L=2
W=1
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 250 0 1 {name=l75 sig_type=std_logic lab=RP}
C {devices/lab_pin.sym} 1340 280 0 0 {name=l76 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1380 310 0 1 {name=l77 sig_type=std_logic lab=Q2}
C {devices/lab_pin.sym} 1380 280 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {replica of MN2 at full scale (20 units a half): its current charges X fast enough against the wiring} 1340 325 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 280 0 0 {name=MR2B
L=2
W=1
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 250 0 1 {name=l79 sig_type=std_logic lab=Q2}
C {devices/lab_pin.sym} 1760 280 0 0 {name=l80 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1800 310 0 1 {name=l81 sig_type=std_logic lab=QS}
C {devices/lab_pin.sym} 1800 280 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {replica of MN2, lower half} 1760 325 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2200 280 0 0 {name=RR1
L=29.9
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2200 250 0 1 {name=l83 sig_type=std_logic lab=QS}
C {devices/lab_pin.sym} 2200 310 0 1 {name=l84 sig_type=std_logic lab=Q3}
C {devices/lab_pin.sym} 2180 280 0 0 {name=l85 sig_type=std_logic lab=VSS}
T {replica resistor: 2 core segments (R), as R1 + R2} 2180 325 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 440 0 0 {name=RR2
L=29.9
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 410 0 1 {name=l86 sig_type=std_logic lab=Q3}
C {devices/lab_pin.sym} 100 470 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 440 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {replica resistor} 80 485 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 440 0 0 {name=MR1A
L=2
W=1
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 410 0 1 {name=l98 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1760 440 0 0 {name=l99 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1800 470 0 1 {name=l100 sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} 1800 440 0 1 {name=l101 sig_type=std_logic lab=VSS}
T {replica of MN1 at full scale (5 units): X falls once NB reaches its running level} 1760 485 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 440 0 0 {name=MR1B
L=2
W=1.08
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 410 0 1 {name=l102 sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} 2180 440 0 0 {name=l103 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2220 470 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 440 0 1 {name=l105 sig_type=std_logic lab=VSS}
T {replica of MN1, lower half; holds X low with no current when running} 2180 485 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=MJS
L=0.5
W=2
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
C {devices/lab_pin.sym} 120 570 0 1 {name=l106 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 80 600 0 0 {name=l107 sig_type=std_logic lab=ENB_I}
C {devices/lab_pin.sym} 120 630 0 1 {name=l108 sig_type=std_logic lab=J1}
C {devices/lab_pin.sym} 120 600 0 1 {name=l109 sig_type=std_logic lab=VIN}
T {NB injector's enable (off in power-down)} 80 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 600 0 0 {name=MJ
L=1.5
W=0.42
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
C {devices/lab_pin.sym} 540 570 0 1 {name=l110 sig_type=std_logic lab=J1}
C {devices/lab_pin.sym} 500 600 0 0 {name=l111 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 540 630 0 1 {name=l112 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 540 600 0 1 {name=l113 sig_type=std_logic lab=VIN}
T {NB injector while X is high; L = 1.5 keeps NB slow enough that it overshoots little while X falls} 500 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 600 0 0 {name=MYP
L=2
W=2
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 570 0 1 {name=l114 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 920 600 0 0 {name=l115 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 960 630 0 1 {name=l116 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 960 600 0 1 {name=l117 sig_type=std_logic lab=VIN}
T {PB servo: 8 PB units, so that Y rises within a few ns once PB reaches NB (less PB dip)} 920 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 600 0 0 {name=MYN
L=2
W=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 570 0 1 {name=l118 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1340 600 0 0 {name=l119 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1380 630 0 1 {name=l120 sig_type=std_logic lab=Y1}
C {devices/lab_pin.sym} 1380 600 0 1 {name=l121 sig_type=std_logic lab=VSS}
T {PB servo: 8 NB units; Y falls while PB lags NB} 1340 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 600 0 0 {name=MYS
L=0.5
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
C {devices/lab_pin.sym} 1800 570 0 1 {name=l122 sig_type=std_logic lab=Y1}
C {devices/lab_pin.sym} 1760 600 0 0 {name=l123 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1800 630 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 600 0 1 {name=l125 sig_type=std_logic lab=VSS}
T {PB servo active only while armed} 1760 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 600 0 0 {name=MYR
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 2220 570 0 1 {name=l126 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l127 sig_type=std_logic lab=ENB_I}
C {devices/lab_pin.sym} 2220 630 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 600 0 1 {name=l129 sig_type=std_logic lab=VSS}
T {Y low in power-down: PB pull-down ready at the EN edge} 2180 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 760 0 0 {name=MYH
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 120 730 0 1 {name=l130 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 80 760 0 0 {name=l131 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 120 790 0 1 {name=l132 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 120 760 0 1 {name=l133 sig_type=std_logic lab=VIN}
T {Y high while X is low: the PB pull-down is off whenever the start-up is not armed} 80 805 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 760 0 0 {name=MYIP
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 540 730 0 1 {name=l134 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 500 760 0 0 {name=l135 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 540 790 0 1 {name=l136 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 540 760 0 1 {name=l137 sig_type=std_logic lab=VIN}
T {YB = not Y} 500 805 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 760 0 0 {name=MYIN
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 960 730 0 1 {name=l138 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 920 760 0 0 {name=l139 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 960 790 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 760 0 1 {name=l141 sig_type=std_logic lab=VSS}
T {Y inverter} 920 805 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 760 0 0 {name=MI2
L=1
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
C {devices/lab_pin.sym} 1380 730 0 1 {name=l142 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1340 760 0 0 {name=l143 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 1380 790 0 1 {name=l144 sig_type=std_logic lab=I2}
C {devices/lab_pin.sym} 1380 760 0 1 {name=l145 sig_type=std_logic lab=VSS}
T {PB pull-down while YB is high; L = 1 limits the PB dip while Y, behind its wiring, rises} 1340 805 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 760 0 0 {name=MIS2
L=0.5
W=2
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
C {devices/lab_pin.sym} 1800 730 0 1 {name=l146 sig_type=std_logic lab=I2}
C {devices/lab_pin.sym} 1760 760 0 0 {name=l147 sig_type=std_logic lab=ENL}
C {devices/lab_pin.sym} 1800 790 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 760 0 1 {name=l149 sig_type=std_logic lab=VSS}
T {PB pull-down's enable (off in power-down)} 1760 805 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 760 0 0 {name=MXA
L=0.5
W=2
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
C {devices/lab_pin.sym} 2220 730 0 1 {name=l150 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2180 760 0 0 {name=l151 sig_type=std_logic lab=ENL}
C {devices/lab_pin.sym} 2220 790 0 1 {name=l152 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2220 760 0 1 {name=l153 sig_type=std_logic lab=VIN}
T {arms X in power-down: a short EN low pulse that clamps PB and NB must also arm the start-up} 2180 805 0 0 0.15 0.15 {}
