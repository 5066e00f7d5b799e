Design review
=============

The plan was reviewed twice before the circuits were designed. Each finding below is a case that breaks the plan as first written, worked by hand calculation or by reading, and the fix that the design carries now. Where the part that covers a finding is not built yet, the last column names the entry of ``signoff/pending`` that stands for it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - In lock the fdiv and fref edges coincide, so a step request handed from fref to fdiv lands in one of two cycles. One cycle of onset error turns the fref/40 bin by 9 degrees, and the trim lands at 7.5 or 13.3 MHz.
     - serious
     - The step request is launched from a register on the falling edge of fref, so the fdiv register sees it 1.25 ns from its own edge, and the calibration's windows are timed from that launch (finding 49).
     - Logic-bench cases ``cal_fdiv_offset_0`` to ``_8`` (fdiv against fref at nine offsets over one reference period, fitted gain and zero within 2%). ``tb_calibration``'s cases with set-point latencies of 3 and 9 cycles fail, as they must for a path of another latency, and are listed misses.
   * - 2
     - A 128-cycle record cuts off the pole-zero tail at +20% R and C, so the gain reads 0.631 at ss_hot and the hop takes 128 ns.
     - serious
     - 512 cycles a step. The windows' sums are read through tables made from the sampled loop over the whole schedule, tail and next step included.
     - Model bench: fitted and true gain and zero at every corner (``gain_fitted_mhz``, ``gain_true_mhz``, ``zero_fitted_khz``, ``zero_true_khz``), and the bandwidth and hop rows at ss_hot.
   * - 3
     - The 3-bit phase has no noise in simulation, so repeated steps repeat one quantisation error and averaging does not help.
     - serious
     - The lock phase is moved by known sub-LSB offsets (a one-cycle modulus offset of 1/128 toward the middle of the range) after every second pair, so each side's 16 up and down pairs see 16 positions, and the base level walks the decoded phase across the eighths.
     - Logic-bench cases ``cal_lock_phase_0`` to ``_7`` (static lock phase at eight positions within one phase step, fitted gain and zero within 2%).
   * - 4
     - With the pump at (16 + trim) x 3.6 uA the search ends at code 0 at ss_hot, and peaking after trim reaches 1.52 dB at ff_cold.
     - serious
     - Loop filter R1 4 kOhm, C1 80 pF, C2 1.5 pF, R3 8 kOhm, C3 0.5 pF. Pump (10 + trim) x 3.6 uA. Kv spread budget 1.8:1.
     - ``cells/chargepump.sch`` and ``cells/loopfilter.sch``. Rows ``trim_range_n8``, ``trim_range_n10`` and ``trim_range_n12`` (trim chosen by the calibration in the model at every corner), ``bandwidth`` and ``peaking`` of the model bench, and its ``cal_fail_flagged`` with the pump DAC saturated.
   * - 5
     - A calibration step of 0.25 makes modulus 16 at N = 12 and modulus 4 at N = 8, and the loop needs 2.9% of varactor reach where it has 0.9%.
     - serious
     - A step of 1/16 toward the middle of the range, with its two levels half a step either side of the target (finding 23) and clamped to 8.0 to 11.99, so N = 12 is calibrated from 11.99. Varactor range of one band step plus 4%.
     - The ``ring`` bench prints ``reach_up_pct`` and ``reach_down_pct``. Logic-bench cases ``cal_range_n8_0``, ``cal_range_n11_99`` and ``cal_range_n12`` with the modulus and modulator-input assertions of the model on, and ``tb_calibration`` at N = 8, 11.99 and 12.
   * - 6
     - Nothing carries the divider count from fdiv to fref. A sampled fdiv aliases at modulus 15, so band search picks a wrong band, and at 400 MHz lock is never declared.
     - serious
     - A free-running fdiv counter passed to fref in Gray code through a two-flop synchroniser. The fdiv domain is reset asynchronously and released synchronously.
     - ``rtl/bogle_divider_count.sv`` with its cases in ``tests/rtl``, logic-bench cases ``divider_count_0_67``, ``_1_00``, ``_1_05``, ``_1_17`` and ``_stopped``, and the ``reset`` bench with fdiv held.
   * - 7
     - MASH noise alone leaves 83 to 124 ppm rms on a 16-cycle frequency reading, against the 100 ppm hop limit.
     - serious
     - Upper loop poles that hold about 35 ppm rms on a 16-cycle gate. The hop is judged on the mean over 16 MASH start states, on a 40 ns gate.
     - Model bench: ``hop_ns`` (mean of 16 MASH start states on a 40 ns gate) and ``hop_single_ns`` at every corner, and the logic-bench case ``hop_predistortion``.
   * - 8
     - Started untrimmed, the transistor loop still shows 165 ppm at 250 ns, and at 1 ps steps a run takes 35 to 105 minutes.
     - serious
     - The loop starts from the band, vctrl and trim that the block benches of the same corner predict, with 50 ps of phase error. CPU time is measured at tt.
     - The ``loop`` bench prints ``cpu_s`` and the preset it used. The whole loop took 4176 s of CPU at tt and 3469 s at ss_hot, over the 30 minutes that call for the two-run form, so CI runs the two-run form at every corner and ``make loop-full`` keeps the whole loop.
   * - 9
     - With 2-fin first stages in the output buffer the untrimmed quadrature skew is about 4 ps at 3 sigma at ss_hot.
     - moderate
     - First stage of each buffer chain of 8 fins or more, with the four taps loaded alike.
     - ``cells/outbuf.sch``. Row ``quadrature_skew`` of the ``skew`` bench at every corner (30 fixed seeds of threshold mismatch on every ring and buffer device), which a copy with 2-fin first stages fails at ss_hot (3.77 ps).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Band search needs vctrl held at a preset with the loop open, but no block could switch the pump off or connect a preset. At modulus 15 the pump drives vctrl to the rail and the search picks a wrong band.
     - serious
     - The charge pump has a ``hold`` input that turns both currents off, and the bias cell connects its preset voltage to vctrl through a switch of its own while ``preset`` is high.
     - Rows ``pump_hold_leak`` (at most 50 nA) and ``vctrl_preset`` (0.15 to 0.5 V) of the ``pump`` bench at every corner. ``bogle_sequencer`` holds the pump and connects the preset through band search (``tb_sequencer``, and the logic-bench cold starts, which check that the pump was held through band search).
   * - 11
     - NINT and NFRAC are separate registers. A hop from 9.95 to 10.05 launched by the first write sends the loop to 10.95 or 9.05.
     - serious
     - NINT is held in a staging register, and both fields go to the modulator as one set-point request when NFRAC is written.
     - ``rtl/bogle_registers.sv`` with ``tb_registers``, and the logic-bench case ``hop_across_integer`` (9.95 to 10.05 and back), which the planted fault ``tests/faults/logic_nint_unstaged.patch`` fails.
   * - 12
     - Loop gain goes as frequency in a capacitively tuned ring, so N = 8 needs 1.25 times the pump current of N = 10, and a corner that needs code 23 or more at 4.0 GHz saturates at 3.2 GHz.
     - serious
     - The code check of 2 to 29 is applied at N = 8, 10 and 12 at every corner. The first trim bench found codes 11 to 18 at N = 8, so no coarse pump range was added. The calibrated model later needed 31 or more at N = 8, because of the band that band search chooses there (finding 25).
     - Rows ``trim_range_n8``, ``trim_range_n10`` and ``trim_range_n12`` of the model bench at every corner. The crossings are not run yet (``crossings`` in ``signoff/pending``).

