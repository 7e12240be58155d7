# kenrail design notes

Each design failure met while building kenrail, with its cause and its fix. The first circuit
(load-adaptive buffer currents) was replaced by the second, which has fixed, equal buffer currents
and a damper on N1, and whose core (kenrail_ea, kenrail_cbuf, kenrail_bias) is drawn. Figures are
from ngspice runs through `signoff sim` unless a line says otherwise; "extracted" means the drawn
core's extraction, "schematic" the .sch netlists. The runs behind the released figures are named
in the README.

## Second circuit and its layout

Items 21 to 26 come from `signoff sim` runs on the schematic, 2026-12-24 and 2026-12-25, of
variants that were not all kept. Items 27 to 31 come from runs on the extraction on 2026-12-25,
some on copies of the extracted netlists with values edited, as item 27 says.

### Matching and currents

21. **The first cut latched at ss_cold.** Its sources and sinks were long devices (L = 4 and 9)
    mirrored from the bias cell's L = 2 units, and their ratio to the units moved by about 23 %
    over the corners, so at ss_cold the sinks took more than the sources gave and N1 and N1M ran
    to the rail. Fix: every source and sink is the bias cell's own unit repeated (pfet W = 2 L = 2
    on PB, nfet W = 1 L = 2 on NB): 33 source units against 31 sink units leave 2 uA for the mirror
    at every corner. The kit's mismatch scales with the square root of W L m, so a unit with m = 33
    is simulated with its whole area.
22. **Buffers of 37 and 35 units drew 124 uA of ground current** (row iq, at most 120 uA). Fix:
    33 and 31 units.

### Stability on the schematic

23. **5 mA oscillated at 14 MHz** with the stage-1 mirror bottoms at W = 4, L = 4: the N1M pole was
    too slow for the outer buffer's signal. Fix: bottoms W = 8, L = 2 with W = 4, L = 1 self-cascode
    tops.
