* kenrail bias start-up

* start the VIN ramp so that it crosses 1.62 V at 101 us
.param t162 = {101u - 100u*1.62/vdd}
.option method=gear

* case 1, EN pulses
* EN rises at 1 us, then goes low for 2 ns to 10 us from 4 us on. The restart windows in the
* control block follow these times.
VVIN1 vsup1 0 {vdd}
RVIN1 vsup1 vin1 1
VEN1 ens1 0 PWL(0 0 1u 0 1.001u {ven}
+ 4u {ven} 4.001u 0 4.002u 0 4.003u {ven}
+ 7u {ven} 7.001u 0 7.005u 0 7.006u {ven}
+ 10u {ven} 10.001u 0 10.01u 0 10.011u {ven}
+ 13u {ven} 13.001u 0 13.015u 0 13.016u {ven}
+ 16u {ven} 16.001u 0 16.02u 0 16.021u {ven}
+ 19u {ven} 19.001u 0 19.05u 0 19.051u {ven}
+ 22u {ven} 22.001u 0 22.1u 0 22.101u {ven}
+ 25u {ven} 25.001u 0 26u 0 26.001u {ven}
+ 29u {ven} 29.001u 0 39u 0 39.001u {ven} 124u {ven})
REN1 ens1 en1 1k
xpd1 vin1 0 en1 eni1 enbi1 ng1 pb1 nb1 kenrail_pd
VIB1 vin1 vb1 0
xb1 vb1 0 enbi1 pb1 nb1 kenrail_bias

* case 2, VIN ramp
VVIN2 vsup2 0 PWL(0 0 {t162} 0 {t162 + 100u} {vdd} 124u {vdd})
RVIN2 vsup2 vin2 1
VEN2 ens2 0 {ven}
REN2 ens2 en2 1k
xpd2 vin2 0 en2 eni2 enbi2 ng2 pb2 nb2 kenrail_pd
VIB2 vin2 vb2 0
xb2 vb2 0 enbi2 pb2 nb2 kenrail_bias

* branch replicas
* Read the bias current on copies of the MP3 and MP4 stacks (drains held at PB and NB), because
* probes inside the cell would not survive extraction.
XR3A1 r3m1 pb1 vin1 vin1 sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=5 m=5
XR3B1 r3d1 pb1 r3m1 vin1 sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=5 m=5
VR31 r3d1 r3h1 0
ER31 r3h1 0 pb1 0 1
XR4A1 r4m1 pb1 vin1 vin1 sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=5 m=5
XR4B1 r4d1 pb1 r4m1 vin1 sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=5 m=5
VR41 r4d1 r4h1 0
ER41 r4h1 0 nb1 0 1
XR3A2 r3m2 pb2 vin2 vin2 sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=5 m=5
XR3B2 r3d2 pb2 r3m2 vin2 sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=5 m=5
VR32 r3d2 r3h2 0
ER32 r3h2 0 pb2 0 1
XR4A2 r4m2 pb2 vin2 vin2 sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=5 m=5
XR4B2 r4d2 pb2 r4m2 vin2 sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=5 m=5
VR42 r4d2 r4h2 0
ER42 r4h2 0 nb2 0 1

* core loads
* Load PB with 65 units including the replicas and NB with 90. The gate capacitances on EN_I,
* ENB_I and NG are estimates.
XLP1 dp1 pb1 vin1 vin1 sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=45 m=45
XLN1 dn1 nb1 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=90 m=90
EDP1 dp1 0 vin1 0 0.5
EDN1 dn1 0 vin1 0 0.5
CEN1 eni1 0 0.5p
CENB1 enbi1 0 0.5p
CNG1 ng1 0 3p
XLP2 dp2 pb2 vin2 vin2 sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=45 m=45
XLN2 dn2 nb2 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=90 m=90
EDP2 dp2 0 vin2 0 0.5
EDN2 dn2 0 vin2 0 0.5
CEN2 eni2 0 0.5p
CENB2 enbi2 0 0.5p
CNG2 ng2 0 3p

.save i(VIB1) i(VR31) i(VR41) i(VIB2) i(VR32) i(VR42) v(en1)

.control
set num_threads=1
tran 0.5n 123u 0 1n

* bias current and start-up share
let ib1 = i(VR31)
let ib2 = i(VR32)
let isu1 = i(VIB1) - i(VR31) - i(VR41)
let isu2 = i(VIB2) - i(VR32) - i(VR42)
meas tran ibf1 avg ib1 from=3.8u to=4u
meas tran isuf1 avg isu1 from=3.8u to=4u
meas tran ibf2 avg ib2 from=122.8u to=123u
meas tran isuf2 avg isu2 from=122.8u to=123u

* report each case
let ibias_ua = ibf1*1e6
let ibias_ratio = ibf1/2.37e-6
let startup_pct = 100*abs(isuf1)/ibf1
echo "ibias_ua = $&ibias_ua"
echo "ibias_ratio = $&ibias_ratio"
echo "startup_pct = $&startup_pct"
if ibias_ratio < 0.5
  echo "ERROR: bias current $&ibias_ua uA after the EN edge, below half its design value 2.37 uA: dead bias"
end
let ibias_ua = ibf2*1e6
let ibias_ratio = ibf2/2.37e-6
let startup_pct = 100*abs(isuf2)/ibf2
echo "ibias_ua = $&ibias_ua"
echo "ibias_ratio = $&ibias_ratio"
echo "startup_pct = $&startup_pct"
if ibias_ratio < 0.5
  echo "ERROR: bias current $&ibias_ua uA after the VIN ramp, below half its design value 2.37 uA: dead bias"
end

* restart times
* Time each restart into 5% of the running current. A pulse that the Schmitt input ignores reads
* 0, and a bias left dead reads the whole 3 us window and fails the row.
let dev1 = abs(ib1 - ibf1) gt 0.05*ibf1
let wend = vector(9)
let wend[0] = 4.003u
let wend[1] = 7.006u
let wend[2] = 10.011u
let wend[3] = 13.016u
let wend[4] = 16.021u
let wend[5] = 19.051u
let wend[6] = 22.101u
let wend[7] = 26.001u
let wend[8] = 39.001u
let wnext = vector(9)
let wnext[0] = 7u
let wnext[1] = 10u
let wnext[2] = 13u
let wnext[3] = 16u
let wnext[4] = 19u
let wnext[5] = 22u
let wnext[6] = 25u
let wnext[7] = 29u
let wnext[8] = 42u
let k = 0
while k < 9
  let inside = (time gt wend[k]) * (time lt wnext[k])
  let tlast = vecmax(dev1*inside*time)
  let t_restart_us = 0
  if tlast > 0
    let t_restart_us = (tlast - wend[k])*1e6
  end
  echo "t_restart_us = $&t_restart_us"
  let k = k + 1
end

* write the currents
set wr_singlescale
set wr_vecnames
wrdata bias_en.dat ib1
wrdata bias_ramp.dat ib2
.endc
.end
