* kenrail core saturation margins
.include $ROOT/spice/kenrail.spice
.include $ROOT/benches/bank.spice
.param iload=1m

* supplies and sources
VVIN vsup 0 {vdd}
RVIN vsup vin 1
VVREF vrefs 0 0.6
RVREF vrefs vref 10k
VEN ens 0 {ven}
REN ens en 1k
XDUT vin vout vref en 0 kenrail

* column-bank load
VLOAD vout bd 0
XBANK bd bref 0 0 kenrail_bank
IREF 0 bref {iload/10}

* bias monitor
VMON mon 0 {vdd}
XMON mon xdut.xloop.nb 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

.control
set num_threads=1
* check the bias
op
let ibias_ua = -i(vmon)*1e6
echo "ibias_ua = $&ibias_ua"
if ibias_ua < 0.5
  echo "ERROR: bias current $&ibias_ua uA a unit is below half its design value (1 uA): dead bias"
end

* margins of the saturated devices
let m0 = (abs(@m.xdut.xloop.xea.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xloop.xea.xmt.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let m1 = (abs(@m.xdut.xloop.xea.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xloop.xea.xm6.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let m2 = (abs(@m.xdut.xloop.xcbuf.xmos.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xloop.xcbuf.xmos.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let m3 = (abs(@m.xdut.xloop.xcbuf.xmosc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xloop.xcbuf.xmosc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let m4 = (abs(@m.xdut.xloop.xcbuf.xmis.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xloop.xcbuf.xmis.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let m5 = (abs(@m.xdut.xloop.xcbuf.xmisc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xloop.xcbuf.xmisc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let m6 = (abs(@m.xdut.xloop.xea.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xloop.xea.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let m7 = (abs(@m.xdut.xloop.xea.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xloop.xea.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let m8 = (abs(@m.xdut.xloop.xea.xm3t.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xloop.xea.xm3t.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let m9 = (abs(@m.xdut.xloop.xea.xm4t.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xloop.xea.xm4t.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let m10 = (abs(@m.xdut.xloop.xea.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xloop.xea.xm5.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let m11 = (abs(@m.xdut.xloop.xcbuf.xmo.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xloop.xcbuf.xmo.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let m12 = (abs(@m.xdut.xloop.xcbuf.xmokc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xloop.xcbuf.xmokc.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let m13 = (abs(@m.xdut.xloop.xcbuf.xmok.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xloop.xcbuf.xmok.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let m14 = (abs(@m.xdut.xloop.xcbuf.xmi.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xloop.xcbuf.xmi.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let m15 = (abs(@m.xdut.xloop.xcbuf.xmikc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xloop.xcbuf.xmikc.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let m16 = (abs(@m.xdut.xloop.xcbuf.xmik.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xloop.xcbuf.xmik.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "note: MT $&m0 mV"
echo "note: M6 $&m1 mV"
echo "note: MOS $&m2 mV"
echo "note: MOSC $&m3 mV"
echo "note: MIS $&m4 mV"
echo "note: MISC $&m5 mV"
echo "note: M1 $&m6 mV"
echo "note: M2 $&m7 mV"
echo "note: M3T $&m8 mV"
echo "note: M4T $&m9 mV"
echo "note: M5 $&m10 mV"
echo "note: MO $&m11 mV"
echo "note: MOKC $&m12 mV"
echo "note: MOK $&m13 mV"
echo "note: MI $&m14 mV"
echo "note: MIKC $&m15 mV"
echo "note: MIK $&m16 mV"

* take the least margin
let sat_core_mv = m0
if m1 < sat_core_mv
  let sat_core_mv = m1
end
if m2 < sat_core_mv
  let sat_core_mv = m2
end
if m3 < sat_core_mv
  let sat_core_mv = m3
end
if m4 < sat_core_mv
  let sat_core_mv = m4
end
if m5 < sat_core_mv
  let sat_core_mv = m5
end
if m6 < sat_core_mv
  let sat_core_mv = m6
end
if m7 < sat_core_mv
  let sat_core_mv = m7
end
if m8 < sat_core_mv
  let sat_core_mv = m8
end
if m9 < sat_core_mv
  let sat_core_mv = m9
end
if m10 < sat_core_mv
  let sat_core_mv = m10
end
if m11 < sat_core_mv
  let sat_core_mv = m11
end
if m12 < sat_core_mv
  let sat_core_mv = m12
end
if m13 < sat_core_mv
  let sat_core_mv = m13
end
if m14 < sat_core_mv
  let sat_core_mv = m14
end
if m15 < sat_core_mv
  let sat_core_mv = m15
end
if m16 < sat_core_mv
  let sat_core_mv = m16
end
echo "sat_core_mv = $&sat_core_mv"
.endc
.end