24. **The wake fell into a 7 MHz rail-to-rail limit cycle with stage 2 at 16 uA.** On VOUT's rise,
    Co's current cut the outer CG off and SO charged high. Fix: stage 2 at 32 uA and Ci 1.35 pF
    (the plan's 0.9 pF). Clamps on SO were tried and did not help.
25. **Ci of 1.3 pF, or a damper capacitor of 0.95 pF, left a 38 MHz resonance** in the loop gain that
    voided the phase margin at ss_cold and 5 mA. Fix: Ci 1.35 pF and 1.0 pF in the damper.
26. **The inner CG left saturation at ff_hot** (MI 25 mV under VDSAT) while its gate bias came from a
    replica at MI's own current density (MBI W = 0.57). Fix: MBI W = 1.8 lowers VBI. The least
    margin over the core's 17 listed devices (row sat_core) is now 53.7 mV (M1, ff_hot, 5 mA) and
    58.4 mV (MIKC, ss_cold).

### Stability of the drawn core

27. **The drawn core oscillated at about 37 MHz at 5 mA** (tt and ss_cold), although every schematic
    run was clean. The loop bench's break still read 76 deg, and its ringing check and the step
    bench voided the runs (VOUT 94 mV peak to peak at tt). Extraction adds 50 to 100 fF to N1, SI
    and the damper node, and adding 200 fF to any one of them made the schematic oscillate the same
    way. These nodes were taken then to close the inner loop through Ci, the inner CG, N1 and
    stage 2, whose gain between 4 and 15 MHz is about RD gm5 Ci/C(NG), 16 with the 40 kohm
    damper. Item 32 shows that the mode is the local loop through Co. Fix: the damper
    resistor from 40 to 10 kohm and stage 2's device from W = 16 to W = 8 (lower gm5). A higher
    degeneration RI or a larger Ci or damper capacitor made it worse or did nothing. These trials
    were run on copies of the extracted netlists with the values edited.
28. **With stage 2 at W = 8, M1 fell to 44 mV over VDSAT at ff_hot**, because N1 rose with stage 2's
    gate-source voltage. Fix: the stage-2 pull-down bound from 64 to 72 NB units lowers its drop.
    80 and 96 units let the 100 ns load edge ring at tt (step_fast ring ratio 0.98 and 1.04), so
    72 is a compromise. The step_fast ring ratio is 0.50 at ff_hot against a limit of 0.5.
29. **The drawn bias made VOUT overshoot 219 to 254 mV at ff_hot on each wake.** With the schematic
    bias in its place the overshoot was 3 to 7 mV. The start-up's control nodes (X, Y, YB, XB)
    carried 65 to 75 fF of wiring each, so the PB servo released the PB pull-down MI2 late and the
    replica comparator lowered X late while the NB injector kept charging NB. PB fell about 0.27 V
    below its running level and every PB unit in the core carried several times its current.
    Fix: the tracks stop at their pins and the start-up nets take the nearest columns, the replica
    comparator is full scale, the servo has 8 units a side, and MI2 (L = 1) and MJ (L = 1.5) slew
    more slowly. Cost: wake at ss_cold from 1.9 to 2.1 us, en_pulse_restart 0.98 us at ss_cold.
    PB still dips about 0.1 V below its running level at start-up at every corner, because Y
    keeps about 60 fF of wiring. Placing MYP at the end of the pfet row would shorten it.
30. **A short EN low pulse left the bias dead** (review finding C4). Fix: MXA arms the start-up in
    power-down, so a pulse that clamps PB and NB also re-arms it.
31. **The planted sign slip of the outer buffer latches the regulator,** so the loop bench finds no
    gain and voids its runs, which signoff counts as an error and not a catch. The fault is judged
    on row sat_core of the core configuration, which it misses by 350 to 543 mV.

### Found on the plots, not fixed yet

32. **A 28 MHz burst follows the 100 ns load-up edge** at tt and ss_cold. VOUT dips to about
    0.4 V in the edge. Co pulls SO to about 0 V, MO goes into triode, the outer sink leaves
    saturation, N1M collapses and the stage-1 mirror cuts off, while N1 winds up and NG
    undershoots, so the pass device briefly gives about 8.5 mA. On recovery SO jumps to 0.8 V and
    MO nearly cuts off. N1M, SO, SI and VOUT then ring near 28 MHz for about 0.3 us (about ten
    cycles at ss_cold) while VOUT climbs its slow tail. The VOUT ring figures pass, because the
    ring never crosses VOUT's final value. Rows step_fast_inner_ring and its count judge N1M, and
    they fail (ratio 0.87 and 16 turning points at ss_cold).

    The mode is there at a steady 5 mA, and the edge only starts it with a large amplitude.
    A 0.5 uA, 10 ns kick into N1M at 5 mA rings at 28 MHz and shrinks by 0.79 a half cycle at
    ss_cold (0.74 at tt). Return ratios taken by Tian's injection at M5's gate, which closes every
    loop through stage 2, give 9.8 deg of margin at 26.6 MHz at ss_cold and 5 mA, 11.6 deg at tt
    and 22 deg at ff_hot. At 1 mA the margin is 35 to 49 deg, and at 200 uA 78 to 87 deg. With Co
    opened the loop through Ci is stable, and with Ci opened the loop through Co is unstable. So
    this is the local loop through Co at heavy load, whose gain grows with the pass device's gm,
    and items 25 and 27 were the same mode. Its phase stays between -165 and -172 deg from 5 to
    40 MHz, which is why changes of gain alone (M5, RD, Ci, Co, CD) only slide the crossing
    along that plateau. 100 fF more on N1 or ND costs about 7 deg, on SI about 4 deg. The loop
    bench's break at FBD reads 47 deg or more, because it leaves this loop closed. These figures
    come from copies of the extracted netlists with probes and kicks added, 2026-12-25.
    Fixed by item 41, the output bank's series resistance. The attempts before it are listed
    under Attempts on rows once missed.

### Enable

33. **Short EN low pulses made VOUT overshoot.** A 2 ns pulse at tt gave a runt on EN_I that half
    powered kenrail down (VOUT fell to 0.28 V under the 1 mA bank) and VOUT then overshot 248 mV. At
    ff_hot every pulse powered kenrail down, but the short ones left N1, SI and the buffers'
    gate-bias lines (VCP, VBO, VBI) partly charged, so stage 2 pulled NG down before the buffers
    were biased and VOUT overshot 211 mV after 2 ns, falling with the width to 13 mV after 10 us.
    Fix: the Schmitt input reads ENF, which an inverter (MQP, MQN) and MND empty within 1 ns of the
    EN fall and which recharges through RF (235 kohm) and CF (0.26 pF). Every low pulse of 1 ns or
    more now powers kenrail down for at least 60 ns, and the overshoot is at most 45 mV (ff_hot,
    2 ns). Cost: the wake starts 60 to 70 ns later (2.22 us at ss_cold) and bias_start reads 0.85 us
    at ss_cold (was 0.79) and 0.99 us at the crossing corner ss_cold_lo (was 0.95). en_pulse_restart
    fell from 0.98 to 0.68 us, because no pulse leaves the bias half parked any more. A first try
    put the RC filter in EN's path both ways. It ignored pulses of up to 45 to 150 ns, depending on
    the corner, but it also delayed the power-down. When the 5 mA bank switched off with EN, the
    loop went on driving the pass device for those 80 ns, and VOUT rose to 1.7 V. These figures are
    from `signoff sim signoff/kenrail.toml enpulse wake bias_start pd --corner tt,ss_cold,ff_hot` of
    2026-12-25 on the extracted core. The first try was run on a copy of the netlists.

### Bias start-up

34. **On its schematic, kenrail_bias misses bias_start at ss_cold** (1.29 us against 1 us). After
    the start-up releases, the bias current falls to 46 % of its running value and climbs back with
    a time constant of about 0.4 us into the 45 PB and 90 NB units of the bench's load. The drawn
    cell releases about 70 ns later, behind its wiring, so it falls only to 70 % and is back within
    5 % at 0.85 us (0.99 us at the crossing corner ss_cold_lo). The row is judged on the drawn cell
    and is met there, with little margin. Not fixed. The figures are from `signoff sim
    signoff/kenrail_bias.toml bias_start --schematic --corner ss_cold` and `signoff run
    signoff/kenrail_bias.toml` of 2026-12-25.

### Model

Items 35 to 40 come from `signoff sim signoff/kenrail.toml model` runs of 2026-12-25 on the
extracted core, and from model-alone runs of benches/model/model_wake.sp with the cards they
wrote.

35. **The first model woke 17.8 % late at tt** (1.62 us against 1.39 us), with every parameter
    from the block benches. The transistors' PB falls about 30 mV and NB rises about 28 mV from
    the core's start through the fall of NG, and recover with a time constant of about 0.4 us.
    Every current fed from PB or NB is 15 to 35 % higher during the wake, so the slew through Co
    is 5.7 to 6.75 uA against a tail of 4.95 uA. Fix: a bias-excess state in the model, driven by
    the core's start and by NG's fall, which scales every PB- and NB-fed current. Its time constant
    and its two gains are fitted to an NB-unit monitor in the core bench. The buffers' gate lines
    (VBI, VBO) became nodes of the model, measured by the buffer bench. The error is now 4.6 % at
    tt, 2.8 % at ss_cold and 17.1 % at ff_hot.
36. **The model still wakes 17 % late at ff_hot** (1.01 us against 0.86 us). Its VOUT reaches
    0.6 V about 0.1 us before the transistors' does, but then takes 0.23 us from 1.1 V into the
    12 mV band, against 0.05 us. The transistors' approach is underdamped (an overshoot of
    11.7 mV) and the model's is not, so the model's outer loop is damped more than the circuit's
    at ff_hot. At tt and ss_cold the approaches agree within 0.04 us. The row is specified at tt
    only, and the other corners print their error. Not fixed. On the circuit of items 41 to 43
    the errors are 5.2 % at tt, 5.4 % at ss_cold and 9.4 % at ff_hot (the README's run).
37. **The pass-device fit misses weak inversion.** The four-parameter shape that the model and the
    fit share overestimates the current below a VSG of about 0.55 V at tt, and is off by -30 to
    +14 % along the wake's trajectory. The fit weights log(I + 100 nA) over VSG 0.2 to 1.2 V, the
    best of the ranges and floors tried. Not fixed.
38. **The stage and buffer block benches ran ten times slower under signoff's .spiceinit.** With
    ngspice's HSPICE mode (ngbehavior=hsa), every point of their DC sweeps fell back to gmin
    stepping. Fix: kenrail/modelfit.py runs the block benches with an init file of its own that
    leaves that mode out. Their operating points are the same in both modes (VOUT 1.19757 V, N1
    0.80937 V, NG 0.73980 V at tt). The model's own decks and the transistors' wake still run
    under signoff's init, which loads the compiled model.
39. **ngspice repeats the PWL of a voltage source only** (`r=`), not that of a current source.
    The frames bench feeds the bank's reference from a 1 S transconductance on a repeating PWL
    voltage.

40. **The planted pass-device slip stopped the model bench at ff_hot instead of failing its
    row.** With the pass device at a tenth of its width, the pass fit gave a channel-length
    coefficient of -0.006 /V, below the model's range, and ngspice refused the card. Once the fit
    was held to its range, the model's wake stopped at the power-down from dropout ("timestep
    too small" just after EN fell): NG rose from 0.25 V to VIN, the bias excess fell below -1,
    and the gate lines had a negative feed. Fix: the fit takes lambda as a square, and the
    model keeps the bias scale above 5 %. Neither changes the clean runs (wake 1.430 and
    1.426 us at tt, 1.008 and 1.006 us at ff_hot, as before). The figures are from the fault
    run of `signoff run signoff/kenrail.toml` of 2026-12-25 and model-alone runs of its cards.
    After the fix, `signoff run signoff/kenrail.toml --only faults` of 2026-12-25 passed: under
    the slip frames_dev was 161.6 mV at tt, 1023 mV at ss_cold and 85.0 mV at ff_hot, against
    37.5, 35.8 and 38.4 mV clean.

### The loop through Co and the matching

Items 41 to 45 come from `signoff sim` runs of 2026-12-25: the loop bench and a Tian injection at
M5's gate on the schematic (the latter on a copy of the netlists with the break added), and the
wake, EN pulse and load-step benches on the extracted core.

41. **The local loop through Co had about 10 deg of margin at 5 mA** (item 32). With the break at
    M5's gate, the loop gain at ss_cold and 5 mA falls by about 12 dB an octave from 5 to 30 MHz,
    with its phase flat near -170 deg: N1 and NG are both capacitive there (the damper's zero is at
    16 MHz) and the mirror's N1M pole sits near 25 MHz. Changes of gain only slide the crossing
    along that plateau, as the attempts below found. Fix: the output bank's own series
    resistance. Each 1.8 pF unit of kenrail_cout reaches VOUT through a res_high_po_0p69 of
    L = 5 um (2.88 kohm), 52 ohm for the 55 units, whose zero with the 100 pF near 30 MHz brings
    the phase the loop lacks. Margin at M5's gate at 5 mA (schematic): 12.3 to 37.5 deg at
    ss_cold, 13.8 to 39.1 deg at tt, 21.3 to 45.1 deg at ff_hot. The loop bench's margin at
    ff_hot and 50 uA went from 46.5 to 47.2 deg (47.4 with L = 6 um). A lumped resistor of 20,
    50, 80 and 120 ohm gave 29, 37, 36 and 30 deg at ss_cold, so the value sits near the best.
    With a lumped 50 ohm, the 100 ns edge at ss_cold (schematic) left N1M's ring ratio at 0.26
    against 0.99 and 4 turning points against 18, and the 1 us step's dip fell from 93.7 to
    83.2 mV. Added capacitance on VOUT costs margin in both
    loops: 10 pF more gave 28.8 deg at M5's gate (ss_cold, 5 mA) and 45.4 deg at the break
    (ff_hot, 50 uA), and 30 pF gave 42.0 deg there, under the row.
42. **With item 41, the degenerated sources and sinks of attempt 5 (below) are kept.** The margin
    at M5's gate at 5 mA fell to 31.3, 32.5 and 37.5 deg (ss_cold, tt, ff_hot, schematic) and the
    100 ns edge stayed clean on the extraction (N1M ring ratio 0.37 at most, 3 turning points).
43. **The drawn core then overshot 364 mV on the re-wake at ss_cold,** and 397 mV after an EN
    pulse. The schematic did not (10.5 mV). At a wake the trip of the sources' local line PBD
    fires about 0.4 us after EN, and its pull-down MFP (W = 1, L = 1, about 100 uA) took PBD from
    1.5 V to 0 V in about 30 ns, below its running level of 0.22 V, before the trip replica
    could stop it. All 66 source units then gave several times their current, N1 rose to
    1.25 V, NG fell to 0.25 V and VOUT rose to 1.55 V. PBD took about 1 us to climb back through
    its diode's 1 uA. Fix: MFP at W = 0.42, L = 4, which slews PBD at about 2 V/us, so the trip
    stops it within about 50 mV of its level. On the extraction: wake overshoot 7.3 mV at most,
    EN pulse overshoot 23.1 mV, wake 1.83 us at ss_cold (2.22 us before). Found on a copy of the
    extracted wake deck with the inner nodes saved. Item 45 changes MFP again, to L = 2.
44. **The model's buffer bench held the source cascodes' gate line VCP,** which the degenerated
    units no longer have (their cascodes sit on PBD), and ngspice stopped on the missing node.
    Fix: the bench leaves the local lines to the copy's own replicas.

45. **At the crossing corner ss_cold_lo the re-wake still overshot 190 mV** (`make crossings`,
    2026-12-25; 1.62 V, -20 C, resistors and capacitors low). The stage-1 tail charged N1 while
    PBD was still being pulled in, so when the sources came up NG fell to 0.25 V and VOUT rose
    from 0 to 1.38 V in about 50 ns. The outer buffer could not slow it: VOUT's fall under the
    bank at EN had pushed SO to -0.4 V through Co, and SO was not back at its level. Fix: MKN1
    holds N1 at VSS while the PBD trip is active (TPB high), so stage 1 starts only once the
    sources run, and MFP goes to W = 0.42, L = 2, which brings PBD in sooner. The overshoot is
    now 3.5 mV at most at the three corners (ff_hot) and 0.11 mV at the crossing corners (`make
    crossings`). Cost: the wake at ss_cold goes from 1.83 to 2.66 us and the recovery after EN
    pulses from 1.75 to 2.63 us, against 3 us, because N1 now charges from VSS after the hold,
    while the sinks' line is still above its level (item 47). A clamp of SO from VIN with
    its gate on VCN also removed the overshoot, but it conducts at SO's operating point (VOUT
    moved 0.9 mV at ss_cold_lo); one gated from NB, which holds SO near 0 V, made it worse
    (269 mV). These were tried on copies of the extracted crossing wake deck.