Review after the first loop
---------------------------

The first transistor loop was read as a design review, and the changed plan was checked by hand models. The findings below are numbered on from the second review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The ring's band capacitors and fixed loads ignored ``cscale``. Scaled, fmax at ss_hot falls to about 4.64 GHz and fmin at ff_cold rises to about 3.53 GHz, so both range rows fail where they were shown met.
     - serious
     - Every ideal R and C of every cell is scaled by ``rscale`` or ``cscale``, and the ring was redesigned for the spread.
     - Rows ``range_low``, ``range_high`` and ``band_overlap`` of the ``ring`` bench at every corner.
   * - 14
     - The preset was retuned by probe runs to within 50 ppm, and a ring 49 ppm off with no feedback passes 100 ppm and 10 ps over 20 cycles.
     - serious
     - The preset comes from the block benches of the same run, never retuned, and the loop starts at least 1000 ppm from 4.0 GHz.
     - ``tests/test_loop_measure.py`` (a free-running ring at that offset must come out unlocked), and the settling run of the ``loop`` bench at every corner, which prints its start offset.
   * - 15
     - At 250 ns the phase error still crept by 0.1 ps a cycle along the R1 C1 tail of 320 ns, and the static error was blamed on varactor leakage.
     - moderate
     - The model reproduces the tail, the settling run runs until the lock criteria hold, and the DC current into vctrl is measured by the ring bench.
     - Model bench (``creep_ps_per_cycle`` and ``creep_ppm`` at 250 ns), and the settling run of the ``loop`` bench.
   * - 16
     - The ring was measured with light loads, and each frequency was filed under the set vctrl while the node lagged by 10 to 15 mV.
     - moderate
     - The ring bench loads the phases with the subsampler's kit inverters and flops and ``clk_i`` with the divider, and tabulates the vctrl measured over the counted cycles.
     - ``ring`` bench.
   * - 17
     - The pump trim came from a formula with the nominal 84 uA and 1.2 GHz/V and no ``rscale``, so the codes were 20% off at ss_hot and ff_cold.
     - moderate
     - The trim-range rows come from the calibration in the model fitted at each corner. The loop bench's start trim is computed from the measured pump table, the measured Kv and the corner's R1.
     - Rows ``trim_range_n8``, ``trim_range_n10`` and ``trim_range_n12`` of the model bench at every corner.
   * - 18
     - The whole transistor deck had no operating point at ff_cold (singular matrix at a dynamic node of the divider, then timestep too small).
     - serious
     - The transistor run starts in lock from the settling run's state: ``.ic`` on the filter nodes, the ring phases and every divider flop, and ``.nodeset`` on the PFD, pump and bias, so an operating point is found at every corner. A ``uic`` start with a longer lead-in stays as a fallback.
     - Ten-cycle transistor run of the ``loop`` bench at ff_cold.
   * - 19
     - A ten-cycle comparison of model and transistors is swamped by a static phase offset or a residual frequency error of either.
     - serious
     - The model starts from the transistor run's own pre-step phase error and frequency, the changes from the pre-step value are compared, and the step is 100 to 200 ps.
     - ``model_error_pct`` of the ``loop`` bench at every corner.
   * - 20
     - Scored against the step, ten cycles pass a loop gain off by 0.6 or 1.45 times, since 0.46 of the step remains at the tenth cycle.
     - moderate
     - The largest difference is divided by the model's own correction at the last cycle.
     - ``tests/test_model_loop.py`` and ``tests/test_loop_measure.py``, in which a loop gain moved by 30% must exceed the 20% limit.
   * - 21
     - An event-driven model at 1 ps precision rounds a 123.457 ps half period to 123 ps, 3700 ppm against a hop criterion of 100 ppm.
     - moderate
     - Time precision of 1 fs, with every edge placed from the integrated ring phase.
     - ``tests/test_model_frequency.py``: a constant vctrl gives the fitted frequency within 1 ppm on every divider period.
   * - 22
     - The block benches were judged on easier cases than the loop uses: a 10 GHz toggle target against 11.3 GHz at ff_cold, 15 ps square edges into the subsampler, and pump mismatch at code 13 alone.
     - minor
     - The divider's target is 1.2 times the fastest ring band measured in the same run, the subsampler is driven by the ring's own phases, and the mismatch is judged over the codes used.
     - ``mmd``, ``subsampler`` and ``pump`` benches at every corner.

