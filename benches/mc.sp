* kenrail mismatch sample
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
* Mirror one NB unit onto a supply of its own, because probes inside the core would not
* survive extraction and the monitor must add nothing to I(VIN).
VMON dmon 0 {vdd}
XMON dmon xdut.xloop.nb 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
save v(vout) i(vload) i(vmon)

* read VOUT
* Set no seed here, because signoff draws each sample with fixed seeds.
op
let vout_mv = v(vout)*1e3
echo "vout_mv = $&vout_mv"

* check the bias monitor
let ibias_ua = -i(vmon)*1e6
echo "ibias_ua = $&ibias_ua"
if ibias_ua < 0.5
  echo "ERROR: bias monitor $&ibias_ua uA, below half its design value (1 uA): dead bias"
end
.endc
.end
