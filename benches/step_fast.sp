* kenrail step_fast: load steps 50 uA -> 5 mA -> 50 uA with 100 ns edges, from steady state
* The step bench with the bank's reference stepping 5 uA -> 500 uA (load 50 uA -> 5 mA) in 100 ns.
* Times (the post script benches/step_post.py uses the same):
*    0 us  steady state at 50 uA (operating point, EN {ven} DC)
*    5 us  edge up of the load, 100 ns; hold up to 26 us
*   26 us  edge down of the load, 100 ns; hold up to 47 us
*   47 us  end
* step_fast.dat holds VOUT and the inner nodes (for plots); the post script judges the ringing
* after each edge on VOUT and prints the deviations as information.
* An output that does not regulate shows no deviation at all, so the deck voids the run unless
* VOUT lies between 1.1 V and 1.3 V before each edge with the bias running.
.include $ROOT/spice/kenrail.spice
.include $ROOT/benches/bank.spice

* VIN from {vdd} through 1 ohm, VREF 0.6 V through 10 kohm, EN {ven} DC through 1 kohm (settled)
VVIN vsup 0 {vdd}
RVIN vsup vin 1
VVREF vrefs 0 0.6
RVREF vrefs vref 10k
VEN ens 0 {ven}
REN ens en 1k
XDUT vin vout vref en 0 kenrail

* column-bank load: VLOAD reads its current, IREF is the bank's reference, bank on
VLOAD vout bd 0
XBANK bd bref 0 0 kenrail_bank
IREF 0 bref PWL(0 5u 5u 5u 5.1u 500u 26u 500u 26.1u 5u 47u 5u)

* bias monitor: one NB unit on the core's NB line, its drain on a source of its own so that it
* adds nothing to I(VIN). Probes of the core's own devices would not survive extraction.
VMON dmon 0 {vdd}
XMON dmon xdut.xloop.nb 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

.option method=gear
.control
set num_threads=1
save v(vout) i(vload) i(vmon) v(xdut.xloop.ng) v(xdut.xloop.n1) v(xdut.xloop.n1m)
+ v(xdut.xloop.xcbuf.si) v(xdut.xloop.xcbuf.so) v(xdut.xloop.pb) v(xdut.xloop.nb)
tran 1n 47u 0 1n
meas tran iload_lo avg i(vload) from=4u to=5u
meas tran iload_hi avg i(vload) from=25u to=26u
let lo_ua = iload_lo*1e6
let hi_ma = iload_hi*1e3
echo "note: load $&lo_ua uA before the step, $&hi_ma mA at the top"
meas tran vout_lo avg v(vout) from=4.8u to=5u
meas tran vout_hi avg v(vout) from=25.8u to=26u
if (vout_lo < 1.1) | (vout_lo > 1.3) | (vout_hi < 1.1) | (vout_hi > 1.3)
  echo "ERROR: VOUT does not regulate before an edge ($&vout_lo V, $&vout_hi V)"
end

* read the bias monitor before the first edge (design 1 uA)
let imon = -i(vmon)
meas tran imon_avg avg imon from=4u to=5u
let ibias_ua = imon_avg*1e6
echo "ibias_ua = $&ibias_ua"
if ibias_ua < 0.5
  echo "ERROR: bias monitor $&ibias_ua uA, below half its design value (1 uA): dead bias"
end

set wr_singlescale
set wr_vecnames
wrdata step_fast.dat v(vout) v(xdut.xloop.ng) v(xdut.xloop.n1) v(xdut.xloop.n1m) v(xdut.xloop.xcbuf.si)
+ v(xdut.xloop.xcbuf.so) v(xdut.xloop.pb) v(xdut.xloop.nb)
.endc
.end
