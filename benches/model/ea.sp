* kenrail stage-1 block bench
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
* Copies of the core whose ports are held by sources at the regulator's operating point, so
* that every probe acts on a block while the regulator itself stays closed.
VVINC vinc 0 {vdd}
XBIASC vinc 0 xdut.enb_i pbc nbc kenrail_bias
XEAC vinc 0 vrefc fbc pbc nbc n1c n1mc ngc xdut.en_i xdut.enb_i kenrail_ea
XCBUFC vinc 0 voutc ngc n1c n1mc pbc nbc xdut.en_i xdut.enb_i kenrail_cbuf
VREFC vrefc 0 0.6
VFBC fbc 0 0.6
VN1C n1c 0 0.7 AC 0
VNGC ngc 0 1.0
VOUTC voutc 0 1.2
IN1M 0 n1mc DC 0 AC 0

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
let fb_op = v(fb)
let n1_op = v(xdut.n1)
let n1m_op = v(xdut.n1m)
let ng_op = v(xdut.ng)
echo "note: VOUT $&vout_op V, FB $&fb_op V, N1 $&n1_op V, N1M $&n1m_op V, NG $&ng_op V"
echo "vmq = $&n1m_op"
if (vout_op < 1.1) | (vout_op > 1.3)
  echo "ERROR: VOUT $&vout_op V: the regulator does not regulate"
end

* hold the copies at the operating point
alter vfbc dc = $&fb_op
alter vn1c dc = $&n1_op
alter vngc dc = $&ng_op
alter voutc dc = $&vout_op
op
let hold_na = i(vn1c)*1e9
let n1mc_v = v(n1mc)
echo "note: N1 hold $&hold_na nA, copy N1M $&n1mc_v V"
if abs(n1mc_v - op1.n1m_op) > 5m
  echo "ERROR: the copy's N1M is $&n1mc_v V against $&n1m_op V: the copy is not at the operating point"
end

* sweep FBG with N1 held
* Start at 0 V, where FB starts in a wake.
let hi = op1.fb_op + 0.6
dc vfbc 0 $&hi 2m
let in1 = i(vn1c)
wrdata stage1.dat in1

* admittance at N1
alter vn1c acmag = 1
ac dec 20 10 1g
let y1 = -i(vn1c)
wrdata n1.dat y1

* admittance at N1M and the mirror's transfer to N1
alter vn1c acmag = 0
alter in1m acmag = 1
ac dec 20 10 1g
let ym = 1/v(n1mc)
let gmir = i(vn1c)/v(n1mc)
wrdata n1m.dat ym gmir
.endc
.end
