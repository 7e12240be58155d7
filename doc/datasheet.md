# kenrail datasheet

kenrail is a 1.2 V low-dropout regulator without an external capacitor, on SKY130 1.8 V devices.
It powers the column bank of an image-sensor readout chip, which is switched off between frames,
so EN wakes kenrail at the start of every frame. VOUT is back within 12 mV of its final value in
at most 3 us after EN rises, bias start-up from zero included. The 100 pF output capacitor, with
52 ohm in series, is part of the IP.

The regulator has three gain stages. Reverse nested Miller compensation runs through two
common-gate current buffers: Ci from the pass gate into the inner buffer, and Co from VOUT into
the outer buffer. A series RC damper sits on the first stage's output. kenrail has no digital
logic, because EN is buffered by transistors, so it has no logic testbench and no digital flow.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VIN | supply | 1.62 to 1.98 V |
| VOUT | output | 1.2 V, 50 uA to 5 mA, with the 100 pF of kenrail_cout on chip (52 ohm in series) |
| VREF | input | 0.6 V, DC, from a reference buffer (the testbenches drive it through 10 kohm) |
| EN | input | high: regulate. low: power-down. A logic level from a 1.8 V domain apart from VIN |
| VSS | ground | |

## Operating conditions

| Quantity | Range |
|---|---|
| VIN | 1.62 to 1.98 V |
| EN high level | 1.62 to 1.98 V, apart from VIN |
| Temperature | -20 to 85 C |
| Load | 50 uA to 5 mA, edges of 1 us or slower |
| Output capacitance | 100 pF on chip in kenrail_cout, 52 ohm in series; add none directly on VOUT |

The figures below are taken at the three corners that reach both ends of these ranges: tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C,
resistors and capacitors low). EN's high level is 1.8 V at tt, 1.98 V at ss_cold and 1.62 V at
ff_hot.

## Using kenrail

Hold EN low until VIN is within its range. If EN is high while VIN ramps up, VOUT can rise
towards VIN and can take longer to regulate than after a wake from EN.

Raise EN at the start of a frame and switch the bank on with it. The bias starts from zero, the
core releases its parked lines and pulls in the buffers' local gate lines, and the first stage
starts once the sources run. The bank holds VOUT at 0 V until the pass device turns on; VOUT then
jumps to 0.5 to 0.8 V within about 50 ns and rises on at about 1 V/us (5 V/us at ff_hot) before
it settles (wake testbench, 1 mA, whole signoff run named under Results). Lower EN at the end of
the frame. The pass gate is clamped to VIN about 20 ns later, and the supply current drops to a
few nA.

EN passes an RC filter and a Schmitt input. Every EN low pulse of 2 ns or more powers kenrail
down for at least 60 ns. At ss_cold a low pulse of about 1 ns can be ignored, or can power kenrail
down for less than 60 ns. The bias start-up fires again after every power-down, so you need not
hold EN low for any minimum time. VOUT is back within 12 mV at most 3 us after each pulse of the
EN pulse testbench (2 ns to 10 us, 1 mA).

The pass device conducts until the clamp acts. If the bank stops drawing at the moment EN falls,
VOUT jumps by up to 0.38 V for a few ns, while the bank's current stops in the output bank's
52 ohm, stays up to 0.22 V high once the clamp has acted, and then decays through the divider.
Stop the bank's load after EN falls, or allow for the jump.

The 100 pF of kenrail_cout reach VOUT through 52 ohm: each MIM unit has a res_high_po of its own
in series. That resistance gives the local loop through Co its margin at 5 mA. Capacitance added
directly on VOUT takes margin from both loops: 10 pF more left 45.4 deg at 50 uA (ff_hot), and
30 pF more 42.0 deg, under the 45 deg of the specification (loop testbench on the schematic core,
2026-12-25). Put any further decoupling behind a resistor of its own, or leave it out.

Load edges of 1 us keep VOUT within 200 mV. Faster edges are not specified. With 100 ns edges
between 50 uA and 5 mA, VOUT dips by up to 0.61 V on the way up (ff_hot) and rises by up to
0.21 V on the way down, and settles within the ringing rows, with at most 4 turning points
(step_fast testbench, whole signoff run of 2026-12-25).

### Frame timing of the hundred-frame run

The model runs a hundred frames of this readout profile, and its worst wake and worst deviation
are rows of the results table.

