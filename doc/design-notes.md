# kenrail design notes

Each design failure met while building the first transistor-level circuit, with its cause and
its fix. Figures are from ngspice runs at the typical corner (tt, 1.8 V, 27 C) on the schematic,
unless a line says otherwise; exploration runs used ideal stand-ins for the bias lines, which the
finished cells replace (the runs that stand behind the released figures are named in README.md).

## Device models

1. **Multi-finger devices picked a broken model bin.** A pfet_01v8 of W = 4, L = 2, nf = 2 stopped
   ngspice with "Vsat ... is not positive" (model bin 20): the kit's binned models are selected
   by the total width while each finger is narrower. Fix: the core's mirrors and sources use
   nf = 1 unit devices repeated with mult (m on a kit device), so every unit sits in its own bin.
2. **A mirror of unequal widths gave 0.63 uA a unit instead of 1 uA.** A W = 20 tail against the
   W = 2 reference unit differs in threshold (narrow-width effect). Fix: every PB and NB mirror
   repeats the reference unit itself (W = 2 L = 2 pfet, W = 1 L = 2 nfet).

## Offset

3. **VOUT 20 mV low from the return sources.** The CG sinks sat at 0.07 to 0.27 V against the
   reference diode's 0.55 V, so they carried 4% less than the pfet sources feeding N1 and N1M; the
   surplus entered the mirror (10 mV at the input). Fix: each buffer's sinks take their gate from
   a local replica branch (NBL, NBI) whose sink drain is held at the CG source level by a replica CG
   device, and both sources and sinks are self-cascoded: VOUT 1.2042 to 1.2054 V from 50 uA to 5 mA.

## Stability

4. **The inner loop oscillated at about 45 MHz at light load.** With Ci = 1 pF and 5 uA in the inner
   CG, the inner loop's damping was about 0.1 (its pole gm_i/Ci near 10 MHz against a unity gain
   far above it); N1 swung 0.9 V at 50 uA while VOUT moved 20 mV, and the voltage-injection phase
   margin still read 75 deg. Fix: a capacitor on N1 (0.8 pF of cap_mim_m3_1) lowers the inner unity
   gain; 0.5 pF still rang at 5 mA. The inner loop's peaking is printed by the cbuf bench.
5. **The loop through Co oscillated at 1 mA and 5 mA** (the case of the second plan review: the
   second pole Co.gm3/(Ci.CL) grows with the pass device's gm and passes the inner loop and the
   N1M mirror pole). In transient, 1 mA and 5 mA oscillated at 10 to 18 MHz with VOUT swinging up
   to 0.8 V, while the phase margin at the FBD/FBG break read 85 to 91 deg. Ten times the buffer
   currents at all loads fixed 5 mA but cost light-load margin (22 deg at 50 uA). Fix: load-adaptive
   buffer currents. NG-sensing pfets add current to each return source and to its replica in the
   ratio of the PB units (10:1 outer, 5:1 inner), so N1 and N1M stay balanced while gm_o and gm_i
   grow with the load (outer buffer 18.6 uA at 50 uA, 91 uA at 5 mA). The sense gate is filtered
   (4 x 125 kohm of res_high_po against about 0.9 pF of gate oxide, a pole near 0.35 MHz), so the
   sense pfets add no signal path near the unity-gain frequency.
6. **The adaptive sense gave the operating point a second solution** (NG = 0, VOUT = VIN, every
   sense pfet fully on): an .op-based bench found it. Fix: each sense pfet sits under a PB-gated
   limit (120, 12, 30 and 6 units), so the adaptive current cannot outgrow what the sinks take.
7. **The inner sinks left saturation at 5 mA** (SI at 0.11 V once the inner CG carried 20 uA).
   Fix: RB from 150 to 250 kohm raises the CG gate bias VBC; SI and SO sit near 0.4 and 0.45 V.
8. **A 1000 um pass device made 1 mA unstable** (VOUT ringing 1.7 V peak to peak in the loop bench's
   ringing check): its larger gate capacitance and gm at mid load move the loop through Co past
   the buffers. Fix: the pass device is 600 um (see the pass cell's comments for the headroom this
   leaves to stage 2 at 5 mA, slow and cold).
9. **The wake fell into a limit cycle at 1 mA** (VOUT 0.1 to 1.7 V at about 0.7 MHz): with Co/Ci = 2.5
   the outer buffer cut off on each VOUT overshoot, SO rose to 1.3 V, N1M swung between 0 and 1.4 V,
   and the loop slewed back and forth. The same circuit settled at 50 uA, 200 uA and 5 mA, and a
   50 uA to 1 mA step from regulation was clean: 1 mA held two states. Fix: Co/Ci lowered to 1.65
   (Co 2.4 pF, Ci 1.45 pF), with Co^2/Ci kept for the 50 uA margin: the wake settles in 1.9 us.

10. **The typical phase margin passed, the fast-hot one did not** (44.6 deg at 50 uA, ff_hot, in the
    first whole signoff run with the bias cell), and the compensation capacitors summed to 5.25 pF
    at ss_cold, where the MIM capacitance is high. A 0.2 pF feed-forward capacitor across R1 lifted
    the margin but made 5 mA at ff_hot ring (4 to 76 mV in the ringing check). Fix: all three
    capacitors 4% smaller (Ci 1.35, Co 2.2, C(N1) 0.75 pF: 4.83 pF at ss_cold) and the input pair
    from W/L 10/2 to 5/4 (still 40 um2 a device): gm1 falls from about 62 to 45 uS and the 50 uA
    margin at ff_hot rises to 56 deg. Cost: the systematic offset (VOUT 1.2069 V at tt, 1 mA),
    the mismatch sigma (below), and the tail's headroom: 0.141 V across the tail at ss_cold, 1.62 V,
    against the budget's 0.15 V (an .op of the dc bench's deck at that corner).