46. **With item 45 the whole signoff run gave vout_sigma 10.08 mV at 1 mA and at 5 mA** (`make
    test`, 2026-12-25), against 9.51 mV before it. The offset bench still gave 8.85 mV, so the
    spread itself had not grown: a new device (MKN1) changes which fixed-seed draw falls on which
    device, and 8.85 mV left no room for the spread of a 30-sample sigma (about 13 %). The
    mirror tops were the largest term, 4.27 mV of VOUT each at W = 6, L = 1. Fix: tops at W = 12, L = 1 and bottoms at
    W = 6, L = 2 (were 8). Wider tops pull N1M down, and with the old bottoms the outer CG MO kept
    only 34 mV over VDSAT at ff_hot; the narrower bottoms lift N1M back (MO 54 mV). Longer tops
    (L = 1.5 or 2) and a lower SO (RBO at 219 um) left N1M ringing after the 100 ns load edge at
    ss_cold. The trials are listed under Attempts on rows once missed.
47. **With item 45 the model's wake is 0.25 to 0.27 us shorter than the transistors'** (model_wake
    13.3 % at tt, 11.0 % at ss_cold and 20.0 % at ff_hot, against 5.2 to 9.4 % before; whole
    signoff run named in the README). The core bench's start time t_core covers the hold, but
    after it N1 climbs from 0.35 to 0.85 V in about 0.8 us on the transistors and in 0.2 us in the
    model. On a copy of the extracted wake deck at tt with the device currents saved, the inner
    sources gave 41 to 36 uA into N1 between 1.8 and 2.0 us while the inner CG MI took 45 to
    40 uA to the sinks, whose line NBD its pull-up MFN had left up to 0.19 V above its running
    level; N1 kept about 1 uA of the 4.8 uA tail. The model's buffers run at their settled
    currents from the start. MFN at W = 0.42, L = 4 (from W = 1, L = 1) kept NBD within 50 mV of
    its level and gained 0.09 us at tt (1.81 against 1.90 us); it is not adopted, because it was
    not run at the crossing corner ss_cold_lo, where NBD must still be in before stage 1 starts.
    Not fixed: row model_wake is met at tt.

