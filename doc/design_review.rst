kenrail design review table
===========================

Every finding of the design reviews: R1 to R10 on the plan, S1 and S2 from the second review of
the plan, C1 to C10 on the first transistor-level circuit, A1 to A4 on the revised plan (kenrail
design review, all four parts). "Test or run" names what covers the finding today; its result is
read off the run named in the README's results table (the whole ``signoff run`` of each
configuration, 2026-12-25), unless the line names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and its result today
   * - R1
     - The loop bench broke the loop at the pair's gate and hid the feedback node's pole (pm at
       every corner and load).
     - breaks pm
     - kenrail_loop splits FBD and FBG; Tian's double injection between them.
     - Bench ``loop``, row pm, four loads, three corners, extracted core: met (pm 48.0 to 78.8 deg, worst ff_hot at 50 uA, and no run voided by the ringing check).
   * - R2
     - The offset budget weighted the buffers' currents wrongly and left out the bias ratio
       (vout_sigma).
     - breaks vout_sigma
     - Budget recounted; equal buffer currents so that common errors cancel (see C3).
     - Bench ``mc``, rows vout_sigma and vout_sigma_5ma, and bench ``offset`` of the core
       configuration: met, 6.58 mV at 1 mA and at 5 mA against 10 mV; the offset bench gives 7.75 mV, 5.65 mV of it from the buffers' sources and sinks and 4.80 mV from the stage-1 mirror (breakdown in the design notes).
   * - R3
     - A beta multiplier's zero-current solution, left alone by an edge-triggered start-up,
       would give .op benches a dead bias.
     - breaks every .op row
     - Level-sensing start-up; every .op deck prints the bias current and voids its run below
       half of it.
     - Benches dc, loop, mc, psrr, cbuf and sat at three corners: no run voided (bias monitor
       0.80 to 1.46 uA a unit).
   * - R4
     - Compensation plates and N1 floated in power-down, so a re-wake overshot.
     - breaks wake
     - The core cells park N1, N1M, SI, SO, SID and every gate line.
     - Bench ``wake``, re-wake after the 5 mA frame, rows wake and wake_overshoot: met, overshoot at most 3.5 mV (ff_hot) and wake at most 2.66 us (ss_cold) on both wakes.
   * - R5
     - The wake bench never made the re-wake that it named (both wakes from 0 V).
     - hides faults
     - Frame sequence: wake from full decay, 5 mA frame, 10 us off with the bank off, re-wake.
     - Bench ``wake``: both wakes judged at three corners.
   * - R6
     - The bias start-up bench passed a start-up that never releases; fast ramps hid failures.
     - hides faults
     - Rows startup_pct (at most 1 %) and ibias_ratio (at least 0.5); 100 us VIN ramp timed
       from 1.62 V.
     - Bench ``bias_start`` (whole regulator) and kenrail_bias's own bench: bias_start at most 0.85 us (ss_cold), startup_pct at most 0.41 %, ibias_ratio 0.77 to 1.34; the drawn bias's own row 0.85 us.
   * - R7
     - Supply rejection near 29 dB by construction (psrr, stretch).
     - costs margin
     - Smaller Ci, cascoded sources.
     - Bench ``psrr`` at 5 mA (stretch row): stretch row missed, 22.3 dB (ss_cold) to 25.2 dB; four attempts on copies of the extracted deck reached 28.4 dB at most (design notes, Stretch rows).
   * - R8
     - The wake budget left out slewing (wake at ss_cold).
     - costs margin
     - Budget per phase at ss_cold; bias start designed for 0.4 us.
     - Benches ``wake`` and ``bias_start`` at ss_cold: wake 2.66 us at ss_cold (limit 3 us, stretch 1.5 us missed there; the hold of N1, design notes, item 45), bias start 0.85 us.
   * - R9
     - The inner loop's damping was left open; the reference thesis was cited backwards.
     - hides faults
     - Citation corrected; gm_i set by the inner CG's degeneration.
     - Bench ``cbuf`` prints inner_peak_db; ``loop`` and the ringing rows judge the result:
       inner_peak_db 5.3 (tt), 8.3 (ss_cold) and 7.4 dB (ff_hot) on the schematic core; every ringing row met on the extracted core.
   * - R10
     - 12 uA and 3 uA buffers gave only about 4 in gm_o/gm_i.
     - breaks a budget
     - Equal currents, outer CG in weak inversion, inner CG degenerated.
     - kenrail_cbuf's own bench, row cbuf_gm_ratio (at least 5), extracted: 5.04 at ff_hot, the
       least of the three corners.
   * - S1
     - The loop through Co goes unstable as the load grows (second plan review).
     - breaks stability
     - Fixed buffer currents sized for 5 mA and the damper on N1 (second circuit), which left
       the loop through Co about 10 deg of margin near 27 MHz at 5 mA (design notes, item 32);
       then the output bank's 52 ohm of series resistance, whose zero near 30 MHz gives it its
       margin (design notes, item 41).
     - Row loop_ring (loop bench, four loads) and the step and step_fast ringing rows: loop_ring
       at most 2e-7 mV at all four loads, VOUT ring ratio at most 0.26 after 1 us edges and 0.35
       after 100 ns edges, N1M ring ratio at most 0.37 after 100 ns edges with 3 turning points
       (ff_hot). The margin of the loop through Co was read by Tian's injection at M5's gate on a
       copy of the schematic netlists of the circuit of design notes item 42 (before the hold of
       N1 and the mirror of items 45 and 46), 2026-12-25: 31.3 deg at ss_cold, 32.5 deg at tt,
       37.5 deg at ff_hot, at 5 mA (9.8, 11.6 and 22 deg on the extraction without the
       resistance). It was not read again on the present circuit; the step_fast rows above are.
   * - S2
     - A phase margin at the FBD/FBG break cannot see an unstable local loop.
     - hides faults
     - The loop bench voids pm unless VOUT rings out after a 10% step; ringing rows on every
       wake and load edge.
     - Rows loop_ring, wake_ring, step_ring_growth, step_fast_ring and their counts, and the
       N1M rows step_inner_ring and step_fast_inner_ring. The loop through Co at 5 mA is seen by
       the N1M rows after 100 ns edges, met now, and by return ratios taken inside copies of the
       netlists (design notes, items 41 and 42), which no bench reads.
   * - C1
     - Every wake was a 20 MHz burst (418 mV overshoot at tt).
     - breaks the wake rows' meaning
     - Fixed buffer currents, damper on N1, stage 2 at 32 uA.
     - Bench ``wake``, rows wake_overshoot (at most 60 mV), wake_ring and wake_ring_count:
       overshoot at most 3.5 mV, ring ratio 0, at most 2 turning points.
   * - C2
     - The 50 uA to 5 mA step grew into a 25 MHz burst.
     - hides an instability
     - As C1.
     - Benches ``step`` and ``step_fast`` (100 ns edges), rows step_ring_growth, step_fast_ring
       and their counts on VOUT, and step_inner_ring, step_fast_inner_ring and their counts on
       N1M. Met after 1 us and 100 ns edges: after 100 ns edges VOUT's ratio is at most 0.35
       and N1M's 0.37, with at most 4 and 3 turning points (ff_hot). The 28 MHz ring of N1M
       that the circuit had before the output bank's series resistance is item 32 of the design
       notes.
   * - C3
     - VOUT sigma 65 mV from the buffers' ratioed replicas and the NG-sense sources.
     - breaks vout_sigma
     - Replicas and sense sources removed; equal buffer currents from degenerated units on
       local gate lines (design notes, items 42 and 43, and attempt 5 on vout_sigma); the stage-1 mirror's tops enlarged (item 46).
     - Benches ``mc`` (1 mA and 5 mA, 30 samples) and ``offset``: 6.58 mV at 1 mA and at 5 mA against 10 mV; the offset bench gives 7.75 mV.
   * - C4
     - A short EN low pulse left the bias dead with VOUT at 0 V.
     - breaks the product
     - The start-up is armed in power-down (MXA), whatever the pulse's width. EN is read through
       a filter that empties at once when EN falls and recharges in about 60 ns, so every low
       pulse of 1 ns or more powers kenrail down for at least 60 ns (design notes, item 33).
     - Bench ``enpulse`` (2 ns to 10 us at 1 mA, rows en_pulse and en_pulse_overshoot) and row
       en_pulse_restart: recovery at most 2.63 us (ss_cold, limit 3 us), overshoot at most 23.1 mV
       (ff_hot, limit 60 mV), bias restart at most 0.68 us (ss_cold, limit 1 us).
   * - C5
     - Stage-1 tail 8 mV over VDSAT at ss_cold, inner sink cascodes 19 mV.
     - costs margin
     - Stacks re-sized; inner gate bias set for ff_hot and ss_cold alike.
     - Bench ``sat`` of the core configuration, row sat_core (17 devices, three loads, three
       corners): least 51.7 mV (MIKC, ss_cold, 5 mA).
   * - C6
     - NBL, NBI and X5 had no DC path in power-down.
     - cosmetic
     - Those nets are gone; every remaining gate line is parked.
     - Bench ``pd`` (row ipd) and the wake bench's start from power-down.
   * - C7
     - Transient benches used the trapezoidal rule at a 5 ns step.
     - hides faults
     - Gear integration, maximum step 1 ns or less, in every transient deck.
     - The decks themselves (wake, step, step_fast, enpulse, iq, pd, bias_start).
   * - C8
     - Ideal wire-load capacitors inside cells to be drawn; LVS refuses them.
     - blocks layout
     - Removed from the leaf cells; the drawn cells' extraction stands in for them.
     - LVS of kenrail_ea, kenrail_cbuf and kenrail_bias in their own configurations: match.
   * - C9
     - Irregular core cells were typed out by a schematic writer; review tables in two folders.
     - style
     - The .sch files are the sources, edited in xschem; one doc/ folder.
     - Reading cells/ and doc/: only the 100 pF bank keeps its script.
   * - C10
     - Documents claimed more than was run.
     - honesty
     - Each document says what was run; the fault patches' headers say what the run judges.
     - Reading README, this table, the design notes and tests/faults/.
   * - A1
     - Phase margin at 50 uA, ff_hot, under the row with the planned stage 1.
     - breaks pm
     - gm1 about 29 uS at tt; Co 1.9 pF.
     - Bench ``loop`` at ff_hot, 50 uA: 48.0 deg, under the hoped 50 deg.
   * - A2
     - The capacitor budget broke the ccomp row at ss_cold.
     - breaks ccomp
     - 4.25 pF nominal (Ci 1.35, Co 1.9, damper 1.0 pF).
     - Bench ``cbuf`` of the core configuration, row ccomp at ss_cold: 4.69 pF.
   * - A3
     - The inner buffer did not fit under N1.
     - breaks saturation
     - Inner CG degenerated (RI), its gate bias set low enough for ff_hot.
     - Row sat_core, as C5.
   * - A4
     - gm_o of 0.8 mS at 30 uA is not available at ff_hot.
     - small
     - 33 uA; gm_o stated at ff_hot.
     - Row cbuf_gm_ratio at ff_hot: 5.04, as R10.
