* kenrail buffer block bench
.include $HEADER
.include $NETLIST
.include $ROOT/spice/kenrail.spice
.include $ROOT/benches/bank.spice
.param iload=1m

* regulator at 1 mA
VVIN vsup 0 {vdd}
RVIN vsup vin 1
VVREF vrefs 0 0.6
RVREF vrefs vref 10k
VEN ens 0 {ven}
REN ens en 1k
XDUT vin vout vref en 0 fb fb kenrail_loop
VLOAD vout bd 0
XBANK bd bref 0 0 kenrail_bank
IREF 0 bref {iload/10}

* block copies
* A copy of kenrail_cbuf and its bias whose ports, buffer sources and gate lines are held by
* sources at the regulator's operating point, so that every probe acts on the block while the
* regulator stays closed. The gate lines are held because N1 couples into VBI through the inner
* buffer's gate, which would add about 0.35 pF at N1 below 10 MHz to the damper's admittance.
* The sources' and sinks' local lines (PBD, NBD) come from the copy's own replicas, as in the
* regulator.
VVINC vinc 0 {vdd}
XBIASC vinc 0 xdut.enb_i pbc nbc kenrail_bias
XCBUFC vinc 0 voutc ngc n1c n1mc pbc nbc xdut.en_i xdut.enb_i kenrail_cbuf
VN1C n1c 0 0.8 AC 0
VN1MC n1mc 0 0.7
VNGC ngc 0 0.7 AC 0
VOUTC voutc 0 1.2 AC 0
VSIC xcbufc.si 0 0.5
VSOC xcbufc.so 0 0.5
VBIC xcbufc.vbi 0 0.9 AC 0
VBOC xcbufc.vbo 0 0.9 AC 0
VCNC xcbufc.vcn 0 0.5
IND 0 xcbufc.nd DC 0

* bias monitors
VMON dmon 0 {vdd}
XMON dmon xdut.nb 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
VMONC dmonc 0 {vdd}
XMONC dmonc nbc 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* check both biases
let ibias_ua = -i(vmon)*1e6
let ibiasc_ua = -i(vmonc)*1e6
echo "note: bias unit $&ibias_ua uA, copy $&ibiasc_ua uA"
if (ibias_ua < 0.5) | (ibiasc_ua < 0.5)
  echo "ERROR: a bias unit is below half its design value (1 uA): dead bias"
end
let vout_op = v(vout)
let n1_op = v(xdut.n1)
let n1m_op = v(xdut.n1m)
let ng_op = v(xdut.ng)
let si_op = v(xdut.xcbuf.si)
let so_op = v(xdut.xcbuf.so)
let vbi_op = v(xdut.xcbuf.vbi)
let vbo_op = v(xdut.xcbuf.vbo)
let vcn_op = v(xdut.xcbuf.vcn)
echo "note: VOUT $&vout_op V, N1 $&n1_op V, N1M $&n1m_op V, NG $&ng_op V, SI $&si_op V, SO $&so_op V"
if (vout_op < 1.1) | (vout_op > 1.3)
  echo "ERROR: VOUT $&vout_op V: the regulator does not regulate"
end

* hold the copy at the operating point
alter vn1c dc = $&n1_op
alter vn1mc dc = $&n1m_op
alter vngc dc = $&ng_op
alter voutc dc = $&vout_op
alter vsic dc = $&si_op
alter vsoc dc = $&so_op
alter vbic dc = $&vbi_op
alter vboc dc = $&vbo_op
alter vcnc dc = $&vcn_op
op
let si_na = i(vsic)*1e9
let so_na = i(vsoc)*1e9
echo "note: SI hold $&si_na nA, SO hold $&so_na nA"
if (abs(si_na) > 100) | (abs(so_na) > 100)
  echo "ERROR: a source hold carries $&si_na nA, $&so_na nA: the copy is not at the operating point"
end

* sweep SI
let lo = op1.si_op - 0.2
let hi = op1.si_op + 0.5
dc vsic $&lo $&hi 2m
let idrain = i(vn1c)
let isource = -i(vsic)
wrdata inner.dat idrain isource

* sweep SO
let lo = op1.so_op - 0.2
let hi = op1.so_op + 0.5
dc vsoc $&lo $&hi 2m
let idrain = i(vn1mc)
let isource = -i(vsoc)
wrdata outer.dat idrain isource

* sweep the gate lines
* The line is held from 0 V, where the wake starts it, to above its operating point.
let hi = op1.vbi_op + 0.3
dc vbic 0 $&hi 2m
let iline = -i(vbic)
wrdata vbi.dat iline
let hi = op1.vbo_op + 0.3
dc vboc 0 $&hi 2m
let iline = -i(vboc)
wrdata vbo.dat iline

* gate lines' admittance and their coupling to the buffer sources
alter vbic acmag = 1
ac dec 20 1k 100meg
let yline = -i(vbic)
let ysource = i(vsic)
wrdata vbi_ac.dat yline ysource
alter vbic acmag = 0
alter vboc acmag = 1
ac dec 20 1k 100meg
let yline = -i(vboc)
let ysource = i(vsoc)
wrdata vbo_ac.dat yline ysource
alter vboc acmag = 0

* Ci from NG into the held SI
alter vngc acmag = 1
ac dec 20 1k 100meg
let ici = i(vsic)
wrdata ci.dat ici

* Co from VOUT into the held SO
alter vngc acmag = 0
alter voutc acmag = 1
ac dec 20 1k 100meg
let ico = i(vsoc)
wrdata co.dat ico

* damper resistor, from a current into the capacitor's bottom plate
dc ind 0 2u 0.5u
let vnd = v(xcbufc.nd)
wrdata rd.dat vnd

* damper capacitor, from the admittance at N1
alter voutc acmag = 0
alter vn1c acmag = 1
ac dec 20 10 1g
let yd = -i(vn1c)
wrdata damper.dat yd
.endc
.end
