* kenrail model bench: enable path
.include $HEADER
.include $NETLIST
.option method=gear

* drive VIN, VREF and EN
* EN rises at 1 us and falls at 4 us with 1 ns edges.
VVIN vsup 0 {vdd}
RVIN vsup vin 1
VVREF vrefs 0 0.6
RVREF vrefs vref 10k
VEN ens 0 PWL(0 0 1u 0 1.001u {ven} 4u {ven} 4.001u 0 6u 0)
REN ens en 1k

* load the enable path with the core
* The core cells load EN_I, ENB_I, PB and NB with their own gates, and the pass device loads NG.
xpd vin 0 en en_i enb_i ng pb nb kenrail_pd
xbias vin 0 enb_i pb nb kenrail_bias
xea vin 0 vref fbg pb nb n1 n1m ng en_i enb_i kenrail_ea
xcbuf vin 0 vout ng n1 n1m pb nb en_i enb_i kenrail_cbuf
xpass vin vout fbd 0 ng kenrail_pass
VOUT vout 0 0
VFBG fbg 0 0

* sweep a third enable cell's EN up slowly for the rising threshold
* A DC sweep keeps the Schmitt input on its low branch until it switches.
VENT ent 0 0
xpdt vin 0 ent ent_i entb_i ngt pbt nbt kenrail_pd

* hold a second enable cell in power-down
* Its NG is pulled 20 mV below VIN by a source, whose current gives the clamp conductance.
VENC enc 0 0
xpdc vin 0 enc enc_i encb_i ngc pbc nbc kenrail_pd
VNGC ngcs 0 {vdd - 0.02}
VNGS ngcs ngc 0

.csparam vdd={vdd}
.csparam ven={ven}

.control
set num_threads=1

* find the rising threshold
let vhalf = vdd/2
set half = $&vhalf
dc vent 0 $&ven 1m
meas dc th_rise find v(ent) when v(ent_i)=vhalf rise=1
set threshold = $&th_rise

* find the edges
save v(en) v(en_i) v(enb_i) v(ng) v(vin) i(vngs)
tran 1n 6u 0 1n
meas tran en_up when v(en)=$threshold rise=1
meas tran eni_up when v(en_i)=$half rise=1
meas tran en_down when v(en)=$threshold fall=1
meas tran eni_down when v(en_i)=$half fall=1
meas tran iclamp avg i(vngs) from=0.5u to=0.9u
let t_en_s = eni_up - en_up
let t_off_s = eni_down - en_down
let g_clamp_s = -iclamp/0.02

* check and print the results
* A run without a threshold crossing leaves the measures at their old values, so check that
* each delay is positive and shorter than its phase.
if (t_en_s <= 0) | (t_en_s > 2e-6) | (t_off_s <= 0) | (t_off_s > 1.5e-6)
  echo "ERROR: enable edges not found (t_en $&t_en_s s, t_off $&t_off_s s)"
end
if ($threshold <= 0.1) | ($threshold >= ven)
  echo "ERROR: EN threshold $threshold V is outside 0.1 V to ven"
end
if g_clamp_s <= 0
  echo "ERROR: NG clamp conductance $&g_clamp_s S is not positive"
end
echo "ven_th = $threshold"
echo "t_en = $&t_en_s"
echo "t_off = $&t_off_s"
echo "g_clamp = $&g_clamp_s"
.endc
.end
