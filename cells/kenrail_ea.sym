v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -130 100 -130 {}
L 4 -100 130 100 130 {}
L 4 -100 -130 -100 130 {}
L 4 100 -130 100 130 {}
T {@symname} -70 -10 0 0 0.3 0.3 {}
T {@name} 105 -145 0 0 0.2 0.2 {}
T {kenrail_ea} -95 135 0 0 0.12 0.12 {}

B 5 -122.5 -112.5 -117.5 -107.5 {name=VIN dir=inout}
L 4 -120 -110 -100 -110 {}
T {VIN} -95 -114 0 0 0.15 0.15 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=VSS dir=inout}
L 4 -120 -90 -100 -90 {}
T {VSS} -95 -94 0 0 0.15 0.15 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=VREF dir=in}
L 4 -120 -70 -100 -70 {}
T {VREF} -95 -74 0 0 0.15 0.15 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=FBG dir=in}
L 4 -120 -50 -100 -50 {}
T {FBG} -95 -54 0 0 0.15 0.15 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=PB dir=in}
L 4 -120 -30 -100 -30 {}
T {PB} -95 -34 0 0 0.15 0.15 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=NB dir=in}
L 4 -120 -10 -100 -10 {}
T {NB} -95 -14 0 0 0.15 0.15 {}
B 5 -122.5 7.5 -117.5 12.5 {name=N1 dir=inout}
L 4 -120 10 -100 10 {}
T {N1} -95 6 0 0 0.15 0.15 {}
B 5 -122.5 27.5 -117.5 32.5 {name=N1M dir=inout}
L 4 -120 30 -100 30 {}
T {N1M} -95 26 0 0 0.15 0.15 {}
B 5 -122.5 47.5 -117.5 52.5 {name=NG dir=out}
L 4 -120 50 -100 50 {}
T {NG} -95 46 0 0 0.15 0.15 {}
B 5 -122.5 67.5 -117.5 72.5 {name=EN_I dir=in}
L 4 -120 70 -100 70 {}
T {EN_I} -95 66 0 0 0.15 0.15 {}
B 5 -122.5 87.5 -117.5 92.5 {name=ENB_I dir=in}
L 4 -120 90 -100 90 {}
T {ENB_I} -95 86 0 0 0.15 0.15 {}