### Rows that hold at their limits

These rows are met but with little margin, in the whole signoff run of 2026-12-25 named in the
README (extracted core) and the cell configurations of the same run:

| Row | Figure | Limit | Where |
|---|---|---|---|
| iq | 118.6 uA | at most 120 uA (105 hoped) | tt |
| wake | 2.66 us | at most 3 us | ss_cold, 1 mA (item 45) |
| model_wake | 13.3 % | at most 15 % | tt (item 47) |
| sat_core | 51.7 mV | at least 50 mV | ss_cold, 5 mA (MIKC), schematic |
| cbuf_gm_ratio | 5.04 | at least 5 | ff_hot |
| step_inner_ring | 0.44 | at most 0.5 | ff_hot |
| pm | 48.0 deg | at least 45 (50 hoped) | ff_hot, 50 uA |
| bias_start | 0.99 us | at most 1 us | ss_cold_lo (crossing corner, `make crossings`) |

### Numbers that moved from the plan

| Item | Plan | Built | Reason |
|---|---|---|---|
| Ci | 0.9 pF | 1.35 pF | items 24, 25 |
| Co | 2.0 pF | 1.9 pF | sets the unity-gain frequency at ff_hot |
| Damper | 1.0 pF, 20 kohm | 1.0 pF, 10 kohm | 40 kohm rang on the drawn core (item 27) |
| Compensation in all | 4.3 pF at most | 4.25 pF nominal, 4.69 pF at ss_cold | row ccomp |
| Stage 2 | 16 uA | 32 uA, W = 8 | items 24, 27 |
| Buffer currents | 35 uA each | 33 source, 30 sink units | items 21, 22, attempt 5 on vout_sigma |
| Sources and sinks | about 800 um2 each, strong inversion | 264 um2 of W = 4, L = 2 pfet units over 6.0 kohm; 240 um2 of W = 2, L = 4 nfet units over 3.4 kohm; on local lines PBD and NBD | degeneration in place of area (attempt 5 on vout_sigma, items 42, 43) |
| Input pair | 100 um2 or more | 150 um2 (W = 30, L = 5), gm1 about 29 uS | A1 |
| Ground current | about 105 uA | 118.6 uA | stage 2 at 32 uA, the local lines' replicas |
| Stage-1 mirror | not set | bottoms W = 6, L = 2; self-cascode tops W = 12, L = 1 | the tops' VOUT sigma (5.5 mV each at W = 4, 4.3 mV at W = 6) against N1M's level and ringing (item 46) |
| Output bank | 100 pF | 100 pF with 52 ohm in series | the loop through Co at 5 mA (item 41) |

