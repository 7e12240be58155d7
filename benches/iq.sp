* kenrail quiescent current
.include $ROOT/spice/kenrail.spice
.include $ROOT/benches/bank.spice
.param iload=50u

* supplies and sources
VVIN vsup 0 {vdd}
RVIN vsup vin 1
VVREF vrefs 0 0.6
RVREF vrefs vref 10k
VEN ens 0 PWL(0 0 1u 0 1.001u {ven} 40u {ven})
REN ens en 1k
XDUT vin vout vref en 0 kenrail

* column-bank load, on from the EN edge
VLOAD vout bd 0
XBANK bd bref boff 0 kenrail_bank
VBOFF boff 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 40u 0)
IREF 0 bref PWL(0 0 1u 0 1.001u {iload/10} 40u {iload/10})

* bias monitor
* Mirror one NB unit onto a supply of its own, because probes inside the core would not
* survive extraction and the monitor must add nothing to I(VIN).
VMON dmon 0 {vdd}
XMON dmon xdut.xloop.nb 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

.option method=gear
.control
set num_threads=1
save v(vout) i(vvin) i(vload) i(vmon)
tran 1n 40u 0 1n

* supply current that does not reach the bank
let ignd = -i(vvin) - i(vload)
meas tran ignd_avg avg ignd from=35u to=40u
meas tran iload_avg avg i(vload) from=35u to=40u
meas tran vout_avg avg v(vout) from=35u to=40u
let iq_ua = ignd_avg*1e6
let il_ua = iload_avg*1e6
echo "iq_ua = $&iq_ua"
echo "note: load $&il_ua uA, VOUT $&vout_avg V over the averaging window"
if (vout_avg < 1.1) | (vout_avg > 1.3)
  echo "ERROR: VOUT does not regulate over the averaging window ($&vout_avg V)"
end

* check the bias monitor over the same window
* Void a dead bias, because it would pass the row by drawing nothing.
let imon = -i(vmon)
meas tran imon_avg avg imon from=35u to=40u
let ibias_ua = imon_avg*1e6
echo "ibias_ua = $&ibias_ua"
if ibias_ua < 0.5
  echo "ERROR: bias monitor $&ibias_ua uA, below half its design value (1 uA): dead bias"
end
.endc
.end
