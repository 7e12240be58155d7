* kenrail_bank bench load model
* The bank is a bench model and not part of the IP. It is a 1:10 nfet_01v8 mirror, and the W=80
* unit still sinks 4.74 mA at VD = 0.3 V with 5 mA set at tt, ss and ff. Near VD = 0 its current
* falls towards zero, as a real bank does while VOUT is low.
.subckt kenrail_bank D REF BOFF VSS
* diode, one unit
XMREF REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=80 nf=16
+ ad='int((16+1)/2)*80/16*0.29' as='int((16+2)/2)*80/16*0.29'
+ pd='2*int((16+1)/2)*(80/16+0.29)' ps='2*int((16+2)/2)*(80/16+0.29)'
+ nrd='0.29/80' nrs='0.29/80' sa=0 sb=0 sd=0 mult=1 m=1
* output, ten units
* Use one instance with m=10, because the bench needs no mismatch between the units.
XMOUT D REF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=80 nf=16
+ ad='int((16+1)/2)*80/16*0.29' as='int((16+2)/2)*80/16*0.29'
+ pd='2*int((16+1)/2)*(80/16+0.29)' ps='2*int((16+2)/2)*(80/16+0.29)'
+ nrd='0.29/80' nrs='0.29/80' sa=0 sb=0 sd=0 mult=10 m=10
* off switch
* Pull REF to VSS while BOFF is high. With only the reference current at zero, the mirror's gate
* charge drains through the diode in subthreshold and the bank goes on sinking current.
XMOFF REF BOFF VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2
+ ad='int((2+1)/2)*10/2*0.29' as='int((2+2)/2)*10/2*0.29'
+ pd='2*int((2+1)/2)*(10/2+0.29)' ps='2*int((2+2)/2)*(10/2+0.29)'
+ nrd='0.29/10' nrs='0.29/10' sa=0 sb=0 sd=0 mult=1 m=1
.ends kenrail_bank