## Offset by function

VOUT's offset sigma at 1 mA and tt, by function, from the core configuration's offset bench
(`signoff sim signoff/kenrail_core.toml offset --corner tt`, 2026-12-25, schematic, with the
mirror of item 46). It steps each device's threshold by its kit sigma (slope over the square root
of W L m) and each resistor's sheet resistance by its sigma, one at a time, and adds the VOUT
shifts as a root sum of squares. It is linear and covers the threshold terms, which are the kit's
whole mismatch model for these devices. The last column is the same bench before item 46 (mirror
tops W = 6, L = 1 on bottoms W = 8, L = 2), whose 30-sample mismatch run on the extraction gave
10.08 mV; the 30-sample run of the present circuit is in the README (6.58 mV).

| Function | Devices | VOUT sigma (mV) | Before item 46 |
|---|---|---|---|
| Buffer sources and sinks | MOS, MIS, MOK, MIK, their cascodes, RSO, RSI, RKO, RKI | 5.65 | 5.65 |
| Stage-1 mirror | M3B, M4B (W = 6, L = 2), M3T, M4T (W = 12, L = 1) | 4.80 | 6.42 |
| Input pair | M1, M2 | 2.17 | 2.17 |
| Divider | 20 res_high_po segments | 0.61 | 0.61 |
| Buffer CGs and gate biases | MO, MI, the gate-bias branches, the local-line replicas, RI | 0.10 | 0.10 |
| Tail and stage 2 | MT, M5, M5L, M6 | 0.04 | 0.05 |
| Bias cell | every device and resistor of kenrail_bias | 0.04 | 0.04 |
| In all | | 7.75 | 8.85 |

