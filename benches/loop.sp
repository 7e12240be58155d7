* kenrail loop stability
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
XDUT vin vout vref en 0 fbd fbg kenrail_loop

* Tian injection at the FBD to FBG break
* Break between the divider tap and the pair's gate so that the divider stays loaded. Both
* sources are DC 0, which keeps the loop closed at DC.
VI fbg fbd 0 AC 1
II 0 fbd 0 AC 0

* column-bank load
* Step the load by 10% at 5 us, because the local loops through Ci and Co stay closed in the
* break and an unstable one would show only as ringing on VOUT.
VLOAD vout bd 0
XBANK bd bref 0 0 kenrail_bank
IREF 0 bref PULSE({iload/10} {iload/10*1.1} 5u 10n 10n 40u 100u)

* bias monitor
* Mirror one NB unit onto a supply of its own, because probes inside the core would not
* survive extraction and the monitor must add nothing to I(VIN).
VMON dmon 0 {vdd}
XMON dmon xdut.nb 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

.option method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(fbd) v(fbg) i(vi) i(vload) i(vmon)
op

* check the bias monitor
let ibias_ua = -i(vmon)*1e6
echo "ibias_ua = $&ibias_ua"
if ibias_ua < 0.5
  echo "ERROR: bias monitor $&ibias_ua uA, below half its design value (1 uA): dead bias"
end
let vout_op = v(vout)
echo "note: VOUT at the operating point $&vout_op V"

* voltage injection run
ac dec 40 100 1g
let vfbd = v(fbd)
let vfbg = v(fbg)
let ivi = i(vi)
wrdata loop1.dat vfbd vfbg ivi

* current injection run
alter @vi[acmag] = 0
alter @ii[acmag] = 1
ac dec 40 100 1g
let vfbd = v(fbd)
let vfbg = v(fbg)
let ivi = i(vi)
wrdata loop2.dat vfbd vfbg ivi

* load step for the ringing check
tran 1n 16u 0 1n
let vout = v(vout)
wrdata ring.dat vout
.endc
.end
