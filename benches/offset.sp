* kenrail offset by function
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

.control
set num_threads=1
* nominal VOUT
op
let vout_mv = v(vout) * 1e3
echo "vout_mv = $&vout_mv"

* Keep scalars in the constants plot, because each op opens a new plot and every plot reads
* the constants.
setplot const
let v0 = op1.vout_mv / 1e3

* sums of squares by function
* 0 pair, 1 mirror, 2 tail and stage 2, 3 buffer sources and sinks,
* 4 buffer common gates and their gate bias, 5 bias cell, 6 divider, 7 pass device
let acc = vector(8) * 0

* threshold slopes (V um)
set s_n = 3.356e-3
set s_nl = 5.456e-3
set s_p = 5.856e-3
set s_pl = 1.089e-2

* res_high_po slopes, body (um) and heads (um^0.5)
set s_rb = 2.060e-2
set s_rh = 6.300e-2

* model names
set n = sky130_fd_pr__nfet_01v8
set nl = sky130_fd_pr__nfet_01v8_lvt
set p = sky130_fd_pr__pfet_01v8
set pl = sky130_fd_pr__pfet_01v8_lvt

* input pair
* Step each device's delvto by slope / sqrt(W L m) in turn, read VOUT and restore it. The
* power-down devices and parks (off while EN is high) and the capacitors are left out. Run
* this on the schematic only, because extraction renames the devices.
set gi = 0
set slope = $s_pl
set model = $pl
foreach d xea.xm1 xea.xm2
  setplot const
  let w = @m.xdut.xloop.{$d}.m{$model}[w] * 1e6
  let l = @m.xdut.xloop.{$d}.m{$model}[l] * 1e6
  let m = @m.xdut.xloop.{$d}.m{$model}[m]
  let d0 = @m.xdut.xloop.{$d}.m{$model}[delvto]
  let sig = $slope / sqrt(w * l * m)
  alter @m.xdut.xloop.{$d}.m{$model}[delvto] = d0 + sig
  op
  let dv = (v(vout) - v0) * 1e3
  alter @m.xdut.xloop.{$d}.m{$model}[delvto] = d0
  let acc[$gi] = acc[$gi] + dv * dv
  echo "note: $d sigma $&sig V, vout $&dv mV"
end

* mirror
set gi = 1
set slope = $s_n
set model = $n
foreach d xea.xm3b xea.xm4b xea.xm3t xea.xm4t
  setplot const
  let w = @m.xdut.xloop.{$d}.m{$model}[w] * 1e6
  let l = @m.xdut.xloop.{$d}.m{$model}[l] * 1e6
  let m = @m.xdut.xloop.{$d}.m{$model}[m]
  let d0 = @m.xdut.xloop.{$d}.m{$model}[delvto]
  let sig = $slope / sqrt(w * l * m)
  alter @m.xdut.xloop.{$d}.m{$model}[delvto] = d0 + sig
  op
  let dv = (v(vout) - v0) * 1e3
  alter @m.xdut.xloop.{$d}.m{$model}[delvto] = d0
  let acc[$gi] = acc[$gi] + dv * dv
  echo "note: $d sigma $&sig V, vout $&dv mV"
end

* tail and stage 2
set gi = 2
set slope = $s_n
set model = $n
foreach d xea.xm5 xea.xm5l
  setplot const
  let w = @m.xdut.xloop.{$d}.m{$model}[w] * 1e6
  let l = @m.xdut.xloop.{$d}.m{$model}[l] * 1e6
  let m = @m.xdut.xloop.{$d}.m{$model}[m]
  let d0 = @m.xdut.xloop.{$d}.m{$model}[delvto]
  let sig = $slope / sqrt(w * l * m)
  alter @m.xdut.xloop.{$d}.m{$model}[delvto] = d0 + sig
  op
  let dv = (v(vout) - v0) * 1e3
  alter @m.xdut.xloop.{$d}.m{$model}[delvto] = d0
  let acc[$gi] = acc[$gi] + dv * dv
  echo "note: $d sigma $&sig V, vout $&dv mV"
end
set slope = $s_p
set model = $p
foreach d xea.xmt xea.xm6
  setplot const
  let w = @m.xdut.xloop.{$d}.m{$model}[w] * 1e6
  let l = @m.xdut.xloop.{$d}.m{$model}[l] * 1e6
  let m = @m.xdut.xloop.{$d}.m{$model}[m]
  let d0 = @m.xdut.xloop.{$d}.m{$model}[delvto]
  let sig = $slope / sqrt(w * l * m)
  alter @m.xdut.xloop.{$d}.m{$model}[delvto] = d0 + sig
  op
  let dv = (v(vout) - v0) * 1e3
  alter @m.xdut.xloop.{$d}.m{$model}[delvto] = d0
  let acc[$gi] = acc[$gi] + dv * dv
  echo "note: $d sigma $&sig V, vout $&dv mV"
