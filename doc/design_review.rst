Design review
=============

The plan of temtoa was reviewed before design work by reviewers who had no
part in it and read only the requirements and the plan. Each fault below was
shown with a concrete failing case. A second reading of the plan later added
faults 13 to 17. The last column names the test or run that covers each fault
today, or the open item in ``signoff/pending`` that stands for it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The counter counted rising edges of the Gray MSB q[2], which rise in
       the middle of the prescaler cycle, and q was weighted by its Gray
       value. A stop 50 LSB after start (q = 111, n = 1) decoded as 150.
     - blocks frontend rows
     - The counter counts the wrap (q[2] falling, 100 to 000) and q is
       converted from Gray to binary, so ts = 80·n + 10·bin(q) + f.
     - ``tests/test_decode.py`` sweeps a stop over all 80 phases of one
       counter period; the frontend bench decodes with the RTL.
   * - 2
     - A 1 ns stop at the slow corner is missed by a two-flop synchroniser
       most of the time, and a second edge before the logic reads the bank
       overwrites the code by up to 80 LSB.
     - blocks frontend rows
     - A set-only hit flag per bank, cleared while start is low, blocks the
       bank's clock after the first edge. The logic synchronises the flag.
     - Frontend bench measurements with short stops and with two stops 3 ns
       apart. The shortest stop the comparators make is 1.5 to 1.6 ns at tt
       and slow (1.46 ns at fast), less than a third of a logic clock.
       A 1 ns stop is not reached.
   * - 3
     - q_late was clocked through five inverting stages, so it sampled on
       the stop's falling edge and took a stale count near a prescaler
       transition.
     - blocks frontend rows
     - Four ring-like stages, so the delayed edge still rises.
     - Ring bench sweep of the stop over one ring period at every corner,
       rows ``ring_late_count`` and ``ring_count``.
   * - 4
     - The stage budget left out the ring's loads. With three latches, the
       prescaler clock and wire on p4, a stage is 66 to 87 ps at slow and
       p4's bins are 40 % wider.
     - blocks tdc_stage
     - Each node drives the next stage and one tap buffer. Only taps reach
       latches and prescaler, and every tap carries the prescaler tap's load
       as a dummy.
     - Ring bench at every corner with every load and a wire estimate
       (``stage_ps``, ``bin_spread_pct``).
   * - 5
     - The start row was read at the last ring node, five gate delays after
       start.
     - blocks ring_start
     - The row is read at the NAND output, the first gate that start moves.
     - Ring bench ``start_ps`` at every corner.
   * - 6
     - The model applied the delay law to a ramp and left out the coupling
       high-pass, so stamps move by 41 to 300 ps on the real exponential.
     - blocks toa_systematic
     - The law is applied to the waveform at the comparator input with the
       attenuation, each corner's tau and the input pole, fitted on ramps
       and exponential-pulse transistor runs, with a residual table at the
       pulse nodes.
     - Model bench at every corner (rows ``model_agreement`` and
       ``toa_systematic``, with ``table_error_ps`` and
       ``transistor_toa_error_ps`` between the nodes), and a pytest that
       plants 1 ps on the 100 mV stop.
   * - 7
     - Quantization is not zero-mean after the nonlinear solve (−21 ps at a
       60 ps LSB), and some start phases have no solution.
     - blocks toa_systematic at slow
     - Quantization is averaged over 200 start phases and a phase with no
       solution counts as a failure. The estimator takes the closest pulse
       within half an LSB of every stop and takes off a bias table over A
       and B. The slow LSB is 55.6 ps, above the 50 ps budget.
     - Model bench ``toa_error_ps`` and ``toa_failed_phases`` at every
       corner. ``stage_budget`` in ``signoff/pending``.
   * - 8
     - The ring's LSB moves about 0.8 % per 10 mV of supply, so ttoa = 20 ns
       is off by 160 ps per 10 mV.
     - blocks the main figure on a real part
     - Calibration mode against ref_clk (see fault 14 for the formula).
     - Logic bench calibration cases (N = 2, 16 and 255, two reference
       periods). No transistor run of cal mode (``cal_transistors`` in
       ``signoff/pending``).
   * - 9
     - The flow's clock did not match the real clock at any corner, and the
       opposite-edge synchroniser made a half-cycle path.
     - may fail flow_setup_slack
     - Each library corner is timed at its own ring-derived period less
       10 %. The opposite-edge result is registered before it meets
       rising-edge logic.
     - Flow bench at slow and fast, each at its own period, rows
       ``flow_setup_slack``, ``flow_hold_slack`` and ``flow_violations``;
       logic bench flags within 10 ps of both wrap edges.
   * - 10
     - With three thresholds, 2 mV and 10 ps of noise give about 130 ps rms
       of ToA against the 120 ps stretch row.
     - stretch only
     - None within the specification. The fourth comparator of later work
       is the remedy.
     - Model bench ``precision_ps`` at every corner (stretch row).
   * - 11
     - The plan loaded vin with 3 pF. Each Cc is in series with about 70 fF,
       so the pole is about 10 ps.
     - minor
     - Corrected. The model takes the pole from simulation.
     - Delay bench ``pole_ps``.
   * - 12
     - The frontend circuit is near 600 transistors, so CI takes about
       1.5 CPU hours.
     - minor
     - CI time restated, and planted faults aim at short benches.
     - ``.ci/run`` prints its time.
   * - 13
     - A second measurement started with the counter, synchronisers and
       valid of the first, because nothing cleared them without rst_n. The
       stale flags captured before any pulse and the stamps carried the old
       count.
     - blocks repeated use
     - The logic clears n, both synchronisers and valid asynchronously while
       start is low. A stamp is read before start falls.
     - Frontend bench: later measurements follow the first without rst_n.
   * - 14
     - Calibration divided N reference periods by the distance between the
       first and the Nth edge, which is N − 1 periods (6.7 % high at N = 16).
     - blocks calibration
     - LSB = (N − 1)·T_ref/(ts1 − ts0).
     - Logic bench calibration cases, which check ts1 − ts0 against
       (N − 1)·T_ref/LSB.
   * - 15
     - No configuration checked the layout or simulated the extracted slice,
       so extracted rows ran on schematics.
     - blocks sign-off of the drawn slice
     - The slice is drawn, and a configuration of kind analog signs it off
       with DRC, LVS and extraction. The offset, delay, spread and model
       rows run on the extracted cells.
     - ``signoff/slice.toml`` and the layout keys of ``signoff/temtoa.toml``.
   * - 16
     - A fixed skew between the three stop paths (a selector in two of them
       for calibration) passes into ToA with a gain up to 10 and is not
       modelled.
     - blocks toa_systematic
     - The same selector (two NAND gates) at the stop input of every bank,
       and each bank's mean stop-to-code offset in the channel model.
     - Ring bench and frontend bench through the selectors. The model takes
       the three offsets as equal (``bank_skew`` in ``signoff/pending``).
   * - 17
     - One fixed pulse gives three stamps a corner, which can miss the ring
       phases where the q choice fails.
     - blocks frontend rows
     - Sweep the stop through all ten ring phases and across a wrap on the
       transistor TDC with the real decode.
     - Ring bench sweep through ten phases and across a wrap on all three
       banks at every corner, row ``ring_count``.