Each source or sink unit gives 2.2 to 2.6 mV and each degeneration resistor 1.4 to 1.5 mV. In
the mirror each top now gives 2.1 mV and each bottom 2.7 mV (4.3 and 1.5 mV before item 46). The
trip devices of the local lines and the hold of N1 are left out, because they are off once the
lines are in.

## Attempts on rows once missed

Both rows below are met now (items 41 to 43 and 46); the attempts are kept as the record of what
did not work.

**vout_sigma and vout_sigma_5ma** (limit 10 mV, 30 fixed-seed samples at tt, 1 mA and 5 mA).
- First circuit: 41.2, 38.1 and 65.0 mV, and three attempts on its replica network (28.9 to 131 mV,
  none kept). Its ratioed replicas were the largest term, so the second circuit removed them.
- Attempt 4, the second circuit: 26.3 mV at 1 mA and at 5 mA (whole signoff run of 2026-12-25,
  drawn core; 29.4 mV in an earlier run of the same day with the 40 kohm damper). The offset bench
  puts 23.5 mV on the buffers' sources and sinks. Each uA at N1 or N1M costs about 70 mV at VOUT
  (2/gm1, gm1 about 29 uS), so each source's or sink's 12 mV is an error of about 0.17 uA, 0.5 %
  of its 33 uA.
- What it takes: about ten times the source and sink area with a lower gm/Id, as the plan's
  800 um2 strong-inversion units. By their gate area those units put about 9 pF on each of the PB
  and NB lines. The bias cell would then take microseconds to charge them at each wake, so they
  need their own local gate lines fed by a few tens of uA, which the ground-current row (116 of
  120 uA) does not leave.
  The mirror tops (W = 4, L = 1) are the next term (7.9 mV) and can grow at some cost to the N1M
  pole.
- Attempt 5, degenerated sources and sinks on local gate lines (kept since, items 42, 43). The sources became
  W = 4, L = 2 units (33) over 6.0 kohm of res_high_po_5p73, the sinks W = 2, L = 4 units (30)
  over 3.4 kohm, both on local lines PBD and NBD. Degenerated replicas fed by NB units set those
  lines, and two level detectors pull them in at a wake, so no port changes. The mirror tops went
  to W = 6. The offset bench gives 8.8 mV (sources and sinks 5.7 mV, mirror 6.4 mV), and 30
  samples on the schematic give 6.8 mV, with iq 118.2 uA, pm 46.5 deg and sat_core 51.7 mV.
  kenrail_cbuf was drawn again for it (93 x 453 um against 70 x 242 um), DRC clean and LVS
  matched, with cbuf_gm_ratio 5.04 at ff_hot. On its extraction a whole signoff run gave
  vout_sigma 9.75 mV at 1 mA and at 5 mA, but at ss_cold the loop oscillates near 29 MHz at
  5 mA. The loop bench finds a 175 deg phase step between 28 and 30 MHz, the wake overshoots
  384 mV, the 100 ns load edge leaves 274 turning points and EN pulses overshoot 399 mV. The
  drawing adds 64 fF on SI and about 20 fF on each of SID and ND (the nodes of item 27), and on
  the schematic the 28 MHz mode was already less damped than in the kept circuit (29 turning
  points of N1M after the 100 ns edge at ss_cold, against 18). A 7 or a 14 kohm damper
  resistor still oscillated. The mode of item 32, the loop through Co, has to be damped before
  this change can be adopted. These figures come from `signoff sim` on the schematic, one whole
  `signoff run` on the drawn version, and `signoff sim` of the loop bench on copies of its
  extracted netlists for the damper trials, 2026-12-25.
- Attempt 6, attempt 5 with the output bank's series resistance (item 41) and the slower PBD
  pull-down (item 43): 9.51 mV at 1 mA and at 5 mA in the whole signoff run before item 45, and
  10.08 mV with item 45 (item 46).
