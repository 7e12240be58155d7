* kenrail psrr: supply rejection at 100 kHz, load {iload} (5 mA)
* AC 1 on VIN's source; psrr_db = -20 log10 |v(vout) / v(vin)| at 100 kHz, v(vin) at the
* regulator's pin (after the 1 ohm source resistance). The AC analysis's operating point also
* prints the bias current (a dead bias voids the run).
.include $ROOT/spice/kenrail.spice
.include $ROOT/benches/bank.spice
.param iload=5m

* VIN from {vdd} through 1 ohm, VREF 0.6 V through 10 kohm, EN {ven} DC through 1 kohm (settled)
VVIN vsup 0 DC {vdd} AC 1
RVIN vsup vin 1
VVREF vrefs 0 0.6
RVREF vrefs vref 10k
VEN ens 0 {ven}
REN ens en 1k
XDUT vin vout vref en 0 kenrail

* column-bank load: VLOAD reads its current, IREF is the bank's reference (iload/10), bank on
VLOAD vout bd 0
XBANK bd bref 0 0 kenrail_bank
IREF 0 bref {iload/10}

* bias monitor: one NB unit on the core's NB line, its drain on a source of its own so that it
* adds nothing to I(VIN). Probes of the core's own devices would not survive extraction.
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

* read the bias monitor (design 1 uA)
let ibias_ua = -i(vmon)*1e6
echo "ibias_ua = $&ibias_ua"
if ibias_ua < 0.5
  echo "ERROR: bias monitor $&ibias_ua uA, below half its design value (1 uA): dead bias"
end

ac dec 20 1e3 1e8
let rej = -db(v(vout)/v(vin))
meas ac psrr_db find rej at=1e5
.endc
.end
