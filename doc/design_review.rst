=====================================
angmod design review of the plan
=====================================

1. Scope
========

The plan of the modulator was reviewed before design work against the
specification, by reading and hand calculation only. The reviewers worked
concrete cases through it (headroom, range, stability and start-up at the worst
corner with real loads, the measurement sequences, and CPU time), and each fault
below was fixed in the plan before any block was designed. A second reading of
the plan later added cases S1 to S3. Severity is high where a binding row would
fail or could not be measured, or the circuit would not work.

2. Findings
===========

The table below lists each finding with its failing case, its fix, and the test
or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The corrected mean paired N counted bits with states at the first and
       last counted decisions, only N - 1 steps apart. An ideal loop at 0 FS
       then reads 0.0039 FS off, beyond the 0.003 FS row.
     - high
     - N bits use N + 1 states: the state at the decision of the first counted
       bit and at the decision after the last, and each run lasts 32 + N + 1
       cycles. Each decision is read in phase 1 of its cycle, where the state
       is read too; the load flip-flop's bits, one cycle later, are checked
       against them (capture_misses).
     - ``tests/test_mean.py`` (ideal loop exact to 1e-6 FS, a state one step
       short, a swapped sign and unshifted flip-flop bits are caught),
       modulator bench
   * - R2
     - With the switches frozen in phase 2 the SC CMFB node has no DC path, so
       the loop bench would read gain and margins around a saturated OTA.
     - high
     - The loop bench alone gives each loop a DC path (1 TOhm from each output
       to its summing node with a series level source, 1 TOhm into cmfb from a
       node that reproduces the SC balance), and fails unless the output common
       mode is within 5 mV of vcm.
     - integrator_loop bench
   * - R3
     - Sampling error read on the bottom plate where p1d opens passes at
       ss_cold while the charge, frozen where p1 opens, fails.
     - high
     - The error is read across Cs where p1 opens, against a phase ten times
       longer, for the largest step.
     - settling bench at ss_cold
   * - R4
     - A 0.6 um² comparator pair gives 8.8 mV offset sigma with the kit's
       mismatch coefficient, so a 30-sample sigma exceeds 10 mV too often.
     - high
     - Input pair of at least 2.5 um² a device and latch NMOS of at least
       1 um²; the extra gate load is counted in the integrator load.
     - comparator bench, 30 samples at three corners
   * - R5
     - No bench set the SR latch's state before the first decision, so the
       resolve time could read 0 ns or not be measurable, and a symmetric
       modulator at 0 FS could rest on a tie.
     - high
     - Each timing run makes a first decision at 20 mV of the opposite sign and
       times the second, and fails if d is not at a rail before it. Modulator
       runs start with d set and 1 mV on the integrator, and fail if d or db is
       between 10% and 90% of vdd at any flip-flop edge.
     - comparator and modulator benches, ``tests/test_mean.py``
   * - R6
     - In phase 1 the feedback factor is 0.91 and the load 130 fF, so a 60 degree
       margin in phase 2 becomes about 40 degrees in phase 1.
     - medium
     - 60 degrees is the design target in both phases; the row reads phase 2
       and the bench also prints the phase-1 margins.
     - integrator_loop bench (hold_phase_margin_deg, hold_cm_phase_margin_deg)
   * - R7
     - The settling budget left out the kick at the start of phase 2 and slewed
       with the whole tail current.
     - medium
     - Budget rebuilt from the kicked error and per-side slewing; cascodes held
       out of deep triode over ±0.75 V differential at 1.62 V.
     - settling bench, which prints the output extremes of the step
   * - R8
     - A rail-to-rail integration step needs 3.6 V on the bottom plates, which
       the sampler and DAC cannot make.
     - medium
     - The step is the largest that the modulator makes: -0.95 FS with the
       state just above 0 and d high, through the real sampler and DAC.
     - settling bench
   * - R9
     - An 8 uW OTA budget cannot hold at a 1.5 uA tail with folding sources
       above the tail current.
     - medium
     - OTA and bias budgeted at 10 uW, modulator target 14.5 uW against the
       40 uW row.
     - power row at typical
   * - R10
     - The CI time estimate was 1.7 to 2.6 times low.
     - medium
     - 32 counted cycles after 32 settling ones in the mean, offset and
       agreement benches (128 and 64 until the first CI runs of the
       eight-unit array ran past their time; design notes, section 10.8);
       planted circuit faults go on short benches, the dither counter's on
       the dither's own bench.
     - each bench prints its run time; the CI wall time is in the README
   * - S1
     - A DC input of +0.0002 FS gives alternating bits with a pair of ones every
       5,000 clocks. Where that event falls in the middle of a sinc2 window the
       word is off by 1/256 FS, two 10-bit LSBs, and no row sees it.
     - high
     - Not built yet. The model's bench must sweep DC inputs near 0 FS and hold
       every decimated word to 10 bits; a zero-mean dither that sinc2 nulls is
       the candidate fix.
     - listed in ``signoff/pending`` until the model and decimator exist
   * - S2
     - The first word after reset covers half a sinc2 window but is flagged
       valid, so +0.5 FS reads as -0.25 FS once after power-up; a bench that
       compares with a sum truncated the same way does not see it.
     - high
     - Not built yet. The decimator must hold valid low for the first strobe
       after reset, and its bench must check that a constant input gives its
       final value on the first valid word.
     - listed in ``signoff/pending`` until the decimator exists
   * - S3
     - The OTA gain, phase margin and settling rows are required after
       extraction, but the models configuration judges them on the schematic.
     - high
     - CI runs every configuration in ``signoff/``. A configuration of kind
       analog for the drawn integrator runs the loop and settling benches on
       its extracted netlist; until it exists these rows are listed as
       schematic-only.
     - ``make signoff`` loops over the configurations; listed in
       ``signoff/pending``

