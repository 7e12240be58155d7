* kenrail power-down current
.include $ROOT/spice/kenrail.spice
.include $ROOT/benches/bank.spice

* supplies and sources
VVIN vsup 0 {vdd}
RVIN vsup vin 1
VVREF vrefs 0 0.6
RVREF vrefs vref 10k
VEN ens 0 PWL(0 {ven} 1u {ven} 1.001u 0 50u 0)
REN ens en 1k
XDUT vin vout vref en 0 kenrail

* column-bank load, held off
VLOAD vout bd 0
XBANK bd bref boff 0 kenrail_bank
VBOFF boff 0 {vdd}
IREF 0 bref 0

.option method=gear
.control
set num_threads=1
save v(vout) i(vvin)
tran 1n 50u 0 1n

* average I(VIN) after 40 us in power-down
let ivin = -i(vvin)
meas tran ipd_avg avg ivin from=40u to=50u
meas tran vout_pd find v(vout) at=50u
let ipd_ua = ipd_avg*1e6
echo "ipd_ua = $&ipd_ua"
echo "note: VOUT $&vout_pd V at the end of the power-down"
.endc
.end
