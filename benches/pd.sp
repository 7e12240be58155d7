* kenrail pd: power-down current from VIN, EN low, settled
* EN starts high (operating point, regulating with the bank off), falls at 1 us (1 ns edge); after
* 40 us in power-down, ipd_ua is the mean of I(VIN) over 40 us to 50 us. The bank stays off (its
* reference at zero, REF held at VSS), so VOUT decays through the divider only.
.include $ROOT/spice/kenrail.spice
.include $ROOT/benches/bank.spice

* VIN from {vdd} through 1 ohm, VREF 0.6 V through 10 kohm, EN a {ven} pulse through 1 kohm
VVIN vsup 0 {vdd}
RVIN vsup vin 1
VVREF vrefs 0 0.6
RVREF vrefs vref 10k
VEN ens 0 PWL(0 {ven} 1u {ven} 1.001u 0 50u 0)
REN ens en 1k
XDUT vin vout vref en 0 kenrail

* column-bank load, off: VLOAD reads its current
VLOAD vout bd 0
XBANK bd bref boff 0 kenrail_bank
VBOFF boff 0 {vdd}
IREF 0 bref 0

.option method=gear
.control
set num_threads=1
save v(vout) i(vvin)
tran 1n 50u 0 1n
let ivin = -i(vvin)
meas tran ipd_avg avg ivin from=40u to=50u
meas tran vout_pd find v(vout) at=50u
let ipd_ua = ipd_avg*1e6
echo "ipd_ua = $&ipd_ua"
echo "note: VOUT $&vout_pd V at the end of the power-down"
.endc
.end