end

* buffer sources and sinks
* The trip devices of the local lines (MPT, MNT, MIP, MIN, MFP, MNU, MPU, MFN) are left out:
* they are off once the lines are in.
set gi = 3
set slope = $s_p
set model = $p
foreach d xcbuf.xmos xcbuf.xmis
  setplot const
  let w = @m.xdut.xloop.{$d}.m{$model}[w] * 1e6
  let l = @m.xdut.xloop.{$d}.m{$model}[l] * 1e6
  let m = @m.xdut.xloop.{$d}.m{$model}[m]
  let d0 = @m.xdut.xloop.{$d}.m{$model}[delvto]
  let sig = $slope / sqrt(w * l * m)
  alter @m.xdut.xloop.{$d}.m{$model}[delvto] = d0 + sig
  op
  let dv = (v(vout) - v0) * 1e3
  alter @m.xdut.xloop.{$d}.m{$model}[delvto] = d0
  let acc[$gi] = acc[$gi] + dv * dv
  echo "note: $d sigma $&sig V, vout $&dv mV"
end
set slope = $s_pl
set model = $pl
foreach d xcbuf.xmosc xcbuf.xmisc
  setplot const
  let w = @m.xdut.xloop.{$d}.m{$model}[w] * 1e6
  let l = @m.xdut.xloop.{$d}.m{$model}[l] * 1e6
  let m = @m.xdut.xloop.{$d}.m{$model}[m]
  let d0 = @m.xdut.xloop.{$d}.m{$model}[delvto]
  let sig = $slope / sqrt(w * l * m)
  alter @m.xdut.xloop.{$d}.m{$model}[delvto] = d0 + sig
  op
  let dv = (v(vout) - v0) * 1e3
  alter @m.xdut.xloop.{$d}.m{$model}[delvto] = d0
  let acc[$gi] = acc[$gi] + dv * dv
  echo "note: $d sigma $&sig V, vout $&dv mV"
end
set slope = $s_n
set model = $n
foreach d xcbuf.xmok xcbuf.xmokc xcbuf.xmik xcbuf.xmikc
  setplot const
  let w = @m.xdut.xloop.{$d}.m{$model}[w] * 1e6
  let l = @m.xdut.xloop.{$d}.m{$model}[l] * 1e6
  let m = @m.xdut.xloop.{$d}.m{$model}[m]
  let d0 = @m.xdut.xloop.{$d}.m{$model}[delvto]
  let sig = $slope / sqrt(w * l * m)
  alter @m.xdut.xloop.{$d}.m{$model}[delvto] = d0 + sig
  op
  let dv = (v(vout) - v0) * 1e3
  alter @m.xdut.xloop.{$d}.m{$model}[delvto] = d0
  let acc[$gi] = acc[$gi] + dv * dv
  echo "note: $d sigma $&sig V, vout $&dv mV"
end

* buffer common gates and gate bias
set gi = 4
set slope = $s_n
set model = $n
foreach d xcbuf.xmo xcbuf.xmi xcbuf.xmbo xcbuf.xmbi xcbuf.xmbn xcbuf.xmnr xcbuf.xmnk
  setplot const
  let w = @m.xdut.xloop.{$d}.m{$model}[w] * 1e6
  let l = @m.xdut.xloop.{$d}.m{$model}[l] * 1e6
  let m = @m.xdut.xloop.{$d}.m{$model}[m]
  let d0 = @m.xdut.xloop.{$d}.m{$model}[delvto]
  let sig = $slope / sqrt(w * l * m)
  alter @m.xdut.xloop.{$d}.m{$model}[delvto] = d0 + sig
  op
  let dv = (v(vout) - v0) * 1e3
  alter @m.xdut.xloop.{$d}.m{$model}[delvto] = d0
  let acc[$gi] = acc[$gi] + dv * dv
  echo "note: $d sigma $&sig V, vout $&dv mV"