- Attempt 7, the stage-1 mirror's self-cascode (item 46), kept: 6.58 mV at 1 mA and at 5 mA
  (`signoff sim signoff/kenrail.toml mc --corner tt`, extracted core, 2026-12-25). The trials,
  each on a copy of the project with kenrail_ea drawn again: the offset bench (VOUT sigma, linear,
  schematic), the least margin over VDSAT of the outer CG MO at ff_hot and 50 uA (sat bench,
  schematic; sat_core needs 50 mV), and the largest N1M ratio after the 100 ns load edges at
  ss_cold (step_fast bench, extracted core; at most 0.5):

  | Tops W/L (um) | Bottoms W/L (um) | RBO (um) | Offset bench (mV) | MO at ff_hot (mV) | N1M ratio, ss_cold |
  |---|---|---|---|---|---|
  | 6/1 (before) | 8/2 | 230 | 8.85 | over 51.7 | 0.28 |
  | 12/2 | 8/2 | 230 | 7.20 | not run | 0.85 |
  | 8/1.5 | 8/2 | 230 | 7.69 | not run | 0.97 |
  | 12/1 | 8/2 | 230 | 7.74 | 33.9 | 0.29 |
  | 9/1.5 | 8/2 | 230 | 7.58 | 47.1 | 0.96 |
  | 12/1.5 | 8/2 | 230 | 7.42 | 36.8 | 0.93 |
  | 10/1.25 | 8/2 | 230 | 7.68 | 40.7 | not run |
  | 7.5/1.25 | 8/2 | 230 | 8.01 | 51.4 | not run |
  | 12/1 | 8/2 | 219 | not run | 59.7 | 0.94 |
  | 12/1 | 7/2 | 230 | 7.73 | 42.5 | 0.28 |
  | 10/1 | 7/2 | 230 | 7.86 | 47.9 | 0.28 |
  | 12/1 | 8/2.25 | 230 | not run | 40.0 | 0.98 |
  | 12/1 (kept) | 6/2 | 230 | 7.75 | 54.1 | 0.28 |

  N1M rings after the 100 ns edge at ss_cold in every version, about two cycles near 38 MHz once
  the mirror, cut off in the dip, comes back. Whether its first dip crosses the final value
  decides the ratio: 0.28 where it stays above, 0.85 to 0.98 where it crosses. The step_fast
  figure of the kept version is in the README.

**step_fast_inner_ring and its count** (limits 0.5 and 8 turning points of N1M after each 100 ns
load edge). Attempts 1 to 11 edit copies of the extracted netlists. The figures are `signoff sim` of
the step_fast bench, written as VOUT ratio and turning points, then N1M ratio and turning points,
the worst of both edges. "Co split x/y, R" keeps x % of Co direct and puts y % in series with R
into SO, with the same area in all.

| Attempt | Change | ss_cold | tt | ff_hot |
|---|---|---|---|---|
| kept circuit | none | 0.40/3, 0.87/16 | 0.31/3, 0.80/12 | 0.50/5, 0.38/3 |
| 1 | Co split 25/75, 40 kohm | 0.82/6, 0.57/5 | 0.67/6, 0.60/5 | |
| 2 | as 1, with anti-parallel diodes across R | as 1 | | |
| 3 | Co split 30/70, 20 kohm | 0.32/3, 0.43/4 | 0.35/3, 0.46/4 | 0.81/5, 0.52/6 |
| 4 | series RC on N1M, 0.5 pF and 10 kohm | 0.40/3, 0.78/6 | | 0.37/4, 0.45/3 |
| 5 | Co split 30/70, 50 kohm, and a clamp | 0.77/6, 0.57/5 | | 0.59/6, 0.65/5 |
| 6 | Co split 40/60, 20 kohm, and 0.25 pF, 15 kohm on N1M | 0.34/3, 0.42/4 | | 0.81/5, 0.58/8 |
| 7 | as 6, with M5L at 96 units | | 0.36/3, 0.51/6 | 0.76/5, 0.52/6 |
| 8 | Co split 50/50, 20 kohm, and 0.25 pF on N1M | 0.34/3, 0.49/4 | | 1.01/5, 0.65/6 |
| 9 | Co 1.52 pF, Ci 1.0 pF, tail 4 units, 0.95 pF and 10 kohm on N1M | 0.50/5, 0.77/6 | 0.50/6, 0.73/6 | 0.41/4, 0.76/5 |
| 10 | as 3, with 0.25 pF on N1M | | 0.57/5, 0.59/6 | 0.72/7, 0.60/8 |
| 11 | Co split 30/70, 15 kohm | | 0.35/3, 0.56/6 | 0.79/5, 0.62/6 |
| 12 | the output bank's 52 ohm (item 41), with attempt 5's buffers and item 43 | 0.24/3, 0.28/3 | 0.29/3, 0.32/3 | 0.35/4, 0.37/3 |