The reviewers found these sound: loop polarity and switch order, decision
timing against p2d, common modes and summing-node charge conservation,
transmission-gate conduction at ss_cold, the folded-cascode range at 1.62 V,
leakage at ff_hot, summing-node start-up, overload recovery of a first-order
loop, the kT/C estimate, the quantisation-limited SNDR, the decimator word
width and the flip-flop's hold margin.

3. Review of the first cut
==========================

The first cut was read cell by cell and bench by bench, one modulator waveform
was read at tt and +0.5 FS, and its short benches were run at crossings of the
specification's ranges. The changed plan (dither, first valid word and the
drawn integrator) was then reviewed again. The table below lists the findings
that the design covers, with their fixes and the runs that cover them. The
dither findings T2 to T4 were taken up with the dither, the model and the
decimator. Every run named here is the CI run given in the README's results table
unless the entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ff, 1.62 V and 85 C the OTA gain at ±0.6 V differential output was
       45.7 dB against 68 dB at 0 V, and the integration error 0.050 %. The
       folding nodes sat 0.34 V below the supply, which left the PMOS
       cascodes in triode at 1.2 V output.
     - high
     - Triode stack of 2 × 4 um (0.18 to 0.25 V across the folding sources),
       PMOS cascodes of 8/0.5 um, folding units of 4/4 um (design notes,
       section 3.7). The gain there is now above 64 dB.
     - rows ota_gain_low_supply and settle_low_supply (ff_hot at 1.62 V);
       ``make crossings``
   * - C2
     - The OTA, CMFB and bias had never had a mismatch run on their own
       benches. The first such run failed the loop bench's 5 mV check of the
       output common mode in 4 of 10 samples at tt.
     - medium
     - The tail joins the sinks on cmc, the bias chain has four units a side,
       every PMOS unit is regular-Vt and every NMOS unit 2/4 um (design notes,
       sections 3.8 and 3.9).
     - rows ota_gain_mismatch, ota_phase_margin_mismatch,
       cmfb_phase_margin_mismatch, hold_phase_margin_mismatch and
       hold_cmfb_phase_margin_mismatch (10 samples at tt and ss_cold; the
       bench fails a sample whose output common mode is more than 5 mV off);
       settle_sampling_mismatch and settle_integration_mismatch (10 samples
       at ss_cold); clock_nonoverlap_mismatch and clock_delay_mismatch
       (10 samples at ff_hot)
   * - C3
     - Estimated wire and plate capacitors in the integrator's leaves would
       be counted twice once the extracted netlist carries the real ones.
     - medium
     - The sampler, DAC, capacitor, OTA and CMFB leaves lost their estimates
       when the integrator was drawn. The comparator and clock generator,
       still schematics, keep theirs.
     - the cells; the pex check of the integrator's configuration
   * - C4
     - The results table gave one worst figure a row without saying whether
       it came from the schematic or the extracted layout, so a row required
       after extraction could not be told from one met on the schematic.
     - medium
     - The table names the netlist of every figure and keeps the schematic
       figure beside the extracted one for the rows that moved.
     - the README's results table
   * - T1
     - Once the integrator is drawn, nothing showed that the benches run its
       extracted netlist and not the schematic that the decks include by
       path.
     - medium
     - The integrator is the listed cell with its layout key and its leaves
       have ``layout = ""``. The run.sp and cells.spice of integrator_loop
       and settling were read after the switch: the deck's include of the
       integrator's schematic is gone, cells.spice holds the extracted
       angmod_integrator with its wiring capacitors, and the only cell left
       as a schematic is the comparator (and the clock generator in
       settling).
     - ``signoff sim`` of integrator_loop at tt and of settling at ss_cold;
       the layout fault
   * - T5
     - Once the integrator is drawn, a planted slip in a leaf's SPICE reaches
       only LVS and moves no figure.
     - medium
     - The circuit fault is in the clock generator, a schematic (a ramp
       pull-down drawn 0.8 um long in place of 8 um, caught by
       clock_nonoverlap at every corner). The layout fault is in the layout
       script (the outn jog takes the ibias column, caught by LVS).
     - the faults check of both configurations
   * - T2
     - A dither edge on a capacitor to the summing node that lands while p2
       still joins Cs leaves about half of its charge on Cs, which phase 1
       resets, so the dither works at half its size and can leave a net
       charge of up to 0.024 FS a period.
     - high
     - The dither counter moves as p1 rises and a slow inverter delays the
       line by 24 to 59 ns, so every edge lands inside phase 1, after the
       comparator has decided and after p2 has opened (design notes,
       sections 7.1 and 7.4).
     - the settling bench, which runs the dither with an edge in phase 1 and
       fails unless the line moves inside it (dither_delay_ns,
       dither_change_v, dither_error_pct); the mean rows and
       model_agreement, with the dither in every modulator run
   * - T3
     - A state-referred dither widens the integrator's swing by 2δ, past the
       ±0.6 V at which the loop bench read the OTA's gain, and the two forms
       of dither behave differently on an ideal loop.
     - medium
     - The form (state-referred), period (4 clocks) and size (one 9.5 fF MIM
       plate a side on a line that swings between the references, about
       0.09 of a full step) were chosen on the model's near-zero sweep
       (design notes, sections 7.1 to 7.3). The loop bench reads the gain at
       ±0.63 V too, and the model's largest state is held to 0.63 V.
     - rows near_zero_words and state_range (model and RTL decimator, every
       corner); ota_gain and ota_gain_low_supply at ±0.63 V
   * - T4
     - The transistor benches had no way to run the dither, and a bench
       source in its place would hide T2. The divider adds transistors to
       every long run.
     - medium
     - angmod_dither is a leaf of the modulator (four kit latches, an
       inverter, a delay stage and two line drivers, in all 85 MOS devices
       and two MIM plates), joined at the summing nodes outside the drawn
       integrator, so every transistor bench that holds the modulator runs
       it.
     - the modulator, offset, start-up and agreement benches; the CI wall
       time in the README

