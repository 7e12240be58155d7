v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kenrail_cbuf: inner (Ci, NG to N1) and outer (Co, VOUT to N1M) common-gate buffers} -400 -560 0 0 0.35 0.35 {}
T {Both buffers carry the same fixed current, so a common error of PB or NB cancels through the mirror.} -400 -536 0 0 0.2 0.2 {}
T {Sources and sinks are degenerated units on local gate lines PBD and NBD: 33 against 30 leave 2.4 to 4.5 uA for the mirror.} -400 -512 0 0 0.2 0.2 {}
T {PBD and NBD come from degenerated replicas fed by NB units; TP and TN pull them in at a wake. EN_I and ENB_I park every line.} -400 -488 0 0 0.2 0.2 {}
C {devices/iopin.sym} -380 -200 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -380 -170 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -380 -140 0 0 {name=p3 lab=VOUT}
C {devices/ipin.sym} -380 -110 0 0 {name=p4 lab=NG}
C {devices/iopin.sym} -380 -80 0 0 {name=p5 lab=N1}
C {devices/iopin.sym} -380 -50 0 0 {name=p6 lab=N1M}
C {devices/ipin.sym} -380 -20 0 0 {name=p7 lab=PB}
C {devices/ipin.sym} -380 10 0 0 {name=p8 lab=NB}
C {devices/ipin.sym} -380 40 0 0 {name=p9 lab=EN_I}
C {devices/ipin.sym} -380 70 0 0 {name=p10 lab=ENB_I}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=MO
L=0.5
W=80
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
C {devices/lab_pin.sym} 120 -230 0 1 {name=l1 sig_type=std_logic lab=N1M}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l2 sig_type=std_logic lab=VBO}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l3 sig_type=std_logic lab=SO}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {outer CG, weak inversion: gm_o 0.7 to 0.85 mS} 80 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -200 0 0 {name=MOS
L=2
W=4
nf=1
mult=33
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -230 0 1 {name=l5 sig_type=std_logic lab=SOS}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l6 sig_type=std_logic lab=PBD}
C {devices/lab_pin.sym} 540 -170 0 1 {name=l7 sig_type=std_logic lab=XOS}
C {devices/lab_pin.sym} 540 -200 0 1 {name=l8 sig_type=std_logic lab=VIN}
T {outer source into N1M: 33 units on PBD over RSO} 500 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 -200 0 0 {name=MOSC
L=1
W=20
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
C {devices/lab_pin.sym} 960 -230 0 1 {name=l9 sig_type=std_logic lab=XOS}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l10 sig_type=std_logic lab=PBD}
C {devices/lab_pin.sym} 960 -170 0 1 {name=l11 sig_type=std_logic lab=N1M}
C {devices/lab_pin.sym} 960 -200 0 1 {name=l12 sig_type=std_logic lab=VIN}
T {source cascode, low Vt, gate on PBD} 920 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -200 0 0 {name=MOKC
L=0.5
W=40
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
C {devices/lab_pin.sym} 1380 -230 0 1 {name=l13 sig_type=std_logic lab=SO}
C {devices/lab_pin.sym} 1340 -200 0 0 {name=l14 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1380 -170 0 1 {name=l15 sig_type=std_logic lab=XOK}
C {devices/lab_pin.sym} 1380 -200 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {sink cascode} 1340 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -200 0 0 {name=MOK
L=4
W=2
nf=1
mult=30
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 -230 0 1 {name=l17 sig_type=std_logic lab=XOK}
C {devices/lab_pin.sym} 1760 -200 0 0 {name=l18 sig_type=std_logic lab=NBD}
C {devices/lab_pin.sym} 1800 -170 0 1 {name=l19 sig_type=std_logic lab=SKO}
C {devices/lab_pin.sym} 1800 -200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {outer sink from SO: 30 units on NBD over RKO} 1760 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MI
L=1
W=16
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
C {devices/lab_pin.sym} 120 -30 0 1 {name=l21 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 80 0 0 0 {name=l22 sig_type=std_logic lab=VBI}
C {devices/lab_pin.sym} 120 30 0 1 {name=l23 sig_type=std_logic lab=SID}
C {devices/lab_pin.sym} 120 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {inner CG, moderate inversion; W 16 keeps it saturated at ff_hot} 80 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 520 0 0 0 {name=RI
L=11
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l25 sig_type=std_logic lab=SI}
C {devices/lab_pin.sym} 520 30 0 1 {name=l26 sig_type=std_logic lab=SID}
C {devices/lab_pin.sym} 500 0 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {degeneration about 5 kohm: gm_i 0.12 to 0.14 mS, gm_o/gm_i 5.5 or more} 500 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 0 0 0 {name=MIS
L=2
W=4
nf=1
mult=33
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l28 sig_type=std_logic lab=SIS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l29 sig_type=std_logic lab=PBD}
C {devices/lab_pin.sym} 960 30 0 1 {name=l30 sig_type=std_logic lab=XIS}
C {devices/lab_pin.sym} 960 0 0 1 {name=l31 sig_type=std_logic lab=VIN}
T {inner source into N1: 33 units on PBD over RSI} 920 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 0 0 0 {name=MISC
L=1
W=20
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
C {devices/lab_pin.sym} 1380 -30 0 1 {name=l32 sig_type=std_logic lab=XIS}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l33 sig_type=std_logic lab=PBD}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l34 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l35 sig_type=std_logic lab=VIN}
T {source cascode, low Vt, gate on PBD} 1340 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 0 0 0 {name=MIKC
L=0.5
W=40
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
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l36 sig_type=std_logic lab=SID}
C {devices/lab_pin.sym} 1760 0 0 0 {name=l37 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l38 sig_type=std_logic lab=XIK}
C {devices/lab_pin.sym} 1800 0 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {sink cascode} 1760 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MIK
L=4
W=2
nf=1
mult=30
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l40 sig_type=std_logic lab=XIK}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l41 sig_type=std_logic lab=NBD}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l42 sig_type=std_logic lab=SKI}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {inner sink from SID: 30 units on NBD over RKI} 2180 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 200 0 0 {name=CI model=cap_mim_m3_1 W=25.6 L=25.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 170 0 0 {name=l44 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 100 230 0 0 {name=l45 sig_type=std_logic lab=SI}
T {Ci 1.35 pF; 1.3 pF left a 38 MHz resonance at ss_cold, 5 mA} 80 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 200 0 0 {name=CO model=cap_mim_m3_1 W=30.4 L=30.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l46 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 520 230 0 0 {name=l47 sig_type=std_logic lab=SO}
T {Co 1.9 pF; sets the unity-gain frequency, 45.9 deg at ff_hot, 50 uA} 500 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 200 0 0 {name=CD model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 170 0 0 {name=l48 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 940 230 0 0 {name=l49 sig_type=std_logic lab=ND}
T {damper 1.0 pF} 920 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1360 200 0 0 {name=RD
L=21.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1360 170 0 1 {name=l50 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 1360 230 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {damper 10 kohm: 40 kohm let the drawn core oscillate near 37 MHz at 5 mA} 1340 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=MBOS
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
C {devices/lab_pin.sym} 120 370 0 1 {name=l53 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 80 400 0 0 {name=l54 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 120 430 0 1 {name=l55 sig_type=std_logic lab=VBO}
C {devices/lab_pin.sym} 120 400 0 1 {name=l56 sig_type=std_logic lab=VIN}
T {outer gate bias: 2 PB units} 80 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MBO
L=0.5
W=4.6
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
C {devices/lab_pin.sym} 540 370 0 1 {name=l57 sig_type=std_logic lab=VBO}
C {devices/lab_pin.sym} 500 400 0 0 {name=l58 sig_type=std_logic lab=VBO}
C {devices/lab_pin.sym} 540 430 0 1 {name=l59 sig_type=std_logic lab=YBO}
C {devices/lab_pin.sym} 540 400 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {replica of the outer CG at its current density} 500 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 400 0 0 {name=RBO
L=230
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 940 370 0 1 {name=l61 sig_type=std_logic lab=YBO}
C {devices/lab_pin.sym} 940 430 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 400 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {puts SO near 0.45 V at tt} 920 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 400 0 0 {name=MBIS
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
C {devices/lab_pin.sym} 1380 370 0 1 {name=l64 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1340 400 0 0 {name=l65 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1380 430 0 1 {name=l66 sig_type=std_logic lab=VBI}
C {devices/lab_pin.sym} 1380 400 0 1 {name=l67 sig_type=std_logic lab=VIN}
T {inner gate bias: 2 PB units} 1340 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 400 0 0 {name=MBI
L=1
W=1.8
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
C {devices/lab_pin.sym} 1800 370 0 1 {name=l68 sig_type=std_logic lab=VBI}
C {devices/lab_pin.sym} 1760 400 0 0 {name=l69 sig_type=std_logic lab=VBI}
C {devices/lab_pin.sym} 1800 430 0 1 {name=l70 sig_type=std_logic lab=YBI}
C {devices/lab_pin.sym} 1800 400 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {W 1.8 sits VBI between MI at ff_hot and MIKC at ss_cold: 55 and 58 mV over VDSAT} 1760 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 400 0 0 {name=RBI
L=230
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2200 370 0 1 {name=l72 sig_type=std_logic lab=YBI}
C {devices/lab_pin.sym} 2200 430 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {puts SID near 0.45 V at tt} 2180 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=MBNS
L=2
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
C {devices/lab_pin.sym} 120 570 0 1 {name=l75 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 80 600 0 0 {name=l76 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 120 630 0 1 {name=l77 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 120 600 0 1 {name=l78 sig_type=std_logic lab=VIN}
T {sink cascode bias: 1 PB unit} 80 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MBN
L=8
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
C {devices/lab_pin.sym} 540 570 0 1 {name=l79 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 500 600 0 0 {name=l80 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 540 630 0 1 {name=l81 sig_type=std_logic lab=CNS}
C {devices/lab_pin.sym} 540 600 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {long diode: VCN leaves 0.2 V across the sink units} 500 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=MKSO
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
C {devices/lab_pin.sym} 120 770 0 1 {name=l91 sig_type=std_logic lab=SO}
C {devices/lab_pin.sym} 80 800 0 0 {name=l92 sig_type=std_logic lab=ENB_I}
C {devices/lab_pin.sym} 120 830 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 800 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {park SO} 80 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=MKSI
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
C {devices/lab_pin.sym} 540 770 0 1 {name=l95 sig_type=std_logic lab=SI}
C {devices/lab_pin.sym} 500 800 0 0 {name=l96 sig_type=std_logic lab=ENB_I}
C {devices/lab_pin.sym} 540 830 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 800 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {park SI} 500 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 800 0 0 {name=MKSD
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
C {devices/lab_pin.sym} 960 770 0 1 {name=l99 sig_type=std_logic lab=SID}
C {devices/lab_pin.sym} 920 800 0 0 {name=l100 sig_type=std_logic lab=ENB_I}
C {devices/lab_pin.sym} 960 830 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 800 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {park SID} 920 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 800 0 0 {name=MKBO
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
C {devices/lab_pin.sym} 1380 770 0 1 {name=l103 sig_type=std_logic lab=VBO}
C {devices/lab_pin.sym} 1340 800 0 0 {name=l104 sig_type=std_logic lab=ENB_I}
C {devices/lab_pin.sym} 1380 830 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 800 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {park VBO} 1340 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 800 0 0 {name=MKBI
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
C {devices/lab_pin.sym} 1800 770 0 1 {name=l107 sig_type=std_logic lab=VBI}
C {devices/lab_pin.sym} 1760 800 0 0 {name=l108 sig_type=std_logic lab=ENB_I}
C {devices/lab_pin.sym} 1800 830 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 800 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {park VBI} 1760 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 800 0 0 {name=MKBN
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
C {devices/lab_pin.sym} 2220 770 0 1 {name=l111 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l112 sig_type=std_logic lab=ENB_I}
C {devices/lab_pin.sym} 2220 830 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 800 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {park VCN} 2180 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1000 0 0 {name=MKBP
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 970 0 1 {name=l115 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 80 1000 0 0 {name=l116 sig_type=std_logic lab=EN_I}
C {devices/lab_pin.sym} 120 1030 0 1 {name=l117 sig_type=std_logic lab=PBD}
C {devices/lab_pin.sym} 120 1000 0 1 {name=l118 sig_type=std_logic lab=VIN}
T {park PBD at VIN} 80 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 100 1200 0 0 {name=RSO
L=104.483
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 1170 0 1 {name=l301 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 100 1230 0 1 {name=l302 sig_type=std_logic lab=SOS}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l303 sig_type=std_logic lab=VSS}
T {outer source degeneration} 80 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 1200 0 0 {name=RSI
L=104.483
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 1170 0 1 {name=l304 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 520 1230 0 1 {name=l305 sig_type=std_logic lab=SIS}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l306 sig_type=std_logic lab=VSS}
T {inner source degeneration} 500 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 940 1200 0 0 {name=RPR
L=208.765
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 940 1170 0 1 {name=l307 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 940 1230 0 1 {name=l308 sig_type=std_logic lab=PR}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l309 sig_type=std_logic lab=VSS}
T {PBD diode degeneration} 920 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1200 0 0 {name=MPR
L=2
W=4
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
C {devices/lab_pin.sym} 1380 1230 0 1 {name=l310 sig_type=std_logic lab=PBD}
C {devices/lab_pin.sym} 1340 1200 0 0 {name=l311 sig_type=std_logic lab=PBD}
C {devices/lab_pin.sym} 1380 1170 0 1 {name=l312 sig_type=std_logic lab=PR}
C {devices/lab_pin.sym} 1380 1200 0 1 {name=l313 sig_type=std_logic lab=VIN}
T {PBD diode} 1340 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1200 0 0 {name=MNR
L=2
W=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 1170 0 1 {name=l314 sig_type=std_logic lab=PBD}
C {devices/lab_pin.sym} 1760 1200 0 0 {name=l315 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1800 1230 0 1 {name=l316 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 1200 0 1 {name=l317 sig_type=std_logic lab=VSS}
T {PBD current: NB units} 1760 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 100 1400 0 0 {name=RKO
L=58.651
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 1370 0 1 {name=l318 sig_type=std_logic lab=SKO}
C {devices/lab_pin.sym} 100 1430 0 1 {name=l319 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 1400 0 0 {name=l320 sig_type=std_logic lab=VSS}
T {outer sink degeneration} 80 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 1400 0 0 {name=RKI
L=58.651
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 1370 0 1 {name=l321 sig_type=std_logic lab=SKI}
C {devices/lab_pin.sym} 520 1430 0 1 {name=l322 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l323 sig_type=std_logic lab=VSS}
T {inner sink degeneration} 500 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 940 1400 0 0 {name=RPK
L=208.765
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 940 1370 0 1 {name=l324 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 940 1430 0 1 {name=l325 sig_type=std_logic lab=PK}
C {devices/lab_pin.sym} 920 1400 0 0 {name=l326 sig_type=std_logic lab=VSS}
T {NBD feed degeneration} 920 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1400 0 0 {name=MPK
L=2
W=4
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
C {devices/lab_pin.sym} 1380 1430 0 1 {name=l327 sig_type=std_logic lab=NBD}
C {devices/lab_pin.sym} 1340 1400 0 0 {name=l328 sig_type=std_logic lab=PBD}
C {devices/lab_pin.sym} 1380 1370 0 1 {name=l329 sig_type=std_logic lab=PK}
C {devices/lab_pin.sym} 1380 1400 0 1 {name=l330 sig_type=std_logic lab=VIN}
T {NBD current from PBD} 1340 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1780 1400 0 0 {name=RNR
L=107.005
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1780 1370 0 1 {name=l331 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 1780 1430 0 1 {name=l332 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1760 1400 0 0 {name=l333 sig_type=std_logic lab=VSS}
T {NBD diode degeneration} 1760 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1400 0 0 {name=MNK
L=4
W=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 1370 0 1 {name=l334 sig_type=std_logic lab=NBD}
C {devices/lab_pin.sym} 2180 1400 0 0 {name=l335 sig_type=std_logic lab=NBD}
C {devices/lab_pin.sym} 2220 1430 0 1 {name=l336 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 2220 1400 0 1 {name=l337 sig_type=std_logic lab=VSS}
T {NBD diode} 2180 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1200 0 0 {name=MKND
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
C {devices/lab_pin.sym} 2220 1170 0 1 {name=l338 sig_type=std_logic lab=NBD}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l339 sig_type=std_logic lab=ENB_I}
C {devices/lab_pin.sym} 2220 1230 0 1 {name=l340 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 1200 0 1 {name=l341 sig_type=std_logic lab=VSS}
T {park NBD} 2180 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1600 0 0 {name=RCN
L=9.068
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 1570 0 1 {name=l342 sig_type=std_logic lab=CNS}
C {devices/lab_pin.sym} 100 1630 0 1 {name=l343 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 1600 0 0 {name=l344 sig_type=std_logic lab=VSS}
T {VCN diode degeneration} 80 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1800 0 0 {name=MPT
L=8
W=0.5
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
C {devices/lab_pin.sym} 120 1830 0 1 {name=l345 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 80 1800 0 0 {name=l346 sig_type=std_logic lab=PBD}
C {devices/lab_pin.sym} 120 1770 0 1 {name=l347 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 120 1800 0 1 {name=l348 sig_type=std_logic lab=VIN}
T {PBD trip replica} 80 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1800 0 0 {name=MNT
L=8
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
C {devices/lab_pin.sym} 540 1770 0 1 {name=l349 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l350 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 540 1830 0 1 {name=l351 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 1800 0 1 {name=l352 sig_type=std_logic lab=VSS}
T {PBD trip sink} 500 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 1800 0 0 {name=MKT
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 1830 0 1 {name=l353 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 920 1800 0 0 {name=l354 sig_type=std_logic lab=EN_I}
C {devices/lab_pin.sym} 960 1770 0 1 {name=l355 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 960 1800 0 1 {name=l356 sig_type=std_logic lab=VIN}
T {park TP at VIN} 920 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1800 0 0 {name=MIP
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
C {devices/lab_pin.sym} 1380 1830 0 1 {name=l357 sig_type=std_logic lab=TPB}
C {devices/lab_pin.sym} 1340 1800 0 0 {name=l358 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 1380 1770 0 1 {name=l359 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1380 1800 0 1 {name=l360 sig_type=std_logic lab=VIN}
T {TPB = not TP} 1340 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1800 0 0 {name=MIN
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
C {devices/lab_pin.sym} 1800 1770 0 1 {name=l361 sig_type=std_logic lab=TPB}
C {devices/lab_pin.sym} 1760 1800 0 0 {name=l362 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 1800 1830 0 1 {name=l363 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 1800 0 1 {name=l364 sig_type=std_logic lab=VSS}
T {TP inverter} 1760 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1800 0 0 {name=MFP
L=2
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
C {devices/lab_pin.sym} 2220 1770 0 1 {name=l365 sig_type=std_logic lab=PBD}
C {devices/lab_pin.sym} 2180 1800 0 0 {name=l366 sig_type=std_logic lab=TPB}
C {devices/lab_pin.sym} 2220 1830 0 1 {name=l367 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 1800 0 1 {name=l368 sig_type=std_logic lab=VSS}
T {PBD pull-down, weak: a W=1 L=1 dropped PBD to 0 V on the drawn core; L=4 cost 0.1 us of wake} 2180 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2000 0 0 {name=MNU
L=8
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
C {devices/lab_pin.sym} 120 1970 0 1 {name=l369 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 80 2000 0 0 {name=l370 sig_type=std_logic lab=NBD}
C {devices/lab_pin.sym} 120 2030 0 1 {name=l371 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 2000 0 1 {name=l372 sig_type=std_logic lab=VSS}
T {NBD trip replica} 80 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2000 0 0 {name=MPU
L=8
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
C {devices/lab_pin.sym} 540 2030 0 1 {name=l373 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 500 2000 0 0 {name=l374 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 540 1970 0 1 {name=l375 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 540 2000 0 1 {name=l376 sig_type=std_logic lab=VIN}
T {NBD trip source} 500 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 2000 0 0 {name=MKU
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
C {devices/lab_pin.sym} 960 1970 0 1 {name=l377 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 920 2000 0 0 {name=l378 sig_type=std_logic lab=ENB_I}
C {devices/lab_pin.sym} 960 2030 0 1 {name=l379 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 2000 0 1 {name=l380 sig_type=std_logic lab=VSS}
T {park TN at VSS} 920 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2000 0 0 {name=MFN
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
C {devices/lab_pin.sym} 1380 1970 0 1 {name=l381 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1340 2000 0 0 {name=l382 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 1380 2030 0 1 {name=l383 sig_type=std_logic lab=NBD}
C {devices/lab_pin.sym} 1380 2000 0 1 {name=l384 sig_type=std_logic lab=VSS}
T {NBD pull-up} 1340 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2200 0 0 {name=MKN1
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
C {devices/lab_pin.sym} 120 2170 0 1 {name=l385 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 80 2200 0 0 {name=l386 sig_type=std_logic lab=TPB}
C {devices/lab_pin.sym} 120 2230 0 1 {name=l387 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 2200 0 1 {name=l388 sig_type=std_logic lab=VSS}
T {hold N1 while PBD is pulled in: stage 1 must not slew NG before the sources run} 80 2245 0 0 0.15 0.15 {}
