# kenrail

kenrail is a capacitor-less 1.2 V low-dropout regulator on SKY130 1.8 V devices for the column
bank of an image-sensor readout chip. The bank is powered down between frames, so kenrail is woken
by EN every frame and must bring VOUT within 12 mV of its final value in 3 us, bias start-up from
zero included. It takes VIN from 1.62 to 1.98 V and a 0.6 V reference, and drives 50 uA to 5 mA
into 100 pF of on-chip MIM capacitance, which reaches VOUT through 52 ohm.

Three gain stages are compensated by reverse nested Miller through two common-gate current
buffers: Ci from the pass gate NG into the inner buffer, whose drain is N1, and Co from VOUT into
the outer buffer, whose drain is N1M. Both buffers carry the same fixed current (33 source units
in, 30 sink units out), so an error common to the two cancels through the stage-1 mirror. The
sources and sinks are degenerated units on local gate lines PBD and NBD, which replicas fed from
NB set and two trip circuits pull in at each wake; N1 is held low until PBD is in. A series RC
damper (1.0 pF, 10 kohm) on N1 damps the inner loop. The compensation totals 4.25 pF at typical.
The output bank's 52 ohm of series resistance puts a zero near 30 MHz, which gives the local loop
through Co its margin at 5 mA.

| Pin | Direction | Function |
|---|---|---|
| VIN | supply | 1.62 to 1.98 V |
| VOUT | output | 1.2 V, 50 uA to 5 mA, 100 pF on chip with 52 ohm in series (kenrail_cout) |
| VREF | input | 0.6 V reference |
| EN | input | high: regulate; low: power-down, under 1 uA |
| VSS | ground | |

## Block diagram

```
 VIN ──┬────────────────┬───────────────────────┬────────────────────────┐
 EN ─► kenrail_pd ─ EN_I, ENB_I ─► (clamp NG to VIN, park PB and NB; the core parks its inner nets)
    kenrail_bias ─PB,NB─► kenrail_ea ──────────NG─────────────► kenrail_pass ─┬─► VOUT
                          stage 1: VREF, FBG ─► N1, N1M            pfet_01v8    │
                          stage 2: N1 ─► NG (inverting)            res_high_po ─┴─► FB
                               ▲  ▲                                            │
                               │  └─ kenrail_cbuf: inner CG (source SI) ◄─ Ci ◄─ NG
                               └──── kenrail_cbuf: outer CG (source SO) ◄─ Co ◄─ VOUT
                                     damper on N1: 1.0 pF + 10 kohm to VSS
                                    kenrail_cout: 100 pF MIM, 52 ohm in series, on VOUT
```

The leaf cells are xschem schematics in cells/, with the reason for each size written beside its
device. Only the regular 100 pF bank (kenrail_cout) is typed out by its script,
cells/gen_kenrail_cout.py. The top level spice/kenrail.spice is hand-written SPICE. kenrail_ea,
kenrail_cbuf and kenrail_bias are drawn in Magic by the scripts in layout/, and every
whole-regulator bench simulates their extraction. kenrail_pd, kenrail_pass and kenrail_cout are
not drawn and are simulated from their schematics. The benches in benches/ are plain ngspice
decks, and kenrail/measure.py holds the phase-margin, settling, deviation and ringing
measurements. kenrail has no digital logic, because EN is buffered by transistors in kenrail_pd, so
it has no logic bench and no digital flow.

## Enable

Hold EN low until VIN is within its range. If EN is high while VIN ramps up, VOUT can rise
towards VIN and can take longer to regulate than after a wake from EN.

EN goes through an RC filter and a Schmitt input on VIN. A falling EN empties the filter's
capacitor within 1 ns, so power-down starts at once, and the capacitor then recharges through
235 kohm once EN is high again, so the wake starts 60 to 70 ns after EN rises. Every EN low pulse
of 2 ns or more powers kenrail down for at least 60 ns. At ss_cold a low pulse of about 1 ns can
be ignored, or can power kenrail down for less than 60 ns. You need not hold EN low for any
minimum time. Pulses down to 0.5 ns (with 1 ns edges) were simulated at tt, ss_cold and ff_hot
on the extracted core (`signoff sim` on a copy of the netlists, 2026-12-25, before items 45 and
46 of the design notes, which left kenrail_pd and kenrail_bias unchanged), and none left kenrail
half powered down. After each power-down the bias start-up fires again, whatever the pulse's
width. The enpulse bench applies low pulses of 2 ns to 10 us at 1 mA with the bank on, at every
corner. In the whole signoff run below (extracted core) VOUT is back within 12 mV of its final
value at most 2.63 us after each pulse, at ss_cold (row en_pulse, at most 3 us), and overshoots
by at most 23.1 mV, at ff_hot (row en_pulse_overshoot, at most 60 mV).