11. **The planted sign slip could not be judged on the phase margin.** With the outer buffer's drain
    on N1 the regulator latches with VOUT near 0 V, the loop bench finds no loop gain and voids
    its runs, and signoff counts a void as an error, not a catch. The fault is judged on the
    typical VOUT row instead, which it misses by the whole output.

## Bias, power-down and benches

12. **Start-up threshold from an always-on weak pull-up** had no supply-independent reference at zero
    bias; its threshold moved about ten times over the corners. Fix: a replica of the multiplier's
    branches at 0.4 scale decides when NB has reached its running level; once it has, the start-up
    carries no current (startup_pct at most 0.0098 % over the corners).
13. **A pfet injection switch with its source at PB** turned off once PB fell below |Vtp|: start-up
    took 2.4 us. Fix: nfet switches at the rails on a local enable.
14. **A PB to NB injector** conducted backwards once PB fell below NB and stuck at 20 to 30 uA. Fix:
    two one-way injectors.
15. **A current-mode PB servo referenced to the NB unit** gave the operating point a second solution
    near 40 uA. Fix: dropped; the replica comparator ends high-current states.
16. **A standard-Vt re-arm path** needed 1.7 to 1.9 V of PB - NB at ss_cold, more than VIN: the VIN
    ramp's start-up came 13 us late. Fix: low-Vt re-arm devices.
17. **W = 0.42, L = 20 devices** stopped ngspice at ss ("Pclm not positive", a model bin): no narrow
    device is longer than 8 um.
18. **Power-down pfets at L = 0.15** leaked about 3 nA/um at 85 C (38 nA in power-down). Fix: every
    kenrail_pd device at L of 0.5 or more: 2.4 nA for the whole regulator at 85 C.
19. **The bank model kept sinking after its reference went to zero** (its gate charge drained only
    through the diode): VOUT fell to 0.72 V in the 10 us off where the divider alone takes it to
    0.86 V. Fix: the bank's off switch pulls its REF to VSS, as a real bank's bias does.
20. **A dead output could pass the wake, step and iq benches** (it settles at 0 V, shows no deviation,
    draws little current). Fix: those decks void their run unless VOUT lies between 1.1 and 1.3 V
    and the bias runs.

Open budgets (no row yet): the bias start-up reaches 0.66 us at supply and temperature pairs off
the three corners (ff at 1.62 V, ss at 1.98 V and -20 C; `signoff sim` of the bias_start bench at
eight such pairs on a scratch configuration), against the architecture's 0.4 us; the PB/NB
ratio's mismatch is 1.63 % (30 fixed-seed samples of kenrail_bias alone at tt, scratch run), about four times its share of the offset
budget, though no buffer sink takes NB any more; the tail has 0.141 V at ss_cold (item 10); the
inner loop's peaking is 5.6 to 6.6 dB.

## Attempts on rows still missed

**vout_sigma** (limit 10 mV at 1 mA, 30 fixed-seed samples at tt).
- Figures: 41.2 mV (exploration with ideal bias lines), 38.1 mV (first whole signoff run with every
  cell, input pair W/L 10/2), 65.0 mV (signoff run after the pair became W/L 5/4, which lowers gm1
  and so raises every error current's weight I/gm1).
- Cause, from the device areas: each buffer's sinks copy a local replica branch of 2 (outer) or 1
  (inner) units, scaled 10:1 and 5:1, and the NG-sensing replicas are as small (3 units); a replica's
  random error is multiplied by its ratio into N1M or N1. By hand these replicas give about 14 mV at
  the input, far above the 1.5 mV that the architecture's budget gives the return sources.
- Attempt 1: every return-network unit of kenrail_cbuf four times the area at the same W/L. Worse:
  131 mV, and load regulation broke (354 mV), because the larger units no longer carry the PB
  reference unit's current and the CG and replica ratios no longer match. Not kept.
- Attempt 2: replicas of a larger share, outer 5:1 (4 units, its sense replica 6 units) and inner
  1:1 (5 units): 45.3 mV, ground current 68.7 uA, wake 1.68 to 2.47 us over the corners, but at
  ff_hot and 5 mA the loop's phase stepped by 145 deg near 30 MHz (the loop bench voided that run).
  Not kept until that feature is understood (`signoff sim` runs on a scratch copy of the netlists).
- Attempt 3: both replicas 1:1: 28.9 mV, ground current 83.6 uA, wake 2.32 us at tt (slower: the
  replicas load N1M's bias with more current). Not kept: still three times the limit, with the
  wake's margin at ss_cold spent.
- What the attempts show: the replica scaling is the largest part (65 to 29 mV) but not the whole;
  the rest is in the mirror (2 um2 bottom devices), the pair and the return sources themselves.
- Next: replicas of larger ratio share (1:2 or 1:1 where the current budget allows, the ground
  current is 63 uA against 120 uA), larger unit devices in the bias cell and the core together,
  and a larger mirror in kenrail_ea (its gate area is held small for the N1M pole).
