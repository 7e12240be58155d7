* kenrail supply rejection
.include $ROOT/spice/kenrail.spice
.include $ROOT/benches/bank.spice
.param iload=5m

* supplies and sources
VVIN vsup 0 DC {vdd} AC 1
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
save v(vout) v(vin) i(vload) i(vmon)
op
let vout_op = v(vout)
let il_ma = i(vload)*1e3
echo "note: VOUT $&vout_op V at a load of $&il_ma mA"

* check the bias monitor
let ibias_ua = -i(vmon)*1e6
echo "ibias_ua = $&ibias_ua"
if ibias_ua < 0.5
  echo "ERROR: bias monitor $&ibias_ua uA, below half its design value (1 uA): dead bias"
end

* rejection at 100 kHz
* Refer VOUT to v(vin) at the pin, after the 1 ohm source resistance.
ac dec 20 1e3 1e8
let rej = -db(v(vout)/v(vin))
meas ac psrr_db find rej at=1e5

* write the rejection curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata psrr.dat v(vout) v(vin)
.endc
.end
