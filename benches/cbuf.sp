* kenrail compensation capacitance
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

* AC test current into N1
IN1 0 xdut.xloop.n1 DC 0 AC 1

* bias monitor
VMON mon 0 {vdd}
XMON mon xdut.xloop.nb 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

.control
set num_threads=1
* check the bias
op
let ibias_ua = -i(vmon)*1e6
echo "ibias_ua = $&ibias_ua"
if ibias_ua < 0.5
  echo "ERROR: bias current $&ibias_ua uA a unit is below half its design value (1 uA): dead bias"
end

* read the capacitors at this corner
let ci_pf = @c.xdut.xloop.xcbuf.xci.c1[capacitance]*1e12
let co_pf = @c.xdut.xloop.xcbuf.xco.c1[capacitance]*1e12
let cd_pf = @c.xdut.xloop.xcbuf.xcd.c1[capacitance]*1e12
let ccomp_pf = ci_pf + co_pf + cd_pf
echo "note: Ci $&ci_pf pF, Co $&co_pf pF, damper $&cd_pf pF"
echo "ccomp_pf = $&ccomp_pf"

* inner-loop peaking
* Scale v(NG) by s Ci, which gives 0 dB for an ideal Miller integrator.
ac dec 40 1e6 1e9
let h = v(xdut.xloop.ng)*2*pi*frequency*op1.ci_pf*1e-12
let hdb = db(h)
meas ac pk_inner max hdb from=3e6 to=300e6
echo "inner_peak_db = $&pk_inner"
.endc
.end