| Event | Time in each 40 us frame |
|---|---|
| EN rises, bank on at 0.5 mA | 1 us |
| row pulses: 1 us up to 5 mA, 3 us held, 1 us down to 0.5 mA | start 5, 11, 17 and 23 us after EN rises |
| EN falls, bank off | 31 us |
| next frame | 41 us |

The wake is timed from EN rising to VOUT inside 12 mV of its value 3.9 us later. The deviation
is the largest difference from that value between 4 us after EN rises and EN falling.

## Results

Each row gives its limit, the worst figure over the corners, loads and mismatch samples, where
that worst case lies and the source of the figure. "extracted core" means the whole regulator
with kenrail_ea, kenrail_cbuf and kenrail_bias simulated from their drawn layout (capacitance
extracted) and kenrail_pd, kenrail_pass and kenrail_cout from their schematics. "schematic" means
the core configuration, which reads the core's own devices from the schematics. "model" means the
Verilog-A model, whose parameters the block testbenches measure at the same corner. The load in
the wake, load-step and EN pulse testbenches is a bank model, a 1:10 nfet_01v8 mirror whose
reference current carries the edges. Stretch rows gate nothing.

<!-- results table: written by doc/results.py (make datasheet); do not edit by hand -->
| Row | Limit | Worst | Unit | Where | Source | Status |
|---|---|---|---|---|---|---|
| VOUT at 1 mA, typical corner | at least 1.188, at most 1.212 | 1.198 | V | tt iload=0.001 | extracted core | met |
| VOUT from 50 uA to 5 mA, every corner | at least 1.164, at most 1.236 | 1.1923 | V | ff_hot iload=0.005 | extracted core | met |
| loop phase margin, 50 uA to 5 mA, 100 pF | at least 45 | 48.047 | deg | ff_hot iload=5e-05 | extracted core | met |
| wake-up from enable to within 12 mV of final VOUT, bias from zero, 1 mA | at most 3 | 2.6596 | us | ss_cold iload=0.001 | extracted core | met |
| VOUT dip, load step 50 uA to 5 mA in 1 us | at most 200 | 119.83 | mV | ff_hot | extracted core | met |
| VOUT peak, load step 5 mA to 50 uA in 1 us | at most 200 | 85.846 | mV | ff_hot | extracted core | met |
| DC load regulation, 50 uA to 5 mA | at most 20 | 0.535 | mV | ff_hot | extracted core | met |
| ground current at 50 uA load, load excluded | at most 120 | 118.59 | uA | tt iload=5e-05 | extracted core | met |
| power-down current from VIN, 85 C, VIN 1.8 V | at most 1 | 0.0023348 | uA | tt temp=85 | extracted core | met |
| VOUT sigma at 1 mA, no trim, 30 fixed-seed mismatch samples | at most 10 | 6.5847 | mV | tt iload=0.001, sigma of 30 samples | extracted core | met |
| bias from zero to within 5% of its final current | at most 1 | 0.85209 | us | ss_cold | extracted core | met |
| model wake-up time against the transistors | at most 15 | 13.293 | % | tt | model and extracted core | met |
| supply rejection at 100 kHz, 5 mA | at least 30 | 22.349 | dB | ss_cold iload=0.005 | extracted core | missed, stretch (gates nothing) |
| wake-up within 1.5 us | at most 1.5 | 2.6596 | us | ss_cold iload=0.001 | extracted core | missed, stretch (gates nothing) |
| VOUT peak to peak 8 to 11 us after a 10% load step in 10 ns, at each phase-margin load (an unstable local loop voids pm) | at most 2 | 1e-07 | mV | tt iload=5e-05 | extracted core | met |
| VOUT peak above its final value after each wake, 1 mA | at most 60 | 3.5214 | mV | ff_hot iload=0.001 | extracted core | met |
| largest ratio of successive half-cycle swings of VOUT about its final value after each wake (about 1 lasting, above 1 growing) | at most 0.5 | 0 |  | tt iload=0.001 | extracted core | met |
| turning points of VOUT more than 2 mV off its final value after each wake | at most 8 | 2 |  | ff_hot iload=0.001 | extracted core | met |
| VOUT peak to peak over the last 2 us of the 5 mA hold after the load step up | at most 5 | 1e-07 | mV | tt | extracted core | met |
| VOUT peak to peak over the last 2 us of the 50 uA hold after the load release | at most 5 | 1e-07 | mV | tt | extracted core | met |
| largest ratio of successive half-cycle swings of VOUT after each 1 us load edge | at most 0.5 | 0.26076 |  | ff_hot | extracted core | met |
| turning points of VOUT more than 2 mV off its final value after each 1 us load edge | at most 8 | 3 |  | tt | extracted core | met |
| largest ratio of successive half-cycle swings of VOUT after each 100 ns load edge, 50 uA to 5 mA and back | at most 0.5 | 0.35304 |  | ff_hot | extracted core | met |
| turning points of VOUT more than 2 mV off its final value after each 100 ns load edge | at most 8 | 4 |  | ff_hot | extracted core | met |
| largest ratio of successive half-cycle swings of N1M after each 1 us load edge | at most 0.5 | 0.43828 |  | ff_hot | extracted core | met |
| turning points of N1M more than 2 mV off its final value after each 1 us load edge | at most 8 | 3 |  | ff_hot | extracted core | met |
| largest ratio of successive half-cycle swings of N1M after each 100 ns load edge | at most 0.5 | 0.36909 |  | ff_hot | extracted core | met |
| turning points of N1M more than 2 mV off its final value after each 100 ns load edge | at most 8 | 3 |  | tt | extracted core | met |
| VOUT peak above its final value after EN low pulses of 2 ns to 10 us, 1 mA, bank on | at most 60 | 23.078 | mV | ff_hot | extracted core | met |
| worst recovery of VOUT into 12 mV of final after EN low pulses of 2 ns to 10 us, 1 mA, bank on | at most 3 | 2.6301 | us | ss_cold | extracted core | met |
| VOUT sigma at 5 mA, no trim, 30 fixed-seed mismatch samples | at most 10 | 6.5849 | mV | tt iload=0.005, sigma of 30 samples | extracted core | met |
| pass device \|VDS\| - \|VDSAT\| at 5 mA | at least 50 | 143.88 | mV | ss_cold | extracted core | met |
| start-up branch current once running, as a share of the bias | at most 1 | 0.41157 | % | ff_hot | extracted core | met |
| running bias current over its design value | at least 0.5 | 0.76706 |  | ss_cold | extracted core | met |
| bias back within 5% of its running current after EN low pulses of 2 ns to 10 us | at most 1 | 0.67803 | us | ss_cold | extracted core | met |
| hundred frames on the model: worst wake to within 12 mV, 0.5 mA | at most 3 | 2.3613 | us | ss_cold | model | met |
| hundred frames on the model: worst VOUT deviation from its settled value under row pulses of 0.5 to 5 mA in 1 us | at most 200 | 38.214 | mV | ff_hot | model | met |
| least \|VDS\| - \|VDSAT\| over the core devices meant to be saturated (tail, pair, mirror tops, stage 2, buffer CGs, sources, sinks and cascodes) | at least 50 | 51.675 | mV | ss_cold iload=0.005 | schematic | met |
| total compensation capacitance (Ci, Co, damper), as simulated | at most 5 | 4.6873 | pF | ss_cold iload=5e-05 | schematic | met |
| DC gain from FBG to NG, pass gate as load, pass device at 1 mA | at least 60 | 69.694 | dB | ff_hot | extracted | met |
| outer over inner CG transconductance, from AC currents into SO and SI | at least 5 | 5.0392 |  | ff_hot | extracted | met |
| bias from zero to within 5% of its final current, after an EN edge and a 100 us VIN ramp | at most 1 | 0.85209 | us | ss_cold | extracted | met |

