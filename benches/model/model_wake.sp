* kenrail model wake and re-wake
.include $HEADER
.include $ROOT/benches/bank.spice
.include params.spice
.param iload=1m

* supplies and sources
* The frame sequence of benches/wake.sp: EN rises at 1 us, the load goes to 5 mA at 11 us, EN
* falls at 16 us and rises again at 26 us, and the run ends at 36 us.
VVIN vsup 0 {vdd}
RVIN vsup vin 1
VVREF vrefs 0 0.6
RVREF vrefs vref 10k
VEN ens 0 PWL(0 0 1u 0 1.001u {ven} 16u {ven} 16.001u 0 26u 0 26.001u {ven} 36u {ven})
REN ens en 1k
NKR vin vout vref en 0 kenrail_m

* column-bank load, off while EN is low
VLOAD vout bd 0
XBANK bd bref boff 0 kenrail_bank
VBOFF boff 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 16u 0 16.001u {vdd} 26u {vdd} 26.001u 0 36u 0)
IREF 0 bref PWL(0 0 1u 0 1.001u {iload/10} 11u {iload/10} 12u 500u 16u 500u 16.001u 0
+ 26u 0 26.001u {iload/10} 36u {iload/10})

.option method=gear
.control
set num_threads=1
tran 1n 36u 0 1n

* void the run unless VOUT regulates at the end of each hold
meas tran vout_end1 avg v(vout) from=10.8u to=11u
meas tran vout_off find v(vout) at=26u
meas tran vout_end2 avg v(vout) from=35.8u to=36u
echo "note: VOUT $&vout_end1 V before the 5 mA frame, $&vout_off V at the re-wake, $&vout_end2 V at the end"
if (vout_end1 < 1.1) | (vout_end1 > 1.3) | (vout_end2 < 1.1) | (vout_end2 > 1.3)
  echo "ERROR: VOUT does not regulate at the end of a hold ($&vout_end1 V, $&vout_end2 V)"
end

* write the waveforms
set wr_singlescale
set wr_vecnames
wrdata model_wake.dat v(vout) v(nkr#ng) v(nkr#n1) v(nkr#n1m) v(nkr#si) v(nkr#so) v(nkr#core) v(nkr#eni)
+ i(vvin) i(vload)
.endc
.end
