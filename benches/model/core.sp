* kenrail model bench: core wake-up and supply currents
.include $HEADER
.include $NETLIST
.option method=gear

* drive EN for both copies
* EN rises at 1 us with a 1 ns edge, so any threshold between 0 and {ven} is crossed within
* 1 ns of the EN midpoint, which serves as the start of the wake.
VEN ens 0 PWL(0 0 1u 0 1.001u {ven} 7u {ven})
REN ens en 1k
VVREF vrefs 0 0.6

* build copy A, open loop
* VOUT and FBG are held at 0 V, so stage 1 drives N1 up as soon as the core is biased. The
* first microsecond in power-down gives the power-down current.
VVINA vsupa 0 {vdd}
RVINA vsupa vina 1
RVREFA vrefs vrefa 10k
xpda vina 0 en en_ia enb_ia nga pba nba kenrail_pd
xbiasa vina 0 enb_ia pba nba kenrail_bias
xeaa vina 0 vrefa fbga pba nba n1a n1ma nga en_ia enb_ia kenrail_ea
xcbufa vina 0 vouta nga n1a n1ma pba nba en_ia enb_ia kenrail_cbuf
xpassa vina vouta fbda 0 nga kenrail_pass
VOUTA vouta 0 0
VFBGA fbga 0 0

* build copy B, closed loop at 1 mA
* The pass cell takes VIN through its own 0 V source, so its current (pass device and
* divider) can be taken off the supply current.
VVINB vsupb 0 {vdd}
RVINB vsupb vinb 1
RVREFB vrefs vrefb 10k
xpdb vinb 0 en en_ib enb_ib ngb pbb nbb kenrail_pd
xbiasb vinb 0 enb_ib pbb nbb kenrail_bias
xeab vinb 0 vrefb fbb pbb nbb n1b n1mb ngb en_ib enb_ib kenrail_ea
xcbufb vinb 0 voutb ngb n1b n1mb pbb nbb en_ib enb_ib kenrail_cbuf
VPASS vinb vinp 0
xpassb vinp voutb fbb 0 ngb kenrail_pass
xcoutb voutb 0 kenrail_cout
RLOAD voutb 0 1.2k

* bias monitor of copy B
* One NB unit mirrored onto a supply of its own gives the bias current through the wake
* without adding to the supply current of copy B.
VMONB dmonb 0 {vdd}
XMONB dmonb nbb 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

.csparam vdd={vdd}
.csparam ven={ven}

.control
set num_threads=1
save v(en) v(n1a) v(nga) v(voutb) v(n1b) v(ngb) i(vvina) i(vvinb) i(vpass) i(vmonb)
tran 1n 7u 0 1n

* time the wake of the core
let enmid = ven/2
meas tran en_up when v(en)=enmid rise=1
meas tran n1_half when v(n1a)=0.5 rise=1 from=1u
meas tran n1_start when v(n1a)=0.15 rise=last from=1u to=n1_half
let t_core_s = n1_start - en_up

* average the supply currents
let ivina = -i(vvina)
let icore = -i(vvinb) - i(vpass)
meas tran ipd_avg avg ivina from=0.2u to=0.9u
meas tran iq_avg avg icore from=6u to=7u
meas tran vout_avg avg v(voutb) from=6u to=7u
echo "note: VOUT $&vout_avg V over the iq window"

* check and print the results
* A failed measure keeps its old value, so check each figure against its phase.
if (t_core_s <= 0) | (t_core_s > 5e-6) | (n1_half <= n1_start)
  echo "ERROR: N1 does not rise after EN (t_core $&t_core_s s)"
end
if (vout_avg < 1.1) | (vout_avg > 1.3)
  echo "ERROR: VOUT does not regulate over the iq window ($&vout_avg V)"
end
if (iq_avg < 10e-6) | (ipd_avg <= 0)
  echo "ERROR: supply currents out of range (iq $&iq_avg A, ipd $&ipd_avg A)"
end
echo "t_core = $&t_core_s"
echo "iq = $&iq_avg"
echo "ipd = $&ipd_avg"
echo "t_on = $&n1_start"

* write the waveforms for plots
set wr_singlescale
set wr_vecnames
wrdata core.dat v(en) v(n1a) v(nga) v(voutb) v(n1b) v(ngb)

* write the bias current of copy B for the bias fit
let ibias = -i(vmonb)
wrdata bias.dat v(ngb) ibias
.endc
.end