Attempt 3 damps the 28 MHz mode at tt and ss_cold and raises the loop bench's margin (49.9 deg
at ff_hot), but at ff_hot the 100 ns edge rings at 0.81, the 1 us edge leaves N1M ringing at
1.12 (0.81 at tt), the undershoot grows to 174 mV and the wake rings (ratio 1.10). Attempt 4
needs 0.55 pF more than the ccomp row (at most 5 pF) leaves. Attempt 9 costs sat_core (45.1 mV at
ff_hot) and overshoots 105 mV on the wake at ff_hot. Single changes scanned on the AC margin at
5 mA (RD 5 and 20 kohm, CD 1.3 pF, Co 1.2 to 1.6 pF, Ci 1.1 and 1.6 pF, M5 W 6 and 12, MO W 40
to 320, a smaller mirror, the damper to NG or VIN, bias decoupling, RI bypassed, 27 and 29
sinks) gained 4.4 deg at most, often at the cost of the 50 uA margin. The Co split and the
damper on N1M both remove the linear mode, but then the recovery from the collapse (MO cut
off, then undershoot) bounces at 12 to 15 MHz and fails the same rows. Attempt 12 is kept: it
adds the missing phase near the crossing instead of moving the crossing (item 41). Its figures
are from the whole signoff run named in the README, on the extracted core; attempts 1 to 11
edited copies of the extracted netlists.

## Stretch rows

Both stretch rows are missed; they gate nothing. Each attempt below edits a copy of the extracted
deck of its bench at ss_cold (the worst corner of both rows) and runs ngspice on it with the
project's own post-processing, 2026-12-25, on the circuit of item 46.

**psrr** (at least 30 dB at 100 kHz and 5 mA; 22.4 dB at ss_cold). At 100 kHz NG follows VIN
within 0.3 dB and VIN - NG is 28 dB below VIN: the rejection is what the loop's gain leaves,
|VOUT/VIN| about omega Ci / (beta gm1), as the architecture's budget says. It falls 20 dB a decade
from 42.3 dB at 10 kHz.
- Ci at 0.9 pF (the plan's value, from 1.35 pF): 25.4 dB. The loop bench's margin at ff_hot and
  50 uA rises to 53.7 deg, but the 100 ns load edge at ss_cold rings (VOUT ratio 2.0, N1M ratio
  0.93 and 8 turning points), the mode of items 25 and 32.
- Stage-1 tail at 8 uA (three more PB units, gm1 about 1.6 times): 25.4 dB. The margin at ff_hot
  and 50 uA falls to 37.0 deg (row pm, at least 45), and the ground current grows by 3 uA
  (118.6 of 120 uA before).
- A capacitor from VIN to NG (cap_mim_m3_1 of 15, 31 and 60 um a side): 22.4 dB each, because
  NG already follows VIN.
- Ci at 0.9 pF with the tail at 8 uA: 28.4 dB, still under 30, with both costs above.
  30 dB at ss_cold needs Ci/gm1 about 2.5 times lower. A larger gm1 needs Co as much larger to
  hold the unity-gain frequency at ff_hot, which the ccomp row (at most 5 pF, 4.69 pF now) does
  not leave, and a smaller Ci brings back the 38 MHz mode. Out of reach with this compensation;
  best figure 22.3 dB at ss_cold in the whole signoff run named in the README.

**wake_fast** (at most 1.5 us; 2.66 us at ss_cold). The architecture's wake budget at ss_cold is
about 1.8 us (bias 0.4 us, NG slew 0.3 us, VOUT ramp at I_tail/Co 0.8 us, settling 0.3 us), and
item 45's hold of N1 adds the time PBD takes to come in.
- Without the N1 hold (MKN1's gate on VSS): 1.98 us for the first wake and 1.86 us for the
  re-wake, with item 45's 190 mV overshoot at the crossing corner ss_cold_lo.
- Stage-1 tail at 8 uA: 1.94 us, with the pm cost above.
- Both: 1.24 us and 1.18 us, with both costs.
  The VOUT ramp is set by the stage-1 tail, which the margin at ff_hot pins. Out of reach with a
  fixed tail; a tail raised only while the regulator wakes (the dynamic biasing that the
  specification names as later work) is the way to it. Best figure 2.66 us at ss_cold in the
  whole signoff run named in the README.

## First circuit

### Device models

1. **Multi-finger devices picked a broken model bin.** A pfet_01v8 of W = 4, L = 2, nf = 2 stopped
   ngspice with "Vsat ... is not positive" (model bin 20): the kit's binned models are selected
   by the total width while each finger is narrower. Fix: the core's mirrors and sources use
   nf = 1 unit devices repeated with mult (m on a kit device), so every unit sits in its own bin.
2. **A mirror of unequal widths gave 0.63 uA a unit instead of 1 uA.** A W = 20 tail against the
   W = 2 reference unit differs in threshold (narrow-width effect). Fix: every PB and NB mirror
   repeats the reference unit itself (W = 2 L = 2 pfet, W = 1 L = 2 nfet).

### Offset

3. **VOUT 20 mV low from the return sources.** The CG sinks sat at 0.07 to 0.27 V against the
   reference diode's 0.55 V, so they carried 4% less than the pfet sources feeding N1 and N1M; the
   surplus entered the mirror (10 mV at the input). Fix: each buffer's sinks take their gate from
   a local replica branch (NBL, NBI) whose sink drain is held at the CG source level by a replica CG
   device, and both sources and sinks are self-cascoded: VOUT 1.2042 to 1.2054 V from 50 uA to 5 mA.

### Stability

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

### Bias, power-down and benches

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
