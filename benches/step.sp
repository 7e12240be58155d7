* kenrail load step
.include $ROOT/spice/kenrail.spice
.include $ROOT/benches/bank.spice

* supplies and sources
VVIN vsup 0 {vdd}
RVIN vsup vin 1
VVREF vrefs 0 0.6
RVREF vrefs vref 10k
VEN ens 0 {ven}
REN ens en 1k
XDUT vin vout vref en 0 kenrail

* column-bank load
* Step the load from 50 uA to 5 mA at 5 us and back at 26 us, with 1 us edges. The run ends at
* 47 us. benches/step_post.py uses the same times.
VLOAD vout bd 0
XBANK bd bref 0 0 kenrail_bank
IREF 0 bref PWL(0 5u 5u 5u 6u 500u 26u 500u 27u 5u 47u 5u)

* bias monitor
* Mirror one NB unit onto a supply of its own, because probes inside the core would not
* survive extraction and the monitor must add nothing to I(VIN).
VMON dmon 0 {vdd}
XMON dmon xdut.xloop.nb 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

.option method=gear
.control
set num_threads=1
save v(vout) i(vload) i(vmon) v(xdut.xloop.ng) v(xdut.xloop.n1) v(xdut.xloop.n1m)
+ v(xdut.xloop.xcbuf.si) v(xdut.xloop.xcbuf.so) v(xdut.xloop.pb) v(xdut.xloop.nb)
tran 1n 47u 0 1n

* read the load
meas tran iload_lo avg i(vload) from=4u to=5u
meas tran iload_hi avg i(vload) from=25u to=26u
let lo_ua = iload_lo*1e6
let hi_ma = iload_hi*1e3
echo "note: load $&lo_ua uA before the step, $&hi_ma mA at the top"

* void the run unless VOUT regulates before each edge
* A dead output shows no deviation at all, so it must not pass.
meas tran vout_lo avg v(vout) from=4.8u to=5u
meas tran vout_hi avg v(vout) from=25.8u to=26u
if (vout_lo < 1.1) | (vout_lo > 1.3) | (vout_hi < 1.1) | (vout_hi > 1.3)
  echo "ERROR: VOUT does not regulate before an edge ($&vout_lo V, $&vout_hi V)"
end

* check the bias monitor before the first edge
let imon = -i(vmon)
meas tran imon_avg avg imon from=4u to=5u
let ibias_ua = imon_avg*1e6
echo "ibias_ua = $&ibias_ua"
if ibias_ua < 0.5
  echo "ERROR: bias monitor $&ibias_ua uA, below half its design value (1 uA): dead bias"
end

* write the waveforms for the post script
set wr_singlescale
set wr_vecnames
wrdata step.dat v(vout) v(xdut.xloop.ng) v(xdut.xloop.n1) v(xdut.xloop.n1m) v(xdut.xloop.xcbuf.si)
+ v(xdut.xloop.xcbuf.so) v(xdut.xloop.pb) v(xdut.xloop.nb)
.endc
.end