end
set slope = $s_p
set model = $p
foreach d xcbuf.xmbos xcbuf.xmbis xcbuf.xmbns xcbuf.xmpr xcbuf.xmpk
  setplot const
  let w = @m.xdut.xloop.{$d}.m{$model}[w] * 1e6
  let l = @m.xdut.xloop.{$d}.m{$model}[l] * 1e6
  let m = @m.xdut.xloop.{$d}.m{$model}[m]
  let d0 = @m.xdut.xloop.{$d}.m{$model}[delvto]
  let sig = $slope / sqrt(w * l * m)
  alter @m.xdut.xloop.{$d}.m{$model}[delvto] = d0 + sig
  op
  let dv = (v(vout) - v0) * 1e3
  alter @m.xdut.xloop.{$d}.m{$model}[delvto] = d0
  let acc[$gi] = acc[$gi] + dv * dv
  echo "note: $d sigma $&sig V, vout $&dv mV"
end

* bias cell
set gi = 5
set slope = $s_n
set model = $n
foreach d xbias.xmn1a xbias.xmn1b xbias.xmn2a xbias.xmn2b xbias.xmen xbias.xmin xbias.xmr1a xbias.xmr1b xbias.xmr2a xbias.xmr2b xbias.xmyn xbias.xmys xbias.xmyr xbias.xmyin xbias.xmi2 xbias.xmis2
  setplot const
  let w = @m.xdut.xloop.{$d}.m{$model}[w] * 1e6
  let l = @m.xdut.xloop.{$d}.m{$model}[l] * 1e6
  let m = @m.xdut.xloop.{$d}.m{$model}[m]
  let d0 = @m.xdut.xloop.{$d}.m{$model}[delvto]
  let sig = $slope / sqrt(w * l * m)
  alter @m.xdut.xloop.{$d}.m{$model}[delvto] = d0 + sig
  op
  let dv = (v(vout) - v0) * 1e3
  alter @m.xdut.xloop.{$d}.m{$model}[delvto] = d0
  let acc[$gi] = acc[$gi] + dv * dv
  echo "note: $d sigma $&sig V, vout $&dv mV"
end
set slope = $s_nl
set model = $nl
foreach d xbias.xmsq
  setplot const
  let w = @m.xdut.xloop.{$d}.m{$model}[w] * 1e6
  let l = @m.xdut.xloop.{$d}.m{$model}[l] * 1e6
  let m = @m.xdut.xloop.{$d}.m{$model}[m]
  let d0 = @m.xdut.xloop.{$d}.m{$model}[delvto]
  let sig = $slope / sqrt(w * l * m)
  alter @m.xdut.xloop.{$d}.m{$model}[delvto] = d0 + sig
  op
  let dv = (v(vout) - v0) * 1e3
  alter @m.xdut.xloop.{$d}.m{$model}[delvto] = d0
  let acc[$gi] = acc[$gi] + dv * dv
  echo "note: $d sigma $&sig V, vout $&dv mV"
end
set slope = $s_p
set model = $p
foreach d xbias.xmp3a xbias.xmp3b xbias.xmp4a xbias.xmp4b xbias.xmep xbias.xmip xbias.xmss xbias.xmrp xbias.xmrq xbias.xmjs xbias.xmj xbias.xmyp xbias.xmyh xbias.xmyip xbias.xmxa
  setplot const
  let w = @m.xdut.xloop.{$d}.m{$model}[w] * 1e6
  let l = @m.xdut.xloop.{$d}.m{$model}[l] * 1e6
  let m = @m.xdut.xloop.{$d}.m{$model}[m]
  let d0 = @m.xdut.xloop.{$d}.m{$model}[delvto]
  let sig = $slope / sqrt(w * l * m)
  alter @m.xdut.xloop.{$d}.m{$model}[delvto] = d0 + sig
  op
  let dv = (v(vout) - v0) * 1e3
  alter @m.xdut.xloop.{$d}.m{$model}[delvto] = d0
  let acc[$gi] = acc[$gi] + dv * dv
  echo "note: $d sigma $&sig V, vout $&dv mV"
end
set slope = $s_pl
set model = $pl
foreach d xbias.xmsr
  setplot const
  let w = @m.xdut.xloop.{$d}.m{$model}[w] * 1e6
  let l = @m.xdut.xloop.{$d}.m{$model}[l] * 1e6
  let m = @m.xdut.xloop.{$d}.m{$model}[m]
  let d0 = @m.xdut.xloop.{$d}.m{$model}[delvto]
  let sig = $slope / sqrt(w * l * m)
  alter @m.xdut.xloop.{$d}.m{$model}[delvto] = d0 + sig
  op
  let dv = (v(vout) - v0) * 1e3
  alter @m.xdut.xloop.{$d}.m{$model}[delvto] = d0
  let acc[$gi] = acc[$gi] + dv * dv
  echo "note: $d sigma $&sig V, vout $&dv mV"