Review of the calibrated model at every corner
----------------------------------------------

The fitted model, the whole sign-off and its CPU time were read as a review once every block and the logic existed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - A step from the target to one side reads the mean Kv over a bent tuning curve, so the fitted gain read 4 to 10% above the loop gain at the lock point at N = 10, and at ss_hot and ff_cold the model bench took the true gain in ``band_4g`` where band search had locked in a neighbour.
     - moderate
     - The step still goes toward the middle of the range, but starts half a step beyond the target, so its two levels straddle it. The true gain is taken in the band in use.
     - ``tb_calibration`` with an ideal divider and through the MASH, the logic bench's ``cal_lock_phase`` and ``cal_fdiv_offset`` cases, and ``gain_fitted_mhz`` against ``gain_true_mhz`` of the model bench at every corner.
   * - 24
     - Judged over every trim code, the pump's down sink ran out of headroom at vcp 0.15 V at ss_hot, and the up and down currents differed by 13.1% at code 29.
     - serious
     - A 48-fin sink behind a 32-fin switch, the replica scaled to match, and an rvt input pair in the replica amplifier so that it keeps its tail low at vcp 0.5 V.
     - Row ``pump_mismatch`` of the ``pump`` bench at every corner, over codes 2 to 29 and vcp 0.15 to 0.5 V.
   * - 25
     - Band search ends with the band nearest 3.2 GHz at the vctrl preset, where the tuning curves bend over, so at N = 8 the loop locks at 0.37 to 0.46 V with a Kv of 0.27 to 0.59 GHz/V and needs trim 31 or more.
     - serious
     - Mended by finding 33 below: band search now decides at a preset of about 0.25 V, on the straight part of the curves.
     - Rows ``trim_range_n8``, ``trim_range_n10`` and ``trim_range_n12`` of the ``model`` bench at every corner.
   * - 26
     - With a one-sided varactor the ring bench froze the vctrl ripple of the moment its hold opened as an offset of 17 to 40 mV, reran the points without end and never printed the overlap, so the planted fault was not counted as caught.
     - moderate
     - The hold decays over about two periods, a missed point is run again once only, the band search starts from the nearest measured points, and each ngspice run has a CPU limit.
     - The planted fault ``ring_varactor_one_side`` (``band_overlap`` at every corner).
   * - 27
     - The whole sign-off took 81 minutes on 8 cores and 365 CPU-minutes, against 30 minutes and 200. A third of the time points of every ring run were rejected by ``chgtol=1e-16``, and the model and loop benches each ran the ring's short form and the subsampler.
     - serious
     - The ring runs at 1/100 of the period with the default ``chgtol``, the loop bench runs the ring's lock form and the pump alone, its settling run ends once the lock holds for 50 cycles, and the subsampler, divider and pump benches run shorter decks.
     - ``cpu_s`` of every bench. The whole ``.ci/run`` on a clean clone of commit b2b4e66 took 25.2 minutes on 8 cores and about 158 CPU-minutes.