Run: whole signoff runs of 2026-12-25 (make test).
<!-- end of results table -->

## Curves

The curves are drawn by doc/img/curves.py (`make datasheet`) from the same runs as the table.

Wake from full decay and re-wake after a 5 mA frame and 10 us off, 1 mA, at the three corners.
After the re-wake's EN edge the bank pulls VOUT down before the pass device turns on.

![wake](img/wake.png)

Loop gain and phase at the four loads and three corners, from the loop testbench's break between
the divider and the first stage's gate.

![loop gain](img/loop.png)

Load steps of 50 uA to 5 mA and back in 1 us.

![load steps](img/step.png)

Supply rejection against frequency at 5 mA. Between about 14 and 56 MHz a supply ripple reaches
VOUT amplified, by up to 6.5 dB near 40 MHz (ss_cold): the peak of the local loop through Co,
near its crossing.

![supply rejection](img/psrr.png)

VOUT over 30 fixed-seed mismatch samples at tt, 1 mA and 5 mA.

![mismatch](img/mismatch.png)

A hundred frames on the model at the three corners, and the first frame drawn out.

![hundred frames](img/frames.png)

The drawn core, from the GDS by layout/picture.py (`make pictures`).

| kenrail_ea | kenrail_cbuf | kenrail_bias |
|---|---|---|
| ![kenrail_ea](img/kenrail_ea.png) | ![kenrail_cbuf](img/kenrail_cbuf.png) | ![kenrail_bias](img/kenrail_bias.png) |

