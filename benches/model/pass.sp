* kenrail model bench: pass device and divider
.include $HEADER
.include $NETLIST

* bias the pass cell
* VSG and VSD are sources from VIN, so the sweeps read directly in source-referred volts.
* The cell takes VIN through VSENSE, whose current is the pass device's alone.
VVIN vin 0 {vdd}
VSENSE vin vinp 0
VSG vin ng 0 AC 1
VSD vin vout 0.6
xpass vinp vout fbd 0 ng kenrail_pass

* report the corner temperature for the fit's thermal voltage
BTEMP tc 0 V=temper

.csparam vdd={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep the current
* VSD runs from 0.05 V to VIN (VOUT at 0 V), and each step goes into its own file.
let k = 0
foreach vsd 0.05 0.1 0.2 0.3 0.4 0.6 0.8 1.0 1.2 1.5 1.8
  let vsdk = $vsd
  if vsdk > vdd
    let vsdk = vdd
  end
  alter VSD dc = vsdk
  dc VSG 0 1.3 0.01
  let id = i(vsense)
  let vsdv = v(vin) - v(vout)
  let tempc = v(tc)
  wrdata pass_{$&k}.dat id vsdv tempc
  let k = k + 1
  if vsdk >= vdd
    break
  end
end

* find the gate capacitances at 1 mA, VOUT at 1.2 V
* VIN and VOUT are AC grounds, so the gate's capacitance to VSS (wiring) goes into cgs.
alter VSD dc = vdd - 1.2
dc VSG 0.3 $&vdd 0.001
let id = i(vsense)
meas dc vsg_1ma when id=1e-3
set vsg_op = "$&vsg_1ma"
alter VSG dc = $vsg_op
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let cgate = -imag(i(vsg))/w
let cgd_s = imag(i(vsd))/w
let cgs_s = cgate - cgd_s
echo "note: VSG $vsg_op V at 1 mA, gate capacitance $&cgate F in all"
if (cgs_s <= 0) | (cgd_s <= 0)
  echo "ERROR: gate capacitances out of range (cgs $&cgs_s F, cgd $&cgd_s F)"
end
echo "cgs = $&cgs_s"
echo "cgd = $&cgd_s"

* measure the divider with the pass device off
alter VSG dc = 0
op
let vo = v(vout)
let idiv = i(vsense) + i(vsd)
let rdiv_s = vo/idiv
let kdiv_s = v(fbd)/vo
if (rdiv_s <= 0) | (kdiv_s <= 0) | (kdiv_s >= 1)
  echo "ERROR: divider out of range (rdiv $&rdiv_s ohm, kdiv $&kdiv_s)"
end
echo "rdiv = $&rdiv_s"
echo "kdiv = $&kdiv_s"
.endc
.end