Review of the noise budget and the drawn schematics
---------------------------------------------------

The noise bench, the redrawn leaf schematics and the wire loads were read as a review once the noise budget ran at every corner.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - A kicked run and its reference run whose breakpoints differ move the ring's edges by 13 fs, 7% of the shift of a 1 fC kick, so the impulse sensitivity read from their difference would carry the time grid's error.
     - moderate
     - The reference run carries the same kick sources at zero current, so both runs share every breakpoint, and each kick's shift is read up to a tenth of a cycle before the next kick.
     - ``isf_linearity_pct`` of the ``noise`` bench (a 2 fC kick against twice the 1 fC kick, within 10% or the bench fails), and the ISF tests on records of known shifts.
   * - 29
     - The jitter estimate leaves out the reference, the PFD, the divider and the output buffer, and weights the pump's noise by the reset pulse alone, where the static PFD offset of about 15 ps keeps one current on longer.
     - minor
     - Not mended. Doubling the pump's weight raises its share from about 5 to 10% of the integrated phase noise, and the plan budgets 0.3 ps for the divider and buffer, both far inside the 4 ps limit.
     - ``noise-left-out`` in ``signoff/pending``.
   * - 30
     - Each ring phase net carries 0.5 fF of wire load from the ring level plus 0.15 fF on the driving stage's output, 0.15 fF on the next stage's input and, on ph0, ph2, ph4 and ph6, 0.15 fF in the output buffer, so the same wire is counted two to three times (0.8 to 0.95 fF against 0.5 fF).
     - minor
     - The ring's stages and the output buffer no longer carry wire on the phase nets, so each phase net carries its 0.5 fF once, plus the 0.15 fF that the kit-cell wrapper puts on the input pin of the subsampler's kit inverter.
     - ``tests/test_ring_wires.py`` (one 0.5 fF wire on each phase net inside the ring); the wire-load table of the datasheet (``make wires2``).
   * - 31
     - The leaf netlists were made with ``xschem -q``, which writes no warning to the console, so a short, an undriven node or a net with two names in a drawing failed only by exit code, and milder warnings were lost.
     - moderate
     - The netlist rule keeps xschem's own log and fails on any error or warning in it; every redrawn leaf was compared with its netlist before the redraw, sorted, line for line.
     - ``make netlist`` in CI.
   * - 32
     - With every wire load doubled, 4.8 GHz is out of reach at the preset at ss_hot, the calibration at ff_cold runs vctrl past the pump's compliance, and the PFD reset pulse at ss_hot exceeds 40 ps. Drawn wiring of about twice the estimate would break the loop at the slow and fast corners.
     - serious
     - Not mended. The fastest band needs more speed or band search must accept a lock point above the preset, the calibration's step needs headroom below 0.5 V, and the reset delay chain needs about 2 ps less delay.
     - ``wires2`` in ``signoff/pending`` and the wire-load table of the datasheet.

