v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -70 100 -70 {}
L 4 -100 70 100 70 {}
L 4 -100 -70 -100 70 {}
L 4 100 -70 100 70 {}
T {@symname} -70 -10 0 0 0.3 0.3 {}
T {@name} 105 -85 0 0 0.2 0.2 {}
T {kenrail_bias} -95 75 0 0 0.12 0.12 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=VIN dir=inout}
L 4 -120 -50 -100 -50 {}
T {VIN} -95 -54 0 0 0.15 0.15 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=VSS dir=inout}
L 4 -120 -30 -100 -30 {}
T {VSS} -95 -34 0 0 0.15 0.15 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=ENB_I dir=in}
L 4 -120 -10 -100 -10 {}
T {ENB_I} -95 -14 0 0 0.15 0.15 {}
B 5 -122.5 7.5 -117.5 12.5 {name=PB dir=out}
L 4 -120 10 -100 10 {}
T {PB} -95 6 0 0 0.15 0.15 {}
B 5 -122.5 27.5 -117.5 32.5 {name=NB dir=out}
L 4 -120 30 -100 30 {}
T {NB} -95 26 0 0 0.15 0.15 {}