Review of the first cut
-----------------------

A later review read the landed netlists, benches, logic and decode, and a
clean-clone CI run that ended SIGNOFF FAIL. Faults 18 to 25 come from it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The frontend bench at slow_cold did not finish in its 60 minutes,
       nor the ring bench in its 30, so CI failed on a clean clone.
     - blocks CI
     - The frontend's measurements and the ring's sweep run as separate
       runs that signoff starts side by side (own rows with ``at`` lists),
       the ring's 5 ps step cap is gone (the tt stage moved by 0.6 %), and
       the main pulse arrives 5 ns after start.
     - ``.ci/run`` prints its time and every run's log holds its own.
   * - 19
     - The frontend row compared each stamp with its bank's latch clock
       counted from the first t0 edge, which leaves out the stop-to-clock
       path (about 2.5 LSB) and the start latency (about 4 LSB).
     - the row measured another figure
     - Each stamp is referred to its comparator's stop crossing, counted
       from the start crossing. Both latencies are printed at every corner.
     - Frontend bench, rows ``frontend`` and ``frontend_tt``.
   * - 20
     - A comparator high when start rises (still high from a held pulse)
       makes its bank latch the rest code while start is low, and the logic
       writes valid with ts = 9, the code of a real stop at stage 9.
     - blocks correct stamps
     - Each bank arms only after its stop has been seen low with start
       high, so that bank gives no valid.
     - Frontend case 4 (row ``frontend_false_stamps``) and the ring
       bench's held-stop case.
   * - 21
     - A stop within about seven stages of the ring's first edge decoded
       10 LSB late, because the prescaler's clock tap rests high and gets
       no edge at start.
     - blocks early stops
     - The prescaler is clocked by t3, which rests low and first rises at
       stage 3, so the reset count fits the decode from the first edge on.
       Its clock is gated by start, and the count delay is 2.
     - Ring sweep parts 0 to 5, stops 0.2 to 12.8 stages after the first
       edge on every bank.
   * - 22
     - A denser ring sweep at slow found one late-count error, because the
       prescaler bits' delays spread over 1.0 to 1.3 stages.
     - costs margin at slow
     - Dummy gates give the three inverted state nodes the same load, and
       the pass gate of d0 takes a re-inverted s1. The spread is 0.36
       stage at slow. The late clock stays at about 4.2 stages.
     - ``make ring-sweep`` at slow and slow_cold, recorded in
       ``doc/ring_sweep.md``.
   * - 23
     - The ring bench fitted the wrap count to the answer, so a ±80 LSB
       error could never fail ``ring_count``.
     - a gate that cannot fail
     - The wraps are counted from the waveform (q2 falling edges before
       each stop), as the logic counts them.
     - Ring bench, row ``ring_count``.
   * - 24
     - Analog and digital shared one supply and ground, and each
       reference-side Cc returned to that ground, so a ground shift appeared
       across the comparator inputs while the ring draws its current in
       spikes.
     - costs ToA accuracy on silicon
     - The bank has its own vdda and vssa and the TDC vddd and vssd, each
       reference-side Cc returns to vssa, and each domain has its own
       on-chip decoupling.
     - Frontend case 1, with 1 nH and 0.2 Ω on every supply pin and the
       ring running while the comparators decide.
   * - 25
     - The level network remembers earlier pulses (a 400 mV pulse held
       100 ns leaves about 18 mV on Cc at slow_cold), which moves the
       stamps of a following pulse. ts wraps silently after 262,144 LSB.
     - limits use
     - The model carries the memory through its sampled network, and the
       datasheet states the recovery interval. The logic saturates ts and
       sets overflow past 2^18 LSB.
     - ``make sweep-estimate`` (second pulse after a first), and the logic
       bench's overflow cases.

