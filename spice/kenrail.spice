* kenrail top level

* every block, with the feedback split into FBD (divider tap) and FBG (pair gate)
* The loop bench injects between FBD and FBG, so the divider stays loaded by the pair's gate.
.subckt kenrail_loop VIN VOUT VREF EN VSS FBD FBG
* power-down and EN input
xpd   VIN VSS EN EN_I ENB_I NG PB NB kenrail_pd
* bias
xbias VIN VSS ENB_I PB NB kenrail_bias
* stages 1 and 2
xea   VIN VSS VREF FBG PB NB N1 N1M NG EN_I ENB_I kenrail_ea
* current buffers and damper
xcbuf VIN VSS VOUT NG N1 N1M PB NB EN_I ENB_I kenrail_cbuf
* pass device and divider
xpass VIN VOUT FBD VSS NG kenrail_pass
* output capacitor
xcout VOUT VSS kenrail_cout
.ends kenrail_loop

* regulator
.subckt kenrail VIN VOUT VREF EN VSS
xloop VIN VOUT VREF EN VSS FB FB kenrail_loop
.ends kenrail