end

* pass device
set gi = 7
set slope = $s_p
set model = $p
foreach d xpass.xmp
  setplot const
  let w = @m.xdut.xloop.{$d}.m{$model}[w] * 1e6
  let l = @m.xdut.xloop.{$d}.m{$model}[l] * 1e6
  let m = @m.xdut.xloop.{$d}.m{$model}[m]
  let d0 = @m.xdut.xloop.{$d}.m{$model}[delvto]
  let sig = $slope / sqrt(w * l * m)
  alter @m.xdut.xloop.{$d}.m{$model}[delvto] = d0 + sig
  op
  let dv = (v(vout) - v0) * 1e3
  alter @m.xdut.xloop.{$d}.m{$model}[delvto] = d0
  let acc[$gi] = acc[$gi] + dv * dv
  echo "note: $d sigma $&sig V, vout $&dv mV"
end

* divider resistors
* Step the body by s_rb / sqrt(w l) and the heads by s_rh / sqrt(w), with the drawn width of
* each resistor type. The kit's body element is 0.247 um longer than the drawn l.
set gi = 6
set rw = 1.41
foreach d xpass.xra1 xpass.xra2 xpass.xra3 xpass.xra4 xpass.xra5 xpass.xra6 xpass.xra7 xpass.xra8 xpass.xra9 xpass.xra10 xpass.xrb1 xpass.xrb2 xpass.xrb3 xpass.xrb4 xpass.xrb5 xpass.xrb6 xpass.xrb7 xpass.xrb8 xpass.xrb9 xpass.xrb10
  setplot const
  let l = @r.xdut.xloop.{$d}.x0.rbody[l] * 1e6 - 0.247
  let r0 = @r.xdut.xloop.{$d}.x0.rbody[resistance]
  let h0 = @r.xdut.xloop.{$d}.x0.rhead[resistance]
  let sb = $s_rb / sqrt($rw * l)
  let sh = $s_rh / sqrt($rw)
  alter @r.xdut.xloop.{$d}.x0.rbody[resistance] = r0 * (1 + sb)
  op
  let dv = (v(vout) - v0) * 1e3
  alter @r.xdut.xloop.{$d}.x0.rbody[resistance] = r0
  let acc[$gi] = acc[$gi] + dv * dv
  echo "note: $d body $&dv mV"
  alter @r.xdut.xloop.{$d}.x0.rhead[resistance] = h0 * (1 + sh)
  op
  let dh = (v(vout) - v0) * 1e3
  alter @r.xdut.xloop.{$d}.x0.rhead[resistance] = h0
  let acc[$gi] = acc[$gi] + dh * dh
  echo "note: $d heads $&dh mV"
end

* buffer resistors
* the sources' and sinks' degeneration
set gi = 3
set rw = 5.73
foreach d xcbuf.xrso xcbuf.xrsi xcbuf.xrko xcbuf.xrki
  setplot const
  let l = @r.xdut.xloop.{$d}.x0.rbody[l] * 1e6 - 0.247
  let r0 = @r.xdut.xloop.{$d}.x0.rbody[resistance]
  let h0 = @r.xdut.xloop.{$d}.x0.rhead[resistance]
  let sb = $s_rb / sqrt($rw * l)
  let sh = $s_rh / sqrt($rw)
  alter @r.xdut.xloop.{$d}.x0.rbody[resistance] = r0 * (1 + sb)
  op
  let dv = (v(vout) - v0) * 1e3
  alter @r.xdut.xloop.{$d}.x0.rbody[resistance] = r0
  let acc[$gi] = acc[$gi] + dv * dv
  echo "note: $d body $&dv mV"
  alter @r.xdut.xloop.{$d}.x0.rhead[resistance] = h0 * (1 + sh)
  op
  let dh = (v(vout) - v0) * 1e3
  alter @r.xdut.xloop.{$d}.x0.rhead[resistance] = h0
  let acc[$gi] = acc[$gi] + dh * dh
  echo "note: $d heads $&dh mV"
