* kenrail_ea cell testbench

* supplies and enable
VVIN vsup 0 {vdd}
RVIN vsup vin 1
VVREF vrefs 0 0.6
RVREF vrefs vref 10k
VENB enbs 0 0
RENB enbs enb 1k
REN vin en 1k
XDUT vin 0 vref fbg pb nb n1 n1m ng en enb kenrail_ea

* bias diodes
IPB pb 0 1u
XDPB pb pb vin vin sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
INB vin nb 1u
XDNB nb nb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pass-device load on NG
XPASS pdrain ng vin vin sky130_fd_pr__pfet_01v8 W=600 L=0.35 nf=120 m=1 ad=87 as=88.45 pd=634.8 ps=645.38
VPASS pdrain 0 1.2

* servo and AC input
* Servo FBG to a pass current of 1 mA through 1 GH and the divider's 75 kohm, so that the 10 Hz
* run sees the open-loop gain. A gain of 1 mV per uA holds the current within 1% for up to 10 mV
* of offset.
BSERVO fbs 0 V = 0.6 + 1000*(i(vpass) - 1m)
LSERVO fbs fbf 1G
RFB fbf fbg 75k
VAC fbac 0 0 AC 1
CAC fbac fbg 1

.control
set num_threads=1
save v(vin) v(fbg) v(vref) v(ng) v(n1) v(n1m) i(vpass)
* check the operating point
op
let ipass_ma = i(vpass)*1e3
let ng_v = v(ng)
echo "note: pass current $&ipass_ma mA, NG $&ng_v V"
if abs(ipass_ma - 1) > 0.01
  echo "ERROR: the servo did not set the pass current to 1 mA ($&ipass_ma mA)"
end
if (ng_v < 0.2) | (ng_v > v(vin) - 0.1)
  echo "ERROR: NG at $&ng_v V is out of its range: stage 2 is not biased"
end
let offset_mv = (v(fbg) - v(vref))*1e3
echo "note: input offset $&offset_mv mV (FBG - VREF)"
let n1_v = v(n1)
let n1m_v = v(n1m)
echo "note: N1 $&n1_v V, N1M $&n1m_v V"

* measure the gain at 10 Hz
ac lin 1 10 10
let gain_db = db(v(ng)/v(fbg))
echo "gain_db = $&gain_db"
.endc
.end