Review of the complete build
----------------------------

A review of the build that met every row of the specification read the
netlists, benches, logic, model and documents, ran ten pulses that no bench
uses through the whole circuit and the estimator at every corner, and judged
the model on a finer A × B grid than its bench. Faults 26 to 32 come from it
(its own numbers 19 to 24 and 30).

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The systematic ToA error was judged on 81 points. On a grid of 5 mV
       by 1 MHz the same model and estimator gave 50.8 ps at tt, with 30
       start phases left out, because the bias table's five B nodes could
       not follow a bias that changes with the fractional parts of the stop
       differences, and it was taken off at any LSB.
     - the locked row is not met at tt
     - The mean over the start phase is exact (31 segments of a ring
       period), every phase counts, and the bias table is the one whose
       worst error over training pulses between the judged points is least,
       made for the decode's own LSB. The grid is halved until its worst
       moves by less than 1 ps.
     - Model bench rows ``toa_systematic`` and ``toa_grid_settled`` at every
       corner; ``test_bias_is_taken_off_at_the_decode_lsb`` with the LSB
       3 % off. Sign-off run at commit 65405de: 2.4, 7.6, 10.6 and 1.9 ps
       (tt, slow, slow_cold, fast) on 33 × 33 points.
   * - 27
     - The whole circuit's stamps sat 0.63 LSB early against their stop
       edges and the model's stops 18 to 20 ps late against the whole
       circuit's, because the fit had zero latency on every bank and the
       channel comparison placed the start crossing half an edge after the
       source's edge. A common offset moves ttoa one for one.
     - the main figure on transistors is twice its row
     - The model bench measures the TDC as built (start latency, each
       bank's latency from its stop to its sampling instant, the ten bins)
       on its own run of the comparator bank and the TDC, and the estimator
       decodes with it. Every time is referred to the start node's own
       crossing, which the frontend bench writes into ``pulse.json``.
     - Rows ``bank_latency`` (each bank's mean stamp over 13 start phases of
       the whole circuit against the model's, within 0.1 LSB) and
       ``circuit_toa_error`` (the estimator on the whole circuit's stop
       edges, within 10 ps) at every corner: at most 0.077 LSB and 1.6 ps in
       the sign-off run at commit 65405de. ``make toa-check``: −32.1 ps mean
       at tt and −7.9 ps at slow_cold from the stamps, −0.2 and −0.1 ps from
       the stop edges (datasheet, Arrival time of drawn pulses).
   * - 28
     - The estimator refused a pulse whose stops it could not fit within
       half an LSB (425 of 2000 noisy trials at tt), ``make estimate``
       exited 1 and the precision left those trials out.
     - a fifth of real pulses got no answer
     - The estimator returns the closest pulse within the A and B bounds
       with its residual. Where the first solve misses a stop by more than
       25 ps it solves once more, from the one of twelve pulses over the
       range that misses the stops least. The precision counts every trial.
     - ``test_closest_pulse_where_none_fits`` and
       ``test_command_line_answers_stamps_that_fit_no_pulse``; the model
       bench's precision.
   * - 29
     - ``layout/rules.py`` measured LU.b and the wide-metal spacing, which
       the sign-off DRC checks, and had its own tests.
     - a check of the sign-off written again
     - Removed with its make target and tests. The specification's request
       for such a script is listed in ``signoff/pending``.
     - CI (the slice configuration's DRC).
   * - 30
     - The package case scores each stamp against its own comparator's
       edge, so a comparator that supply bounce moves still scores zero,
       and the reference-side Cc carries vssa onto inn.
     - the case cannot see its fault
     - Not built yet: a stop and ttoa shift row between the main and the
       package cases, and a vin_return pin for the reference plates.
     - Listed in ``signoff/pending``.
   * - 31
     - The frontend bench and ``make channel`` dropped start 4.5 ns and five
       wraps after the nominal 150 mV crossing, before a slow small pulse
       (A = 200 mV, B = 20 MHz) could be stamped.
     - ``make channel`` failed on a valid pulse
     - Start stays high until the law's bound on the last stop plus the
       logic's five wraps.
     - ``make channel CORNER=slow_cold PULSE="A=0.2 B=20e6 TOA=5n"``:
       three stamps, worst 0.75 LSB (run of 2026-12-25).
   * - 32
     - A row on the estimator's ttoa from the whole circuit's stamps at one
       start phase flips with one code: a 2 ps model difference fails it
       about 17 % of the time, and a missing 10 ps latency passes it 37 to
       55 % of the time.
     - a gate both flaky and blind
     - The rows are on unquantized stops (fault 27), and a planted missing
       10 ps latency in the model must fail a row. It failed
       ``bank_latency_tt``, a tt copy of ``bank_latency`` that went when
       the faults moved to the latency bench, and now fails
       ``clock_path_tt`` there.
     - ``tests/faults/model_missing_latency.patch``: in the sign-off run at
       commit 65405de ``bank_latency_tt`` read 0.308 LSB with it and
       0.077 LSB without. In ``signoff run --only faults`` at commit
       9b28cf1 ``clock_path_tt`` read 0.284 LSB with it.

Review of the arrival-time work
-------------------------------

A review of the build that carried the TDC as built into the model read the
model, the TDC runs and the new rows, ran small model scripts, ran forty
pulses that no bench uses through the whole circuit and its logic at tt
(thirty at slow_cold, ten at slow and at fast), and judged the model at
1500 random points of A × B. Faults 33 to 38 come from it (its own numbers
31 to 36).

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - At trtol 7 the ring sped up when a pulse's breakpoints shortened the
       step: in all forty runs the t0 falls at the first stop sat 0.12 to
       0.27 LSB ahead of the ring's steady line, against 0.024, 0.004 and
       0.001 LSB with step limits of 4, 2 and 1 ps.
     - the model was measured below its own numerical noise
     - Every deck that measures the TDC model or checks it against the
       whole circuit runs with the trapezoidal rule at
       trtol 1, where halving the tolerance moved the ring's phase at a
       stop by 0.0015 LSB and each bank's clock path by 0.0013 LSB. The
       decks are windows that run the ring only from three periods before
       the first stop to four LSB after the last bank clock.
     - ``make convergence CORNER=tt`` (Design notes, Converged ring). The
       frontend's cases keep trtol 7 to hold CI within its time although
       their figure moved by 0.26 LSB (frontend_step), and the ring benches
       were not in that run (ring_step), both in ``signoff/pending``.
   * - 34
     - The estimator's gain on one stop is 2 to 5, of opposite sign on banks
       0 and 1, so ±0.077 LSB on those banks gave 25.6 ps systematic error,
       while ``bank_latency`` resolved 0.077 LSB with a signed mean.
     - a row passed a failure of the specification's main row
     - Each bank's latency is its clock path, without quantization, plus one
       aperture fitted on the codes of all three banks. New rows at every
       corner: ``clock_path`` (0.02 LSB), ``stamp_difference`` over 40
       start phases (0.05 LSB) and ``circuit_tdc_toa_error`` (20 ps). The
       planted faults rerun ``clock_path_tt`` on the latency bench, one
       deck of five start phases for each of the model's TDC and the whole
       circuit, which runs in about four minutes (Design notes, CI time on
       the KLU solver).
     - ``tests/faults/model_skewed_latency.patch`` (bank 0 +2 ps, bank 1
       −2 ps) on ``clock_path_tt`` and
       ``tests/faults/model_missing_latency.patch`` on ``bank_latency_tt``.
       In the clean-clone run at commit ff8dfd6 (faults 5 of 5 caught)
       the skewed latency read 0.057 LSB on ``clock_path_tt`` (0.000
       without it) and the missing latency 0.325 LSB on
       ``bank_latency_tt`` (0.025 without it), both rows then in the model
       bench. In ``signoff run --only faults`` at commit 9b28cf1, on the
       latency bench, the skewed latency read 0.057 LSB and the missing
       latency 0.284 LSB on ``clock_path_tt``; each fault's run took about
       four minutes.
   * - 35
     - The whole circuit's stamps read one code off the model's for the
       same stop edge in 17 of 120 stamps at tt, and no constant latency
       explained them.
     - per-bank errors near 0.2 LSB
     - As 33 and 34. The bank clock is the reference of each stop's sample,
       because the local clock inside a latch moved by 0.025 LSB rms from
       stop to stop (Design notes, Bank apertures behind the bank clocks).
     - ``stamp_difference`` and ``make toa-check``, which prints the
       model's stamps and estimate beside the circuit's. In the clean-clone
       run at commit ff8dfd6 the worst bank's stamp difference was 0.050,
       0, 0 and 0.025 LSB (tt, slow, slow_cold, fast); in ``make
       toa-check`` 4 of 84 stamps at tt and 2 of 99 at slow_cold read one
       code below the model's (Datasheet, Arrival time of drawn pulses).
   * - 36
     - The TDC-alone run skipped stops with no or two clocks and
       undecodable codes, and took the widest latency range with the fewest
       misses, and no row judged the misses.
     - a TDC model that did not give back its own run was accepted
     - A stop that does not clock its bank once fails the run; undecided
       codes and codes the fitted model does not give back count in
       ``tdc_misfit_stops``, at most 0.
     - Model bench at every corner: 0 at every corner in the clean-clone run
       at commit ff8dfd6, after the fit took the latches' later sampling of
       rising taps (up to 0.05 LSB at slow_cold) beside the aperture; with
       one aperture alone one code of slow_cold did not fit.
   * - 37
     - The open item on the toa-check's mean named the quantization of
       twelve start phases as its cause, while the model's stamps at the
       same phases gave −11 ps and three stamps one code off gave −21 ps.
     - an open item named the wrong cause
     - ``make toa-check`` runs forty pulses, eight at once, and prints beside
       each the estimate from the model's stamps for the same stop edges,
       the circuit's difference from it and the codes that differ, with
       each mean's standard error.
     - The datasheet, Arrival time of drawn pulses.
   * - 38
     - The bias table's training pulses were said to lie between the points
       of every judged grid, but at 65 points a side 34 of 64 A cells held
       none.
     - a claim that was not true
     - The claim now says what holds: the training pulses lie off the
       points of every judged grid. A seeded set of 400 random points over
       A × B, which neither the training nor the grids hold, joins the
       systematic figure.
     - ``test_bias_table_trains_off_the_points_of_every_judged_grid``,
       ``test_holdout_points_are_seeded_in_range_and_off_the_training_pulses``;
       the model bench prints ``toa_holdout_error_ps``: 2.7, 6.0, 8.5 and
       1.3 ps against 3.2, 6.6, 9.1 and 2.0 ps on the grid (run at commit
       ff8dfd6).
   * - 39
     - The datasheet gave vin-referred noise as the trip level's, and left
       out the start edge, equal supplies, the LSB's vddd dependence and the
       wait after power-up.
     - a misleading datasheet
     - The datasheet states each.
     - None, a change to the datasheet.
