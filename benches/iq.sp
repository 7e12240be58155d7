* kenrail iq: ground current at {iload} (50 uA), the load excluded, from a settled transient
* From the power-down state (operating point with EN low), EN rises at 1 us with the bank at
* iload/10 from the same edge; after 35 us settled, iq_ua is the mean over 35 us to 40 us of
* I(VIN) - I(load): the supply current that does not reach the bank. A dead bias would pass this
* row by drawing nothing, so the deck also prints the bias current over the same window and
* voids the run below half its design value, or when VOUT does not regulate (1.1 V to 1.3 V).
.include $ROOT/spice/kenrail.spice
.include $ROOT/benches/bank.spice
.param iload=50u

* VIN from {vdd} through 1 ohm, VREF 0.6 V through 10 kohm, EN a {ven} pulse through 1 kohm
VVIN vsup 0 {vdd}
RVIN vsup vin 1
VVREF vrefs 0 0.6
RVREF vrefs vref 10k
VEN ens 0 PWL(0 0 1u 0 1.001u {ven} 40u {ven})
REN ens en 1k
XDUT vin vout vref en 0 kenrail

* column-bank load: VLOAD reads its current, IREF is the bank's reference, bank on from the EN edge
VLOAD vout bd 0
XBANK bd bref boff 0 kenrail_bank
VBOFF boff 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 40u 0)
IREF 0 bref PWL(0 0 1u 0 1.001u {iload/10} 40u {iload/10})

* bias monitor: one NB unit on the core's NB line, its drain on a source of its own so that it
* adds nothing to I(VIN). Probes of the core's own devices would not survive extraction.
VMON dmon 0 {vdd}
XMON dmon xdut.xloop.nb 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

.option method=gear
.control
set num_threads=1
save v(vout) i(vvin) i(vload) i(vmon)
tran 1n 40u 0 1n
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

* read the bias monitor over the same window (design 1 uA)
let imon = -i(vmon)
meas tran imon_avg avg imon from=35u to=40u
let ibias_ua = imon_avg*1e6
echo "ibias_ua = $&ibias_ua"
if ibias_ua < 0.5
  echo "ERROR: bias monitor $&ibias_ua uA, below half its design value (1 uA): dead bias"
end
.endc
.end