The pass device conducts until NG is clamped to VIN, about 20 ns after EN falls. If the bank stops
drawing at the same moment (1 ns edge), VOUT jumps by up to 0.38 V for a few ns, while the bank's
current stops in the output bank's 52 ohm, and stays up to 0.22 V high once the clamp has acted,
then decays through the divider (wake bench of the whole signoff run below, after a 5 mA frame,
extracted core). Stop the bank's load after EN falls, or allow for the jump.

## Results

Figures from the whole `signoff run signoff/kenrail.toml` of 2026-12-25 with the Verilog-A model
(the day's last run, `make test` on this circuit), with the drawn core extracted (capacitance) and
kenrail_pd, kenrail_pass and kenrail_cout from their schematics, at tt (1.8 V, 27 C), ss_cold
(1.62 V, -20 C) and ff_hot (1.98 V, 85 C). The load in the wake, load-step and EN pulse
testbenches is a bank model, a 1:10 nfet_01v8 mirror whose reference current carries the edges.
signoff's own table says "on the schematic" for these rows, and the View column gives what was
simulated. Worst is the worst corner and load. Stretch rows gate nothing. The first fourteen rows
are the specification's, the rest the project's own.
Every configuration of that run ended SIGNOFF PASS: every row is met but the two stretch rows,
and signoff/pending is empty. Its fault check passed: under the planted pass-device slip
frames_dev was 172.7 mV at tt, 1023 mV at ss_cold and 84.3 mV at ff_hot (limit 200 mV). The
datasheet (doc/datasheet.md) carries the same table with the core's own rows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | View | Status |
|---|---|---|---|---|---|---|---|---|
| VOUT at 1 mA, typical corner | at least 1.188, at most 1.212 | 1.198 | V | tt iload=0.001 | 1.198 | 1.198 | extracted core | met |
| VOUT from 50 uA to 5 mA, every corner | at least 1.164, at most 1.236 | 1.1923 | V | ff_hot iload=0.005 | 1.1923 | 1.1985 | extracted core | met |
| loop phase margin, 50 uA to 5 mA, 100 pF | at least 45 | 48.047 | deg | ff_hot iload=5e-05 | 48.047 | 78.795 | extracted core | met |
| wake-up from enable to within 12 mV of final VOUT, bias from zero, 1 mA | at most 3 | 2.6596 | us | ss_cold iload=0.001 | 1.2714 | 2.6596 | extracted core | met |
| VOUT dip, load step 50 uA to 5 mA in 1 us | at most 200 | 119.83 | mV | ff_hot | 84.949 | 119.83 | extracted core | met |
| VOUT peak, load step 5 mA to 50 uA in 1 us | at most 200 | 85.846 | mV | ff_hot | 78.86 | 85.846 | extracted core | met |
| DC load regulation, 50 uA to 5 mA | at most 20 | 0.535 | mV | ff_hot | 0.085 | 0.535 | extracted core | met |
| ground current at 50 uA load, load excluded | at most 120 | 118.59 | uA | tt iload=5e-05 | 118.59 | 118.59 | extracted core | met |
| power-down current from VIN, 85 C, VIN 1.8 V | at most 1 | 0.0023348 | uA | tt temp=85 | 0.0023348 | 0.0023348 | extracted core | met |
| VOUT sigma at 1 mA, no trim, 30 fixed-seed mismatch samples | at most 10 | 6.5847 | mV | tt iload=0.001, sigma of 30 samples | 6.5847 | 6.5847 | extracted core | met |
| bias from zero to within 5% of its final current | at most 1 | 0.85209 | us | ss_cold | 0 | 0.85209 | extracted core | met |
| model wake-up time against the transistors | at most 15 | 13.293 | % | tt | 13.293 | 13.293 | model against the extracted core | met |
| supply rejection at 100 kHz, 5 mA | at least 30 | 22.349 | dB | ss_cold iload=0.005 | 22.349 | 25.213 | extracted core | missed, stretch (gates nothing) |
| wake-up within 1.5 us | at most 1.5 | 2.6596 | us | ss_cold iload=0.001 | 1.2714 | 2.6596 | extracted core | missed, stretch (gates nothing) |
| VOUT peak to peak 8 to 11 us after a 10% load step in 10 ns, at each phase-margin load (an unstable local loop voids pm) | at most 2 | 1e-07 | mV | tt iload=5e-05 | 0 | 1e-07 | extracted core | met |
| VOUT peak above its final value after each wake, 1 mA | at most 60 | 3.5214 | mV | ff_hot iload=0.001 | 0.051937 | 3.5214 | extracted core | met |
| largest ratio of successive half-cycle swings of VOUT about its final value after each wake (about 1 lasting, above 1 growing) | at most 0.5 | 0 |  | tt iload=0.001 | 0 | 0 | extracted core | met |
| turning points of VOUT more than 2 mV off its final value after each wake | at most 8 | 2 |  | ff_hot iload=0.001 | 1 | 2 | extracted core | met |
| VOUT peak to peak over the last 2 us of the 5 mA hold after the load step up | at most 5 | 1e-07 | mV | tt | 0 | 1e-07 | extracted core | met |
| VOUT peak to peak over the last 2 us of the 50 uA hold after the load release | at most 5 | 1e-07 | mV | tt | 0 | 1e-07 | extracted core | met |
| largest ratio of successive half-cycle swings of VOUT after each 1 us load edge | at most 0.5 | 0.26076 |  | ff_hot | 0 | 0.26076 | extracted core | met |
| turning points of VOUT more than 2 mV off its final value after each 1 us load edge | at most 8 | 3 |  | tt | 1 | 3 | extracted core | met |
| largest ratio of successive half-cycle swings of VOUT after each 100 ns load edge, 50 uA to 5 mA and back | at most 0.5 | 0.35304 |  | ff_hot | 0 | 0.35304 | extracted core | met |
| turning points of VOUT more than 2 mV off its final value after each 100 ns load edge | at most 8 | 4 |  | ff_hot | 1 | 4 | extracted core | met |
| largest ratio of successive half-cycle swings of N1M after each 1 us load edge | at most 0.5 | 0.43828 |  | ff_hot | 0 | 0.43828 | extracted core | met |
| turning points of N1M more than 2 mV off its final value after each 1 us load edge | at most 8 | 3 |  | ff_hot | 2 | 3 | extracted core | met |
| largest ratio of successive half-cycle swings of N1M after each 100 ns load edge | at most 0.5 | 0.36909 |  | ff_hot | 0 | 0.36909 | extracted core | met |
| turning points of N1M more than 2 mV off its final value after each 100 ns load edge | at most 8 | 3 |  | tt | 2 | 3 | extracted core | met |
| VOUT peak above its final value after EN low pulses of 2 ns to 10 us, 1 mA, bank on | at most 60 | 23.078 | mV | ff_hot | 14.068 | 23.078 | extracted core | met |
| worst recovery of VOUT into 12 mV of final after EN low pulses of 2 ns to 10 us, 1 mA, bank on | at most 3 | 2.6301 | us | ss_cold | 1.271 | 2.6301 | extracted core | met |
| VOUT sigma at 5 mA, no trim, 30 fixed-seed mismatch samples | at most 10 | 6.5849 | mV | tt iload=0.005, sigma of 30 samples | 6.5849 | 6.5849 | extracted core | met |
| pass device \|VDS\| - \|VDSAT\| at 5 mA | at least 50 | 143.88 | mV | ss_cold | 143.88 | 483.16 | extracted core | met |
| start-up branch current once running, as a share of the bias | at most 1 | 0.41157 | % | ff_hot | 0.32181 | 0.41157 | extracted core | met |
| running bias current over its design value | at least 0.5 | 0.76706 |  | ss_cold | 0.76706 | 1.3426 | extracted core | met |
| bias back within 5% of its running current after EN low pulses of 2 ns to 10 us | at most 1 | 0.67803 | us | ss_cold | 0.30904 | 0.67803 | extracted core | met |
| hundred frames on the model: worst wake to within 12 mV, 0.5 mA | at most 3 | 2.3613 | us | ss_cold | 0.99977 | 2.3613 | model (parameters from the extracted core) | met |
| hundred frames on the model: worst VOUT deviation from its settled value under row pulses of 0.5 to 5 mA in 1 us | at most 200 | 38.214 | mV | ff_hot | 35.754 | 38.214 | model (parameters from the extracted core) | met |

Rows of the core alone come from the other configurations, run the same day. They are read on the
core's own devices, whose names the extraction does not keep:

| Row | Limit | Worst | Where | View | Run |
|---|---|---|---|---|---|
| least saturation margin over 17 core devices, three loads | at least 50 mV | 51.7 mV | ss_cold, 5 mA (MIKC) | schematic | `signoff run signoff/kenrail_core.toml` |
| compensation capacitance | at most 5 pF | 4.69 pF | ss_cold | schematic | same |
| gm_o/gm_i of the buffers | at least 5 | 5.039 | ff_hot | extracted | `signoff run signoff/kenrail_cbuf.toml` |
| DC gain of stages 1 and 2 | at least 60 dB | 69.7 dB | ff_hot | extracted | `signoff run signoff/kenrail_ea.toml` |
| bias start-up on the drawn bias | at most 1 us | 0.85 us | ss_cold | extracted | `signoff run signoff/kenrail_bias.toml` |

Nothing is open: signoff/pending is empty. Rows met with little margin: ground current 118.6 uA
against 120 uA, the saturation margin 51.7 mV against 50 mV, gm_o/gm_i 5.04 against 5, the phase
margin 48.0 deg against 45 (50 deg was hoped for), the wake 2.66 us at ss_cold against 3 us (the
hold of N1 at each wake, design notes, item 45) and the model's wake error 13.3 % at tt against
15 % (the model leaves out the sinks' excess after the hold, design notes, item 47). VOUT sigma is 6.58 mV against 10 mV (design notes, item 46
and Offset by function). The two stretch rows are missed, each after the attempts that the
design notes list under Stretch rows. The loop through Co owes its margin at 5 mA to the output
bank's 52 ohm (design notes, item 41): capacitance added directly on VOUT lowers both margins
(datasheet, Using kenrail).

## Model and frames

model/kenrail.va is a Verilog-A model of the whole regulator, with the pins of kenrail. Its
parameters (transconductances, capacitances, slew currents, the pass device's curve, the core's
wake-up delay, the bias excess during a wake, supply currents) are measured by the block benches
in benches/model/ at the corner being run, and fitted by kenrail/modelfit.py and
kenrail/stagefit.py. The model bench (benches/model.py, bench model of signoff/kenrail.toml) runs
the block benches, writes the model card, runs the wake bench's frame sequence on the model and on
the transistors, and prints the model's error on the wake time (row model_wake, at most 15 % at
tt; the other corners print theirs).

