* kenrail EN pulse recovery
.include $ROOT/spice/kenrail.spice
.include $ROOT/benches/bank.spice
.param iload=1m

* supplies and sources
VVIN vsup 0 {vdd}
RVIN vsup vin 1
VVREF vrefs 0 0.6
RVREF vrefs vref 10k
* EN pulses
* EN falls at 2, 10, 18, 26, 34, 42, 50 and 58 us and stays low for 2, 5, 10, 20, 50, 100, 1000
* and 10000 ns. The run ends at 75 us. benches/enpulse_post.py uses the same times.
VEN ens 0 PWL(0 {ven} 2u {ven} 2.001u 0 2.002u 0 2.003u {ven}
+ 10u {ven} 10.001u 0 10.005u 0 10.006u {ven}
+ 18u {ven} 18.001u 0 18.01u 0 18.011u {ven}
+ 26u {ven} 26.001u 0 26.02u 0 26.021u {ven}
+ 34u {ven} 34.001u 0 34.05u 0 34.051u {ven}
+ 42u {ven} 42.001u 0 42.1u 0 42.101u {ven}
+ 50u {ven} 50.001u 0 51u 0 51.001u {ven}
+ 58u {ven} 58.001u 0 68u 0 68.001u {ven} 75u {ven})
REN ens en 1k
XDUT vin vout vref en 0 kenrail

* column-bank load
VLOAD vout bd 0
XBANK bd bref 0 0 kenrail_bank
IREF 0 bref {iload/10}

* bias monitor
* Mirror one NB unit onto a supply of its own, because probes inside the core would not
* survive extraction and the monitor must add nothing to I(VIN).
VMON dmon 0 {vdd}
XMON dmon xdut.xloop.nb 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

.option method=gear
.control
set num_threads=1
save v(vout) v(en) i(vload) i(vmon) v(xdut.xloop.ng) v(xdut.xloop.n1) v(xdut.xloop.n1m)
+ v(xdut.xloop.xcbuf.si) v(xdut.xloop.xcbuf.so) v(xdut.xloop.pb) v(xdut.xloop.nb)
tran 1n 75u 0 1n

* void the run unless VOUT regulates before the first pulse and at the end
meas tran vout_start avg v(vout) from=1.8u to=2u
meas tran vout_end avg v(vout) from=74.8u to=75u
meas tran iload_end avg i(vload) from=74.8u to=75u
let il_ma = iload_end*1e3
echo "note: VOUT $&vout_start V before the first pulse, $&vout_end V at the end, load $&il_ma mA"
if (vout_start < 1.1) | (vout_start > 1.3) | (vout_end < 1.1) | (vout_end > 1.3)
  echo "ERROR: VOUT does not regulate before the first pulse or at the end ($&vout_start V, $&vout_end V)"
end

* check the bias monitor at the end
let imon = -i(vmon)
meas tran imon_avg avg imon from=74.8u to=75u
let ibias_ua = imon_avg*1e6
echo "ibias_ua = $&ibias_ua"
if ibias_ua < 0.5
  echo "ERROR: bias monitor $&ibias_ua uA, below half its design value (1 uA): dead bias"
end

* write the waveforms for the post script
set wr_singlescale
set wr_vecnames
wrdata enpulse.dat v(vout) v(en) v(xdut.xloop.ng) v(xdut.xloop.n1) v(xdut.xloop.n1m)
+ v(xdut.xloop.xcbuf.si) v(xdut.xloop.xcbuf.so) v(xdut.xloop.pb) v(xdut.xloop.nb)
.endc
.end