4. Review of the signed-off project
===================================

The signed-off project was read again before the rest of the modulator was
drawn, as a designer reads netlists and benches, and its modulator bench was
rerun at corners and inputs outside the project's own set. The plan for the
whole drawn modulator and the converter's power was read against the
specification at the same time. The table below lists the findings that this
work covers. Every run named here is the CI run given in the README's results
table unless the entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The comparator fires as p1 rises, the edge at which the CMFB's
       refresh capacitors were joined to outp and outn. With the comparator's
       kickback the decision saw 0.74 to 0.78 of the settled state.
     - medium
     - The CMFB refreshes in phase 1 and shares in phase 2 (design notes,
       section 9.2).
     - row decision_input (settling bench, every corner, at least 0.9)
   * - N2
     - The loop bench checked only the output common mode, and a false
       operating point from a fallback could pass it.
     - medium
     - The bench fails on a differential output more than 1 mV off its
       target, and its post script fails a run whose operating point came
       from source stepping or a transient (design notes, section 9.4).
     - integrator_loop at every corner, ff_hot at 1.62 V and the mismatch
       samples
   * - N3
     - Each Cs bottom plate coupled 2.3 fF more to its own summing node than
       to the other, which stepped the held state by 11 to 16 mV in phase 1.
     - medium
     - Grounded trunks between the bottom-plate and summing-node trunks of
       the capacitor block (design notes, section 9.1).
     - row hold_step (settling bench, every corner, at most 2 mV)
   * - N4
     - The CMFB switches reach about 2.4 MOhm at ss_cold, the cell's comment
       on them was stale, and start-up never ran under mismatch.
     - medium
     - Sizes kept with the reason in the cell (design notes, section 9.3).
     - row startup_mismatch (10 samples at ss_cold)
   * - N5
     - The sampled charge was read inside p1's edge transient, and no input
       visited the transmission gate's weakest level near 1.0 V a side.
     - low
     - Read where p2 starts to rise; an input of +0.222 FS at ss_cold
       (design notes, section 9.5).
     - rows settle_sampling and settle_sampling_weak
   * - P1
     - A valid flag on the gated clock is only ever loaded with 1, so it
       sticks high after the second word.
     - high
     - valid and the strobe stay on the free-running clock (decimator
       document, section 1).
     - rows decimator_bench and decimator_reset
   * - P2
     - Gating the once-a-word registers alone leaves the combs fed from the
       live second integral, so they switch every cycle and the decimator
       misses its budget.
     - high
     - The combs work on a copy of the second integral that a gated
       register loads once a word, and the clock tree uses small buffers
       (design notes, sections 8.1 and 8.2).
     - row decimator_power_budget (from the bench's activity, at most
       5 uW)
   * - P3
     - The converter's power was to come from the leaf benches, which leave
       out the top's own clock and decision wiring.
     - high
     - The bench of the whole extracted top prints its power, and the
       converter's figure is that at tt plus the decimator's.
     - modulator_drawn at tt; the README's converter power

