v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kenrail_pd: Schmitt EN input on VIN, EN_I and ENB_I, power-down clamps of NG, PB and NB} -400 -560 0 0 0.35 0.35 {}
T {EN comes from a separate 1.8 V domain (1.62 to 1.98 V high) and may sit 0.36 V below or above VIN.} -400 -536 0 0 0.2 0.2 {}
T {No static current at either EN level: the input stacks are off, each inverter has one device off,} -400 -512 0 0 0.2 0.2 {}
T {and in power-down only the clamps conduct, into nodes that hold no current.} -400 -488 0 0 0.2 0.2 {}
C {devices/iopin.sym} -380 -200 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -380 -170 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -380 -140 0 0 {name=p3 lab=EN}
C {devices/opin.sym} -380 -110 0 0 {name=p4 lab=EN_I}
C {devices/opin.sym} -380 -80 0 0 {name=p5 lab=ENB_I}
C {devices/opin.sym} -380 -50 0 0 {name=p6 lab=NG}
C {devices/opin.sym} -380 -20 0 0 {name=p7 lab=PB}
C {devices/opin.sym} -380 10 0 0 {name=p8 lab=NB}
T {SCHMITT on VIN reading ENF: S = not EN, about 0.5 V of hysteresis} 80 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 -200 0 0 {name=MP1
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -230 0 1 {name=l1 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l2 sig_type=std_logic lab=ENF}
C {devices/lab_pin.sym} 540 -170 0 1 {name=l3 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 540 -200 0 1 {name=l4 sig_type=std_logic lab=VIN}
T {input stack, high-Vt: no current with EN 0.36 V below VIN} 500 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 940 -200 0 0 {name=MP2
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -230 0 1 {name=l5 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l6 sig_type=std_logic lab=ENF}
C {devices/lab_pin.sym} 960 -170 0 1 {name=l7 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 960 -200 0 1 {name=l8 sig_type=std_logic lab=VIN}
T {input stack, upper pfet} 920 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -200 0 0 {name=MN2
L=0.5
W=0.5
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
C {devices/lab_pin.sym} 1380 -230 0 1 {name=l9 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1340 -200 0 0 {name=l10 sig_type=std_logic lab=ENF}
C {devices/lab_pin.sym} 1380 -170 0 1 {name=l11 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1380 -200 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {input stack, upper nfet} 1340 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -200 0 0 {name=MN1
L=0.5
W=0.5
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
C {devices/lab_pin.sym} 1800 -230 0 1 {name=l13 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1760 -200 0 0 {name=l14 sig_type=std_logic lab=ENF}
C {devices/lab_pin.sym} 1800 -170 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 -200 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {input stack, lower nfet} 1760 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=MPF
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -230 0 1 {name=l17 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l18 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 2220 -170 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 -200 0 1 {name=l20 sig_type=std_logic lab=VIN}
T {feedback: lowers the falling threshold} 2180 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -40 0 0 {name=MNF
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l21 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 80 -40 0 0 {name=l22 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 120 -10 0 1 {name=l23 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 120 -40 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {feedback: raises the rising threshold} 80 5 0 0 0.15 0.15 {}
T {BUFFERS: E1 = EN, E2 = not EN, EN_I and ENB_I each drive about 0.5 pF of core gates} 500 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -40 0 0 {name=MI1P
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
C {devices/lab_pin.sym} 960 -70 0 1 {name=l25 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 920 -40 0 0 {name=l26 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 960 -10 0 1 {name=l27 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 960 -40 0 1 {name=l28 sig_type=std_logic lab=VIN}
T {first inverter} 920 5 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -40 0 0 {name=MI1N
L=0.5
W=0.5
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
C {devices/lab_pin.sym} 1380 -70 0 1 {name=l29 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 1340 -40 0 0 {name=l30 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1380 -10 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 -40 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {first inverter} 1340 5 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -40 0 0 {name=MI2P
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
C {devices/lab_pin.sym} 1800 -70 0 1 {name=l33 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1760 -40 0 0 {name=l34 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 1800 -10 0 1 {name=l35 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 1800 -40 0 1 {name=l36 sig_type=std_logic lab=VIN}
T {second inverter (x3)} 1760 5 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -40 0 0 {name=MI2N
L=0.5
W=1.5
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
C {devices/lab_pin.sym} 2220 -70 0 1 {name=l37 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 2180 -40 0 0 {name=l38 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 2220 -10 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 -40 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {second inverter} 2180 5 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 120 0 0 {name=MI3P
L=0.5
W=10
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
C {devices/lab_pin.sym} 120 90 0 1 {name=l41 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 80 120 0 0 {name=l42 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 120 150 0 1 {name=l43 sig_type=std_logic lab=EN_I}
C {devices/lab_pin.sym} 120 120 0 1 {name=l44 sig_type=std_logic lab=VIN}
T {EN_I driver: 2 to 3.5 ns edges into 0.5 pF; L = 0.5 keeps its off-current at 85 C to pA} 80 165 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 120 0 0 {name=MI3N
L=0.5
W=5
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
C {devices/lab_pin.sym} 540 90 0 1 {name=l45 sig_type=std_logic lab=EN_I}
C {devices/lab_pin.sym} 500 120 0 0 {name=l46 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 540 150 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 120 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {EN_I driver} 500 165 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 120 0 0 {name=MI4P
L=0.5
W=10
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
C {devices/lab_pin.sym} 960 90 0 1 {name=l49 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 920 120 0 0 {name=l50 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 960 150 0 1 {name=l51 sig_type=std_logic lab=ENB_I}
C {devices/lab_pin.sym} 960 120 0 1 {name=l52 sig_type=std_logic lab=VIN}
T {ENB_I driver, same as EN_I's} 920 165 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 120 0 0 {name=MI4N
L=0.5
W=5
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
C {devices/lab_pin.sym} 1380 90 0 1 {name=l53 sig_type=std_logic lab=ENB_I}
C {devices/lab_pin.sym} 1340 120 0 0 {name=l54 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 1380 150 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 120 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {ENB_I driver} 1340 165 0 0 0.15 0.15 {}
T {CLAMPS in power-down (gates at rail when enabled: fully off)} 1760 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 120 0 0 {name=MCG
L=0.5
W=10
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
C {devices/lab_pin.sym} 2220 90 0 1 {name=l57 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2180 120 0 0 {name=l58 sig_type=std_logic lab=EN_I}
C {devices/lab_pin.sym} 2220 150 0 1 {name=l59 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 2220 120 0 1 {name=l60 sig_type=std_logic lab=VIN}
T {NG clamp: 3 pF from 0 V to VIN - 0.1 V within 21 ns of the EN fall} 2180 165 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 280 0 0 {name=MCP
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
C {devices/lab_pin.sym} 120 250 0 1 {name=l61 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 80 280 0 0 {name=l62 sig_type=std_logic lab=EN_I}
C {devices/lab_pin.sym} 120 310 0 1 {name=l63 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 120 280 0 1 {name=l64 sig_type=std_logic lab=VIN}
T {PB to VIN} 80 325 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 280 0 0 {name=MCN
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
C {devices/lab_pin.sym} 540 250 0 1 {name=l65 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 500 280 0 0 {name=l66 sig_type=std_logic lab=ENB_I}
C {devices/lab_pin.sym} 540 310 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 280 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {NB to VSS} 500 325 0 0 0.15 0.15 {}
C {devices/capa.sym} 940 280 0 0 {name=CWS m=1 value=2f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 940 250 0 0 {name=l69 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 940 310 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {estimated wire load of S} 920 325 0 0 0.15 0.15 {}
C {devices/capa.sym} 1360 280 0 0 {name=CWE1 m=1 value=2f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 1360 250 0 0 {name=l71 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 1360 310 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {estimated wire load of E1} 1340 325 0 0 0.15 0.15 {}
C {devices/capa.sym} 1780 280 0 0 {name=CWE2 m=1 value=3f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l73 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 1780 310 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {estimated wire load of E2} 1760 325 0 0 0.15 0.15 {}
T {EN FILTER: ENF follows EN up through RF and CF (about 60 ns) and drops at once when EN falls,} 80 400 0 0 0.2 0.2 {}
T {so every EN low pulse of 1 ns or more powers kenrail down for at least 60 ns and never half way} 80 424 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 480 0 0 {name=RF
L=32
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 450 0 1 {name=lfr1 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 100 510 0 1 {name=lfr2 sig_type=std_logic lab=ENF}
C {devices/lab_pin.sym} 80 480 0 0 {name=lfr3 sig_type=std_logic lab=VSS}
T {235 kohm: with CF, the wake starts 60 to 70 ns after EN rises} 80 525 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 480 0 0 {name=CF model=cap_mim_m3_1 W=11.3 L=11.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 450 0 0 {name=lfc1 sig_type=std_logic lab=ENF}
C {devices/lab_pin.sym} 520 510 0 0 {name=lfc2 sig_type=std_logic lab=VSS}
T {0.26 pF} 500 525 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 940 480 0 0 {name=MQP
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 960 450 0 1 {name=lfMQPd sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 920 480 0 0 {name=lfMQPg sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 960 510 0 1 {name=lfMQPs sig_type=std_logic lab=ENQ}
C {devices/lab_pin.sym} 960 480 0 1 {name=lfMQPb sig_type=std_logic lab=VIN}
T {ENQ = not EN; high-Vt: no current with EN 0.36 V below VIN} 920 525 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 480 0 0 {name=MQN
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
C {devices/lab_pin.sym} 1380 450 0 1 {name=lfMQNd sig_type=std_logic lab=ENQ}
C {devices/lab_pin.sym} 1340 480 0 0 {name=lfMQNg sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1380 510 0 1 {name=lfMQNs sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 480 0 1 {name=lfMQNb sig_type=std_logic lab=VSS}
T {ENQ inverter} 1340 525 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 480 0 0 {name=MND
L=0.15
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
C {devices/lab_pin.sym} 1800 450 0 1 {name=lfMNDd sig_type=std_logic lab=ENF}
C {devices/lab_pin.sym} 1760 480 0 0 {name=lfMNDg sig_type=std_logic lab=ENQ}
C {devices/lab_pin.sym} 1800 510 0 1 {name=lfMNDs sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 480 0 1 {name=lfMNDb sig_type=std_logic lab=VSS}
T {empties CF within 1 ns of the EN fall} 1760 525 0 0 0.15 0.15 {}
