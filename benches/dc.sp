* kenrail dc: VOUT at {iload}, DC load regulation 50 uA to 5 mA, pass-device saturation margin at 5 mA
* Prints vout_v (VOUT at iload), load_reg_mv (max - min of VOUT over a DC sweep of the bank's
* reference from 5 uA to 500 uA, a load of 50 uA to 5 mA), sat_margin_mv (|VDS| - |VDSAT| of the
* pass device at 5 mA), and the bias current ibias_ua (a dead bias voids the run).
.include $ROOT/spice/kenrail.spice
.include $ROOT/benches/bank.spice
.param iload=1m

* VIN from {vdd} through 1 ohm, VREF 0.6 V through 10 kohm, EN {ven} DC through 1 kohm (settled)
VVIN vsup 0 {vdd}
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
save v(vout) i(vload) i(vmon)

* operating point at iload
op
let vout_v = v(vout)
echo "vout_v = $&vout_v"
let iload_ma = i(vload)*1e3
echo "note: bank current at iload $&iload_ma mA"

* read the bias monitor (design 1 uA)
let ibias_ua = -i(vmon)*1e6
echo "ibias_ua = $&ibias_ua"
if ibias_ua < 0.5
  echo "ERROR: bias monitor $&ibias_ua uA, below half its design value (1 uA): dead bias"
end

* saturation margin of the pass device at 5 mA
alter iref dc = 500e-6
op
let vds_p = abs(@m.xdut.xloop.xpass.xmp.msky130_fd_pr__pfet_01v8[vds])
let vdsat_p = abs(@m.xdut.xloop.xpass.xmp.msky130_fd_pr__pfet_01v8[vdsat])
let sat_margin_mv = (vds_p - vdsat_p)*1e3
echo "sat_margin_mv = $&sat_margin_mv"
let i5_ma = i(vload)*1e3
echo "note: bank current for the margin $&i5_ma mA"

* DC load regulation: the bank's reference from 5 uA to 500 uA (load 50 uA to 5 mA)
dc iref 5e-6 500e-6 5e-6
meas dc vmax max v(vout)
meas dc vmin min v(vout)
let load_reg_mv = (vmax - vmin)*1e3
echo "load_reg_mv = $&load_reg_mv"
.endc
.end