5. Review of the drawn modulator
================================

The drawn modulator was read as at a tape-out review: its cells, layout
scripts, written LEF, benches and decimator. The plan for margin was then
read against the landed cells. The table below lists the findings that this
work covers. Every run named here is the CI run given in the README's results
table unless the entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The top's LEF obstructed met1 to met4 only as far as each layer's own
       shapes reached, and met5 not at all, so a chip's straps, word bus or
       fill could cross the summing nodes and the Ci top plates, which float
       in phase 1.
     - high
     - The top's script paints an obstruction of every routing layer, met1
       to met5, over the whole outline before it writes the LEF; the README
       says that the integrator and comparator take no metal fill.
     - tests/test_lef.py, which reads the written LEF and fails where any of
       met1 to met5 is open over the outline; signoff's lef check
   * - D2
     - refp ran on metal4 for 110 um straight over the clock generator,
       whose phase-2 chain switches under it as p2 opens with a bottom
       plate on refp.
     - medium
     - refp runs on metal4 below the clock generator, beside refn, and
       reaches the dither from there.
     - the extracted coupling from refp and refn to each phase line, in the
       README's table of drawn blocks (signoff extract of the top)
   * - D3
     - The state range moves with the comparator's offset, and the model
       took one nominal comparator; a part at the three-sigma offset of
       30 mV would peak past the 0.63 V to which the OTA's gain is read.
     - medium
     - The near-zero testbench reads the state again with the model's
       comparator offset at +30 mV and at -30 mV and reports the largest;
       Cs/Ci falls to 1/4 (see M2), so the peak is within 0.57 V.
     - rows state_range (at most 0.57 V) and near_zero_words (at most
       0.9 LSB), model bench at every corner
   * - M2
     - Ci of 7 units with a dither of 0.10 to 0.14 of a full step peaks at
       0.570 to 0.591 V with a 30 mV offset, over the 0.57 V target.
     - high
     - Ci of 8 units with Cs kept at 2 (Cs/Ci = 1/4), drawn as a common
       centroid of 4 rows of 5 inside a ring of dummies; the dither plates
       grow from 2 to 2.3 um (about 0.12 of a full step); the dither's
       window re-derived from the new ratio in its configuration.
     - rows state_range and near_zero_words at every corner;
       dither_alone_step and dither_alone_step_max; settling, start-up and
       the loop bench at every corner and under mismatch
   * - D4
     - The offset row read as the part's spread, but it is the sigma of one
       run's 10 mismatch samples, too few to bound it.
     - low
     - The row's condition says so; the datasheet says to calibrate.
     - documents only, no run
