* kenrail wake and re-wake
.include $ROOT/spice/kenrail.spice
.include $ROOT/benches/bank.spice
.param iload=1m

* supplies and sources
* Start in power-down. EN rises at 1 us, the load goes to 5 mA at 11 us, EN falls at 16 us and
* rises again at 26 us, and the run ends at 36 us. benches/wake_post.py uses the same times.
VVIN vsup 0 {vdd}
RVIN vsup vin 1
VVREF vrefs 0 0.6
RVREF vrefs vref 10k
VEN ens 0 PWL(0 0 1u 0 1.001u {ven} 16u {ven} 16.001u 0 26u 0 26.001u {ven} 36u {ven})
REN ens en 1k
XDUT vin vout vref en 0 kenrail

* column-bank load, off while EN is low
VLOAD vout bd 0
XBANK bd bref boff 0 kenrail_bank
VBOFF boff 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 16u 0 16.001u {vdd} 26u {vdd} 26.001u 0 36u 0)
IREF 0 bref PWL(0 0 1u 0 1.001u {iload/10} 11u {iload/10} 12u 500u 16u 500u 16.001u 0
+ 26u 0 26.001u {iload/10} 36u {iload/10})

* bias monitor
* Mirror one NB unit onto a supply of its own, because probes inside the core would not
* survive extraction and the monitor must add nothing to I(VIN).
VMON dmon 0 {vdd}
XMON dmon xdut.xloop.nb 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

.option method=gear
.control
set num_threads=1
save v(vout) i(vmon) v(xdut.xloop.ng) v(xdut.xloop.n1) v(xdut.xloop.n1m) v(xdut.xloop.xcbuf.si)
+ v(xdut.xloop.xcbuf.so) v(xdut.xloop.pb) v(xdut.xloop.nb)
tran 1n 36u 0 1n

* void the run unless VOUT regulates at the end of each hold
* A wake that never regulates would settle at once onto a dead output.
meas tran vout_end1 avg v(vout) from=10.8u to=11u
meas tran vout_off find v(vout) at=26u
meas tran vout_end2 avg v(vout) from=35.8u to=36u
echo "note: VOUT $&vout_end1 V before the 5 mA frame, $&vout_off V at the re-wake, $&vout_end2 V at the end"
if (vout_end1 < 1.1) | (vout_end1 > 1.3) | (vout_end2 < 1.1) | (vout_end2 > 1.3)
  echo "ERROR: VOUT does not regulate at the end of a hold ($&vout_end1 V, $&vout_end2 V)"
end

* check the bias monitor before the 5 mA frame
let imon = -i(vmon)
meas tran imon_avg avg imon from=10.8u to=11u
let ibias_ua = imon_avg*1e6
echo "ibias_ua = $&ibias_ua"
if ibias_ua < 0.5
  echo "ERROR: bias monitor $&ibias_ua uA, below half its design value (1 uA): dead bias"
end

* write the waveforms for the post script
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(vout) v(xdut.xloop.ng) v(xdut.xloop.n1) v(xdut.xloop.n1m) v(xdut.xloop.xcbuf.si)
+ v(xdut.xloop.xcbuf.so) v(xdut.xloop.pb) v(xdut.xloop.nb)
.endc
.end