Review after the logic, model and lock at every corner
-------------------------------------------------------

The landed design was read as a review once the loop had locked at every corner, and the changed plan was checked again with hand models of the sampled loop. The findings keep the review's numbers, and all of them are built into the design.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - Band search keeps the nearer band at the preset of 0.33 to 0.36 V, where the tuning curves bend over. At ss_hot and ff_cold Kv falls by 23 to 24% over the 4.00 to 4.05 GHz hop, so the hop took 200 and 305 ns, and at N = 8 the loop locked at 0.37 to 0.44 V with a Kv of 0.3 to 0.5 GHz/V and needed trim 31 or more.
     - serious
     - The bias cell's preset divider is 18 kOhm over 10 kOhm, which puts the search voltage at 0.24 to 0.27 V over the corners, with the nearer-band rule kept. The ring, skew and model benches choose their bands by the same rule at 0.25 V.
     - Rows ``trim_range_n8``, ``trim_range_n10``, ``trim_range_n12``, ``hop`` and ``peaking`` of the ``model`` bench and ``vctrl_preset`` of the ``pump`` bench at every corner; the model bench prints the band and lock vctrl at N = 8, 10 and 12 (``band_n8``, ``vctrl_lock_n8`` and so on).
   * - 34
     - The predistortion is loaded with the loop gain measured at 4.0 GHz, while over the hop to 4.05 GHz the mean gain is 3 to 7% lower. With finding 33 fixed the hop took 167.5, 162.5 and 90 ns at tt, ss_hot and ff_cold in a hand model, and 110, 122.5 and 90 ns with the gain at the hop's midpoint.
     - serious
     - The calibration measures one step pair below the lock point and one above it, which gives the gain at the lock point and its slope against N. Each hop's coefficients are computed at the request from the set at the calibrated N and its change per unit of N, for the gain at the hop's midpoint, and cross to the fdiv domain with the set-point. CAL_SLOPE reads the slope.
     - Rows ``hop`` and ``calibration_midpoint_gain`` of the ``model`` bench at every corner (fitted against the blocks' gain at N = 10.0625); logic-bench case ``hop_predistortion``.
   * - 35
     - The calibration's tables take 250 fF of varactor on vctrl where the loop has 119 to 166 fF, so C3 over C1 in the tables is 6 to 20% off. A constant of 140 fF still leaves the fitted gain up to 1.6% off at the ends of the span.
     - moderate
     - The model and logic benches make the tables from the varactor and capacitor scale that the fit measures at the corner, through the table generator. The committed tables take 140 fF.
     - Rows ``calibration_zero`` and ``calibration_gain`` of the ``model`` bench at every corner, and its ``hop`` row.
   * - 36
     - The calibration stores a 512-word record and simulates the loop in gates: about 14,600 flip-flops and 30 multipliers (16,310 flip-flops by the logic_size bench), which Yosys's generic synthesis did not map in 20 minutes, and an estimated idle clock power of 1.5 mW against 1.0 mW.
     - serious
     - Running sums over four fixed windows of each record (gain, two zero windows and the settled end), gain and zero from table columns by successive approximation over a grid of gain and zero, one shared multiplier and the serial divider, successive-approximation trim. The calibration's clock is gated off while it is idle. It holds 1707 flip-flops.
     - Row ``calibration_size`` of the ``logic_size`` bench (Yosys, at most 2,000), rows ``calibration_gain`` and ``calibration_zero`` of the ``model`` bench at N = 8, 10 and 12 at every corner, ``tb_calibration``.
   * - 37
     - The predistorted step peaks at 3.1 times the step, so a 50 MHz hop that ends at 11.99 or 8.0 clips at the clamp and settles in about 155 ns where 52.5 ns would do unclipped, while the model's range check reads the value after the clamp and never fires.
     - moderate
     - The model checks the predistorted value ahead of the clamp. The logic takes a hop whose shaped path, reckoned as 4.5 times the hop beyond its start and 0.75 times it behind, could leave 8.0 to 11.99 with gentle shaping, which leaves out the shaping pair and never passes the end of the hop.
     - Logic-bench cases ``hop_to_11_99`` and ``hop_to_8_0`` with the modulator-input check compiled in; ``predistortion_gentle_up`` and ``_down`` of ``tb_predistortion``; the check in every model scenario.
   * - 38
     - The transistor run counted drift as correction. The correction used raw phase changes and ``locked`` ignored the run's frequency offset, so a ring that ignores vctrl and runs 150 to 1700 ppm slow showed the right count and sign and read locked.
     - serious
     - The correction is taken net of the pre-step slope carried over the ten cycles and must reach a tenth of the step, and ``locked`` needs the transistor run's frequency offset within 100 ppm.
     - Loop-measurement tests ``test_ring_that_ignores_vctrl_is_not_locked`` (150 and 1700 ppm slow) and ``test_drift_inside_the_offset_limit_is_no_correction``; row ``lock`` of the ``loop`` bench.
   * - 39
     - The transistor run's start was retuned by a probe with no bound, which absorbed the 1700 ppm that the loop decks' 5 ps step costs and would absorb 10,000 ppm as well.
     - serious
     - The settling run's stand-in is fitted to a run of the ring in the loop deck itself, with the transistor decks' step and method, at three vctrl levels. The bench prints the ring's offset at constant vctrl from the ring bench and from that run (``ring_offset_bench_ppm``, ``ring_offset_decks_ppm``), and the probe only checks the start, failing beyond 300 ppm.
     - Tests ``test_probe_check_fails_a_ring_far_from_the_stand_in`` (10,000 and 350 ppm fail, 200 ppm passes) and ``test_ring_run_takes_the_decks_step_and_method``.
   * - 40
     - The settling run's stop rule accepted a drift: with no feedback, a record ramping 4 ppm a cycle from -150 ppm read locked at +50 ppm and 2.5 ps.
     - serious
     - The last four checks, 20 cycles apart, must be locked, and their frequency errors must span less than 40 ppm or shrink with every change at most 0.9 of the one before (finding 51).
     - Test ``test_ramp_with_no_feedback_never_ends_the_settling_run`` with ramps of 1, 1.5, 2 and 4 ppm a cycle; ``test_decaying_tail_ends_the_settling_run``.
   * - 41
     - The model-agreement score, normalised by the model's correction at the last cycle, passed a model whose loop gain is 1.3 times the transistors' (20.6, 21.7 and 18.8% at tt, ss_hot and ff_cold).
     - serious
     - The difference is normalised cycle by cycle by the model's correction at that cycle, from the third cycle after the stepped edge on, and the largest is kept (finding 52). A gain off by a factor g then reads about abs(1 - 1/g), 23% for 1.3 and 43% for 0.7 at every corner.
     - Test ``test_model_error_of_a_loop_gain_moved_by_30_percent`` at each corner's passives, varactor and trim, both directions; row ``model_agreement`` of the ``loop`` bench.
   * - 42
     - The reference spur ignored the shared supply. The ring moves about 2.6 GHz/V with vdd, so 1 mV of 400 MHz ripple gives about -50 dBc, while the bench read the vctrl path alone.
     - moderate
     - The spur bench reads the ring's supply sensitivity at vdd +/-10 mV and the 400 MHz supply current of the PFD, pump and bias, with a bound for the divider, and prints ``supply_spur_dbc`` through 1 nF of on-chip decoupling beside 1 nH of package, with the ripple that -35 dBc would allow.
     - Spur bench figures ``supply_spur_dbc``, ``kvdd_ghz_per_v`` and ``supply_ripple_limit_mv``; ``tests/test_spur_measure.py`` known answers.
   * - 43
     - Without dither the MASH at N = 10.125 repeats every 16 cycles, and through the fitted loop its tones reach -38.0 dBc at 50 MHz and -39.5 dBc at 25 MHz (-36.2 dBc at N = 10.0625), above the -40 dBc stretch row, where the model bench read -51 dBc.
     - moderate
     - The noise bench takes the bit-exact MASH sequence through the fitted loop. The model bench's figure was low because its records followed a history of hops, which seeds the accumulators; each record now starts from integer mode. The MASH dithers its least significant bit from a 9-bit LFSR while it runs fractional.
     - Noise bench figures ``jitter_frac_ps``, ``mash_jitter_ps`` and ``frac_tone_dbc``; row ``fractional_spur`` of the ``model`` bench over fractions 1/256, 1/64, 1/16 and 1/8; ``tb_mash`` checks ``mash_dither_breaks_period_16`` and ``mash_dither_restarts``.
   * - 44
     - With every wire load doubled, no band reached 4.8 GHz at ss_hot, the PFD reset pulse read 41.2 ps, a subsampler flop missed its decision window, and at ff_cold the calibration drove vctrl past the pump's 0.5 V.
     - serious
     - The ring's fixed loads went from 640 to 576 fins and its band unit from 64 to 74 fins, which puts the fastest band 12% above 4.8 GHz at ss_hot and band 31 10% below 3.2 GHz at ff_cold, and the phase wire is counted once (finding 30). Band search at 0.25 V keeps the calibration inside the compliance at ff_cold (finding 33).
     - Rows ``range_high``, ``range_low`` and ``band_overlap`` of the ``ring`` bench at every corner; ``make wires2``, which is not yet run on these circuits (``wires2`` in ``signoff/pending``).
   * - 45
     - The set-up fell back to ``pip install``, which a system Python that is externally managed refuses, so ``.ci/run`` stopped before any test.
     - moderate
     - ``.ci/run`` installs numpy, pytest and matplotlib from the distribution's packages.
     - ``.ci/run`` on a clean clone with an empty HOME and the system Python first on PATH.
   * - 46
     - The DAC's codes 2 to 29 span 2.5 to 3 times in current, while an extracted ring runs at 0.45 to 0.8 of its schematic. In the model fitted at tt a ring gain of 0.6 times left calibration at trim 30 at N = 10 and broke its range checks at N = 8, and a pump unit of 0.7 times ended at trim 31.
     - moderate
     - The pump's range bit (finding 47), which the calibration switches when its search ends outside 2 to 29.
     - Rows ``robust_calibration``, ``robust_bandwidth_low``, ``robust_bandwidth_high`` and ``robust_peaking`` of the ``model`` bench at tt: calibration with the ring gain at 0.6 and 1.6 times and the pump unit at 0.7 and 1.3 times the fitted values, one at a time.
   * - 47
     - Over the corners, N = 8 to 12 and one factor of the robustness cases at a time, the loop needs about 6:1 of pump current against the DAC's 4.1:1.
     - serious
     - A range bit switches a segment of the pump's output devices, so the current is (10 + trim) times 0.75 or 2 unit currents, 28 to 300 uA over the corners with steps of 9.6% or less. The calibration starts in the range of the TRIM register and moves to the other once when its code falls outside 2 to 29.
     - Row ``pump_mismatch`` of the ``pump`` bench over both ranges at every corner; the trim and robustness rows of the ``model`` bench; ``tb_calibration`` cases ``low_gain_high_range`` and ``saturated_low_gain``.
   * - 48
     - Lock falls within half a band step of the search voltage, not at it. With a 5.5% step a hop up could end at 0.38 V on the bent part, and a calibration step down could reach 0.14 V, under the pump's floor.
     - serious
     - The measured band steps of 2.2 to 3.6% keep the lock point within about 0.06 V of the search voltage. The model bench reads the lowest and highest vctrl of lock, calibration and a 1.25% hop at N = 8, 10 and 12.
     - Rows ``vctrl_excursion_low`` and ``vctrl_excursion_high`` of the ``model`` bench at every corner (0.15 and 0.5 V, the pump's compliance).
   * - 49
     - Running-sum windows timed from the data onset slide with the lock phase: the onset moves 4 to 10 cycles within one LSB, and one cycle moves a 32-cycle gain sum by 3 to 10%.
     - serious
     - Windows and the expected ramp are timed from the falling-edge launch, seven cycles from the set-point to the decoded phase. The onset in the data is kept as a check that the ring follows the first step. Each window has the record's end window taken away in proportion to its length, which removes the constant error of a sampling instant off the PFD edge.
     - Logic-bench cases ``cal_lock_phase_0`` to ``_7`` and ``cal_fdiv_offset_0`` to ``_8``, fitted gain and zero within 2%; ``tb_calibration`` case ``no_response``.
   * - 50
     - A time step of 2.5 ps would still leave the transistor ring about 500 ppm slow, since the trapezoidal error goes as the square of the step.
     - serious
     - As for finding 39, the stand-in is fitted to a ring run with exactly the transistor decks' step and method, so both carry the same error.
     - Loop bench figures ``ring_offset_bench_ppm`` and ``ring_offset_decks_ppm``.
   * - 51
     - A rule that only asks the errors to shrink passes a ramp toward zero: checks of -95, -65, -35 and -5 ppm with no feedback.
     - serious
     - The changes between checks must shrink too, unless the errors span less than 40 ppm.
     - Test ``test_ramp_with_no_feedback_never_ends_the_settling_run``.
   * - 52
     - Comparing over more cycles, normalised at the last cycle, weakens the agreement score.
     - moderate
     - The cycle-by-cycle normalisation of finding 41.
     - Test ``test_model_error_of_a_loop_gain_moved_by_30_percent``.
   * - 53
     - Two step pairs on one side of the lock point extrapolate the midpoint gain of a hop by 1.5 baselines, so two gains within 2% can put it 8% off.
     - moderate
     - The pairs alternate down and up about a base within 1/128 of the target, so they straddle the lock point away from the ends of the range, and the hop's midpoint lies one baseline from the base.
     - Row ``calibration_midpoint_gain`` of the ``model`` bench at every corner.
   * - 54
     - With the committed tables the fitted gain misses 2% at ss_hot, a fraction needs CTRL.fractional, and the band is kept from lock on.
     - moderate
     - The README and the datasheet say it.
     - ``committed-tables`` in ``signoff/pending``.