end
* the inner degeneration and the gate-bias and local-line replicas
set gi = 4
set rw = 0.69
foreach d xcbuf.xri xcbuf.xrpr xcbuf.xrpk xcbuf.xrnr
  setplot const
  let l = @r.xdut.xloop.{$d}.x0.rbody[l] * 1e6 - 0.247
  let r0 = @r.xdut.xloop.{$d}.x0.rbody[resistance]
  let h0 = @r.xdut.xloop.{$d}.x0.rhead[resistance]
  let sb = $s_rb / sqrt($rw * l)
  let sh = $s_rh / sqrt($rw)
  alter @r.xdut.xloop.{$d}.x0.rbody[resistance] = r0 * (1 + sb)
  op
  let dv = (v(vout) - v0) * 1e3
  alter @r.xdut.xloop.{$d}.x0.rbody[resistance] = r0
  let acc[$gi] = acc[$gi] + dv * dv
  echo "note: $d body $&dv mV"
  alter @r.xdut.xloop.{$d}.x0.rhead[resistance] = h0 * (1 + sh)
  op
  let dh = (v(vout) - v0) * 1e3
  alter @r.xdut.xloop.{$d}.x0.rhead[resistance] = h0
  let acc[$gi] = acc[$gi] + dh * dh
  echo "note: $d heads $&dh mV"
end
set rw = 0.35
foreach d xcbuf.xrbo xcbuf.xrbi xcbuf.xrcn
  setplot const
  let l = @r.xdut.xloop.{$d}.x0.rbody[l] * 1e6 - 0.247
  let r0 = @r.xdut.xloop.{$d}.x0.rbody[resistance]
  let h0 = @r.xdut.xloop.{$d}.x0.rhead[resistance]
  let sb = $s_rb / sqrt($rw * l)
  let sh = $s_rh / sqrt($rw)
  alter @r.xdut.xloop.{$d}.x0.rbody[resistance] = r0 * (1 + sb)
  op
  let dv = (v(vout) - v0) * 1e3
  alter @r.xdut.xloop.{$d}.x0.rbody[resistance] = r0
  let acc[$gi] = acc[$gi] + dv * dv
  echo "note: $d body $&dv mV"
  alter @r.xdut.xloop.{$d}.x0.rhead[resistance] = h0 * (1 + sh)
  op
  let dh = (v(vout) - v0) * 1e3
  alter @r.xdut.xloop.{$d}.x0.rhead[resistance] = h0
  let acc[$gi] = acc[$gi] + dh * dh
  echo "note: $d heads $&dh mV"
end

* bias cell resistors
set gi = 5
set rw = 0.69
foreach d xbias.xr1 xbias.xr2 xbias.xrr1 xbias.xrr2
  setplot const
  let l = @r.xdut.xloop.{$d}.x0.rbody[l] * 1e6 - 0.247
  let r0 = @r.xdut.xloop.{$d}.x0.rbody[resistance]
  let h0 = @r.xdut.xloop.{$d}.x0.rhead[resistance]
  let sb = $s_rb / sqrt($rw * l)
  let sh = $s_rh / sqrt($rw)
  alter @r.xdut.xloop.{$d}.x0.rbody[resistance] = r0 * (1 + sb)
  op
  let dv = (v(vout) - v0) * 1e3
  alter @r.xdut.xloop.{$d}.x0.rbody[resistance] = r0
  let acc[$gi] = acc[$gi] + dv * dv
  echo "note: $d body $&dv mV"
  alter @r.xdut.xloop.{$d}.x0.rhead[resistance] = h0 * (1 + sh)
  op
  let dh = (v(vout) - v0) * 1e3
  alter @r.xdut.xloop.{$d}.x0.rhead[resistance] = h0
  let acc[$gi] = acc[$gi] + dh * dh
  echo "note: $d heads $&dh mV"
end

* root sum of squares
let pair_mv = sqrt(acc[0])
let mirror_mv = sqrt(acc[1])
let stage2_mv = sqrt(acc[2])
let sources_sinks_mv = sqrt(acc[3])
let buffer_gates_mv = sqrt(acc[4])
let bias_mv = sqrt(acc[5])
let divider_mv = sqrt(acc[6])
let pass_mv = sqrt(acc[7])
let total_mv = sqrt(acc[0] + acc[1] + acc[2] + acc[3] + acc[4] + acc[5] + acc[6] + acc[7])
echo "pair_mv = $&pair_mv"
echo "mirror_mv = $&mirror_mv"
echo "stage2_mv = $&stage2_mv"
echo "sources_sinks_mv = $&sources_sinks_mv"
echo "buffer_gates_mv = $&buffer_gates_mv"
echo "bias_mv = $&bias_mv"
echo "divider_mv = $&divider_mv"
echo "pass_mv = $&pass_mv"
echo "total_mv = $&total_mv"
.endc
.end
