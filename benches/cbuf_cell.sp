* kenrail_cbuf cell testbench

* supply and enable
VVIN vsup 0 {vdd}
RVIN vsup vin 1
VENB enbs 0 0
RENB enbs enb 1k
REN vin en 1k
XDUT vin 0 vout ng n1 n1m pb nb en enb kenrail_cbuf

* bias diodes
IPB pb 0 1u
XDPB pb pb vin vin sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
INB vin nb 1u
XDNB nb nb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold the drains at the mirror's level
VN1 n1 0 0.72
VN1M n1m 0 0.72

* VOUT and NG drives
VVOUT vouts 0 1.2 AC 1
RVOUT vouts vout 100
VNG ngs 0 1.0 AC 0
RNG ngs ng 100

.control
set num_threads=1
save v(vin) v(n1) v(n1m) i(vn1) i(vn1m) v(xdut.so) v(xdut.si) v(xdut.sid) v(xdut.vbo) v(xdut.vbi) v(xdut.vcn) v(xdut.pbd)

* check the operating point
op
let so_v = v(xdut.so)
let sid_v = v(xdut.sid)
let vbo_v = v(xdut.vbo)
let vbi_v = v(xdut.vbi)
let vcn_v = v(xdut.vcn)
let pbd_v = v(xdut.pbd)
echo "note: SO $&so_v V, SID $&sid_v V, VBO $&vbo_v V, VBI $&vbi_v V, VCN $&vcn_v V, PBD $&pbd_v V"
let in1m_ua = i(vn1m)*1e6
let in1_ua = i(vn1)*1e6
echo "note: net current into the N1M hold $&in1m_ua uA, into the N1 hold $&in1_ua uA"
if (abs(in1m_ua) > 10) | (abs(in1_ua) > 10)
  echo "ERROR: a drain hold takes more than 10 uA: a buffer carries no current or its source is dead"
end
if (so_v < 0.02) | (sid_v < 0.02)
  echo "ERROR: SO or SID sits at VSS: the sinks are not biased"
end

* measure the outer buffer at 100 kHz
ac lin 1 100k 100k
let gmo = mag(i(vn1m))/mag(v(xdut.so))
let gmo_us = gmo*1e6
echo "note: outer buffer transconductance $&gmo_us uS"

* inner buffer, driven from NG
alter @vvout[acmag] = 0
alter @vng[acmag] = 1
ac lin 1 100k 100k
let gmi = mag(i(vn1))/mag(v(xdut.si))
let gmi_us = gmi*1e6
echo "note: inner buffer transconductance from SI, XRI included, $&gmi_us uS"
if (ac1.gmo_us < 0.1) | (gmi_us < 0.1)
  echo "ERROR: a buffer has no transconductance"
end
* transconductance ratio
let gm_ratio = ac1.gmo_us/gmi_us
echo "gm_ratio = $&gm_ratio"
.endc
.end
