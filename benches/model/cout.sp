* kenrail model bench: output capacitor
.include $HEADER
.include $NETLIST

VOUT vout 0 1.2 AC 1
xcout vout 0 kenrail_cout

.control
set num_threads=1
ac dec 1 100k 10meg
let c = -imag(i(vout))/(2*pi*frequency)
meas ac cout_s find c at=1meg
meas ac cout_lo find c at=100k
meas ac cout_hi find c at=10meg
echo "note: $&cout_lo F at 100 kHz, $&cout_hi F at 10 MHz"
if (cout_s < 10e-12) | (cout_s > 1e-9)
  echo "ERROR: output capacitance $&cout_s F out of range"
end
echo "cout = $&cout_s"
.endc
.end
