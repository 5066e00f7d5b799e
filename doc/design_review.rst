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
     - The step request is launched from a register on the falling edge of fref, so the fdiv register sees it 1.25 ns from its own edge. Calibration also takes the onset from the first cycle in which the decoded phase moves.
     - Launch register in ``benches/loop/loop_logic.sv``, exercised by the ``loop`` bench step. Onset search and the 9-position sweep: ``bogle_calibration`` (pending).
   * - 2
     - A 128-cycle record cuts off the pole-zero tail at +20% R and C, so the gain reads 0.631 at ss_hot and the hop takes 128 ns.
     - serious
     - 512 cycles a step, with gain and zero fitted by least squares against the model over the same window.
     - ``bogle:spec:bandwidth`` and ``bogle_calibration`` (pending).
   * - 3
     - The 3-bit phase has no noise in simulation, so repeated steps repeat one quantisation error and averaging does not help.
     - serious
     - The lock phase is moved by known sub-LSB offsets (a one-cycle modulus offset of 1/64) between eight up and down pairs.
     - ``bogle_calibration`` (pending).
   * - 4
     - With the pump at (16 + trim) x 3.6 uA the search ends at code 0 at ss_hot, and peaking after trim reaches 1.52 dB at ff_cold.
     - serious
     - Loop filter R1 4 kOhm, C1 80 pF, C2 1.5 pF, R3 8 kOhm, C3 0.5 pF. Pump (10 + trim) x 3.6 uA. Kv spread budget 1.8:1.
     - ``cells/chargepump.sch`` and ``cells/loopfilter.sch``. The ``trim`` bench rows hold the codes needed at N = 8, 10 and 12 within 2 to 29. Bandwidth and peaking: ``bogle:spec:bandwidth`` (pending).
   * - 5
     - A calibration step of 0.25 makes modulus 16 at N = 12 and modulus 4 at N = 8, and the loop needs 2.9% of varactor reach where it has 0.9%.
     - serious
     - A step of 1/16 toward the middle of the range, N = 12 calibrated at 11.9375. Varactor range of one band step plus 4%.
     - The ``ring`` bench prints ``reach_up_pct`` and ``reach_down_pct``. Modulator range cases: ``bogle:spec:logic_bench`` (pending).
   * - 6
     - Nothing carries the divider count from fdiv to fref. A sampled fdiv aliases at modulus 15, so band search picks a wrong band, and at 400 MHz lock is never declared.
     - serious
     - A free-running fdiv counter passed to fref in Gray code through a two-flop synchroniser. The fdiv domain is reset asynchronously and released synchronously.
     - ``rtl/bogle_divider_count.sv`` with its cases in ``tests/rtl`` (fdiv at 0.67, 1.0, 1.05 and 1.17 times fref, and stopped).
   * - 7
     - MASH noise alone leaves 83 to 124 ppm rms on a 16-cycle frequency reading, against the 100 ppm hop limit.
     - serious
     - Upper loop poles that hold about 35 ppm rms on a 16-cycle gate. The hop is judged on the mean over 16 MASH start states, on a 40 ns gate.
     - ``bogle:spec:hop`` (pending).
   * - 8
     - Started untrimmed, the transistor loop still shows 165 ppm at 250 ns, and at 1 ps steps a run takes 35 to 105 minutes.
     - serious
     - The loop starts from the band, vctrl and trim that the block benches of the same corner predict, with 50 ps of phase error. CPU time is measured at tt.
     - The ``loop`` bench prints ``cpu_s`` and the preset it used. The whole loop took 4176 s of CPU at tt and 3469 s at ss_hot, over the 30 minutes that call for the two-run form, and that form does not yet hold its frequency (``loop-two-run`` in ``signoff/pending``), so CI runs the whole loop.
   * - 9
     - With 2-fin first stages in the output buffer the untrimmed quadrature skew is about 4 ps at 3 sigma at ss_hot.
     - moderate
     - First stage of each buffer chain of 8 fins or more, with the four taps loaded alike.
     - ``cells/outbuf.sch``. Skew bench: ``bogle:spec:quadrature_skew`` (pending).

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
     - Rows ``pump_hold_leak`` (at most 50 nA) and ``vctrl_preset`` (0.15 to 0.5 V) of the ``pump`` bench at every corner. The loop bench holds the pump for its first 5 ns and releases it. Sequencer: ``bogle_sequencer`` (pending).
   * - 11
     - NINT and NFRAC are separate registers. A hop from 9.95 to 10.05 launched by the first write sends the loop to 10.95 or 9.05.
     - serious
     - NINT is held in a staging register, and both fields go to the modulator as one set-point request when NFRAC is written.
     - ``bogle_registers`` (pending), with a logic case hopping from 9.95 to 10.05 and back.
   * - 12
     - Loop gain goes as frequency in a capacitively tuned ring, so N = 8 needs 1.25 times the pump current of N = 10, and a corner that needs code 23 or more at 4.0 GHz saturates at 3.2 GHz.
     - serious
     - The code check of 2 to 29 is applied at N = 8, 10 and 12 at every corner. The codes found (11 to 18 at N = 8) leave room, so no coarse pump range is added.
     - Rows ``trim_range_n8``, ``trim_range_n10`` and ``trim_range_n12`` of the ``trim`` bench at every corner. The crossings are not run yet (``crossings`` in ``signoff/pending``).