The same bench runs a hundred frames of duty-cycled EN on the model under a readout load profile.
Each frame lasts 40 us. EN rises 1 us into the frame and falls at 31 us, with 1 ns edges, and the
bank is switched with it. The bank draws 0.5 mA, with four row pulses to 5 mA that start 5, 11, 17
and 23 us after EN rises (1 us up, 3 us held, 1 us down). The worst wake over the frames (row
frames_wake, at most 3 us) and the worst deviation of VOUT from its settled value under the row
pulses (row frames_dev, at most 200 mV) are rows at every corner.

## Layout

| Cell | Size (um, GDS bounding box) | Picture |
|---|---|---|
| kenrail_ea | 58.94 x 85.83 | doc/img/kenrail_ea.png |
| kenrail_cbuf | 92.54 x 456.54 | doc/img/kenrail_cbuf.png |
| kenrail_bias | 216.65 x 110.13 | doc/img/kenrail_bias.png |

Each cell has its own configuration of kind analog (signoff/kenrail_ea.toml and so on): DRC clean,
LVS matched and one row on the cell alone from its own bench. The pictures are drawn from the GDS
by layout/picture.py (`make pictures`).

## Set-up

You need ngspice, xschem, Magic, netgen, OpenVAF, the SKY130 kit under `$PDK_ROOT`, Python 3 with
numpy and pytest (matplotlib for the datasheet's curves), and `signoff`, the project's sign-off
tool (`signoff help`). Only a run whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list.

    make netlist     # xschem writes each leaf cell's netlist into build/netlist
    make layout      # Magic draws kenrail_ea, kenrail_cbuf and kenrail_bias into build/layout
    make model       # OpenVAF compiles model/kenrail.va into build/model/kenrail.osdi
    make sim         # the main job: the wake-up bench at the typical corner
    make test        # pytest on the measurements and fits, then signoff run on every configuration
    make pictures    # the layout pictures in doc/img (needs KLayout's Python module)
    make crossings   # each block's shortest bench at the crossing corners, into doc/crossings.md
    make datasheet   # curves and results table of doc/datasheet.md, from the runs of make test

`bash .ci/run` installs what the tests use, runs `make test` and prints signoff/pending.
`make crossings` and `make datasheet` are not part of CI.

## Documents

In doc/:
- kenrail datasheet: the user guide, with every row's worst figure, its source and its run, and
  the main curves.
- kenrail design notes: each design failure met, its cause and its fix, the offset by function,
  and the attempts on rows that were missed.
- kenrail design review table: every review finding with its fix and the test or run that covers
  it today.
- kenrail at the crossing corners: the crossings run's table.