## The Verilog-A model

model/kenrail.va models the whole regulator with the pins of kenrail. It holds the three stages
and both current buffers as transconductances and capacitors, the slew currents of the first and
second stages, the pass device's current as a smooth function of its gate, source and drain
voltages, the core's wake-up delay after EN, the clamp of the pass gate in power-down, and the
supply current. It is continuous in time, so it runs in any ngspice transient.

To use it:

    make model                                  # openvaf writes build/model/kenrail.osdi
    python3 -m kenrail.modelfit blocks --out DIR --header H --netlist N

The second command runs the block testbenches in benches/model/ at the corner of the header H
(the kit's models, temperature and supply) on the cell netlists N, and writes the model card
DIR/params.spice. Load the compiled model with `osdi build/model/kenrail.osdi` in the
.spiceinit that your ngspice reads before the netlist, include the card, and instantiate it:

    NKR vin vout vref en vss kenrail_m

| Parameter | Meaning | Block testbench |
|---|---|---|
| ven_th, t_en, t_off, g_clamp | EN threshold, delays of the clamp's release and return, clamp conductance | pd.sp |
| t_core, iq, ipd | core wake-up delay after EN, supply current on and off | core.sp |
| kp, vtp, np, lambda, cgs, cgd, rdiv, kdiv | pass-device current and capacitances, divider | pass.sp |
| cout | output capacitance (its 52 ohm left out) | cout.sp |
| itail, gm1, g1, c1, cm, gmm, vmq | first stage and its mirror | ea.sp |
| i2q, i2max, gm2, v1q, g2, c2 | second stage | stage2.sp |
| ibuf, iexcess, gmi, gmo, vsiq, vsoq, ci, co, rd, cd | current buffers, compensation capacitors, damper | cbuf.sp |

The model bench (`benches/model.py`, a command bench of signoff/kenrail.toml) does this at each
corner, runs the wake testbench's frame sequence on the model and on the transistors, and prints
the model's error on the wake time (row model_wake, at most 15 % at tt). In the whole signoff run
of 2026-12-25 with the Verilog-A model it printed:

| Corner | Wake, model (us) | Wake, transistors (us) | Error | Frames: worst wake | Frames: worst deviation |
|---|---|---|---|---|---|
| tt | 1.649, 1.640 | 1.902, 1.886 | 13.3 % | 1.63 us | 37.4 mV |
| ss_cold | 2.390, 2.367 | 2.659, 2.660 | 11.0 % | 2.36 us | 35.8 mV |
| ff_hot | 1.022, 1.018 | 1.277, 1.271 | 20.0 % | 1.00 us | 38.2 mV |

The two wake times are the first wake and the re-wake. The model's wake is 0.25 to 0.27 us
short at each corner: after the hold of N1 the transistors' inner sinks, whose line is still
above its level, take most of the first stage's current for a while, and the model's buffers run
at their settled currents from the start (design notes, item 47). The model does not reproduce
the pass gate's undershoot when it first turns on, its pass-device current is least accurate in
weak inversion, and its output capacitor has no series resistance.

## Open items

signoff/pending, which lists every row still missed, is empty. Rows met with little margin:
ground current 118.6 uA against 120 uA, the least saturation margin in the core 51.7 mV against
50 mV, gm_o/gm_i 5.04 against 5, the phase margin 48.0 deg against 45 deg, the wake 2.66 us at
ss_cold against 3 us, and the model's wake error 13.3 % at tt against 15 %. The stretch rows are
missed: supply rejection at 100 kHz is 22.3 dB at ss_cold against 30 dB, and the wake takes
2.66 us at ss_cold against 1.5 us. Analysis and the attempts in the design notes (Stretch rows)
put both out of reach of this compensation and its fixed first-stage tail.
