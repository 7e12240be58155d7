v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
T {@symname} -70 -10 0 0 0.3 0.3 {}
T {@name} 105 -135 0 0 0.2 0.2 {}
T {kenrail_cbuf} -95 125 0 0 0.12 0.12 {}

B 5 -122.5 -102.5 -117.5 -97.5 {name=VIN dir=inout}
L 4 -120 -100 -100 -100 {}
T {VIN} -95 -104 0 0 0.15 0.15 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VSS dir=inout}
L 4 -120 -80 -100 -80 {}
T {VSS} -95 -84 0 0 0.15 0.15 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VOUT dir=in}
L 4 -120 -60 -100 -60 {}
T {VOUT} -95 -64 0 0 0.15 0.15 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=NG dir=in}
L 4 -120 -40 -100 -40 {}
T {NG} -95 -44 0 0 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=N1 dir=inout}
L 4 -120 -20 -100 -20 {}
T {N1} -95 -24 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=N1M dir=inout}
L 4 -120 0 -100 0 {}
T {N1M} -95 -4 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=PB dir=in}
L 4 -120 20 -100 20 {}
T {PB} -95 16 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=NB dir=in}
L 4 -120 40 -100 40 {}
T {NB} -95 36 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=EN_I dir=in}
L 4 -120 60 -100 60 {}
T {EN_I} -95 56 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=ENB_I dir=in}
L 4 -120 80 -100 80 {}
T {ENB_I} -95 76 0 0 0.15 0.15 {}
