* kenrail model, a hundred duty-cycled frames
.include $HEADER
.include $ROOT/benches/bank.spice
.include params.spice

* supplies and sources
* Each 40 us frame repeats from t = 0: EN rises at 1 us and falls at 31 us. The bank draws
* 0.5 mA from the EN rise, with row pulses to 5 mA starting 5, 11, 17 and 23 us after it
* (1 us up, 3 us held, 1 us down), and is switched off with EN.
VVIN vsup 0 {vdd}
RVIN vsup vin 1
VVREF vrefs 0 0.6
RVREF vrefs vref 10k
VEN ens 0 PWL(0 0 1u 0 1.001u {ven} 31u {ven} 31.001u 0 40u 0) r=0
REN ens en 1k
NKR vin vout vref en 0 kenrail_m

* column-bank load, off while EN is low
VLOAD vout bd 0
XBANK bd bref boff 0 kenrail_bank
VBOFF boff 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 31u 0 31.001u {vdd} 40u {vdd}) r=0
* The reference current is a 1 S transconductance on a repeating PWL voltage, because
* ngspice repeats (r=) only the PWL of a voltage source.
VIREF iref 0 PWL(0 0 1u 0 1.001u 50u
+ 6u 50u 7u 500u 10u 500u 11u 50u
+ 12u 50u 13u 500u 16u 500u 17u 50u
+ 18u 50u 19u 500u 22u 500u 23u 50u
+ 24u 50u 25u 500u 28u 500u 29u 50u
+ 31u 50u 31.001u 0 40u 0) r=0
GIREF 0 bref iref 0 1

.option method=gear
.control
set num_threads=1
save v(vout) v(en)
tran 10n 4000u 0 1n
let steps = length(time)
echo "note: $&steps time points over 100 frames"

* void the run unless VOUT regulates before the first row pulse of the last frame
meas tran vout_last avg v(vout) from=3965u to=3966u
echo "note: VOUT $&vout_last V before the last frame's first row pulse"
if (vout_last < 1.1) | (vout_last > 1.3)
  echo "ERROR: VOUT does not regulate in the last frame ($&vout_last V)"
end

* write the waveforms on a 10 ns grid
linearize v(vout) v(en)
set wr_singlescale
set wr_vecnames
wrdata frames.dat v(vout) v(en)
.endc
.end
