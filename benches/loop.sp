* kenrail loop: phase margin, gain margin and unity-gain frequency at {iload}
* Tian's double injection between FBD (divider tap) and FBG (input pair's gate) on kenrail_loop,
* so that the divider stays loaded by the pair's gate and the feedback node's pole is measured.
* Run 1: Vi AC 1 (voltage injection), run 2: Ii AC 1 (current injection into FBD); the post
* script (kenrail.measure loop) forms the return ratio from v(FBD), v(FBG) and i(Vi) of both runs.
* The local loops through Ci and Co stay closed in this break, so an unstable local loop could
* hide behind a normal-looking crossing: the deck also steps the load by 10% in 10 ns on the
* closed loop and the post script voids the run unless VOUT's ringing has died out.
.include $ROOT/spice/kenrail.spice
.include $ROOT/benches/bank.spice
.param iload=1m

* VIN from {vdd} through 1 ohm, VREF 0.6 V through 10 kohm, EN {ven} DC through 1 kohm
VVIN vsup 0 {vdd}
RVIN vsup vin 1
VVREF vrefs 0 0.6
RVREF vrefs vref 10k
VEN ens 0 {ven}
REN ens en 1k
XDUT vin vout vref en 0 fbd fbg kenrail_loop

* the break: Vi from FBD to FBG (positive node FBG), Ii into FBD; DC 0, so the loop is closed at DC
VI fbg fbd 0 AC 1
II 0 fbd 0 AC 0

* column-bank load; for the ringing check its reference steps by 10% at 5 us with 10 ns edges
VLOAD vout bd 0
XBANK bd bref 0 0 kenrail_bank
IREF 0 bref PULSE({iload/10} {iload/10*1.1} 5u 10n 10n 40u 100u)

* bias monitor: one NB unit on the loop's NB line, its drain on a source of its own so that it
* adds nothing to I(VIN). Probes of the core's own devices would not survive extraction.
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
* read the bias monitor (design 1 uA)
let ibias_ua = -i(vmon)*1e6
echo "ibias_ua = $&ibias_ua"
if ibias_ua < 0.5
  echo "ERROR: bias monitor $&ibias_ua uA, below half its design value (1 uA): dead bias"
end
let vout_op = v(vout)
echo "note: VOUT at the operating point $&vout_op V"

ac dec 40 100 1g
let vfbd = v(fbd)
let vfbg = v(fbg)
let ivi = i(vi)
wrdata loop1.dat vfbd vfbg ivi
alter @vi[acmag] = 0
alter @ii[acmag] = 1
ac dec 40 100 1g
let vfbd = v(fbd)
let vfbg = v(fbg)
let ivi = i(vi)
wrdata loop2.dat vfbd vfbg ivi

tran 1n 16u 0 1n
let vout = v(vout)
wrdata ring.dat vout
.endc
.end
