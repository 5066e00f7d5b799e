# Design failures

Each entry is a failure met while the design was built, with its cause and the fix that the design now carries.

## Loop bench and co-simulation

The loop was first closed with every analog block a stand-in from `tests/behavioural`, and locked at tt with -35 ppm and 1.2 ps of wander. It was then closed with the transistor PFD, pump, filter and bias around stand-ins for the ring, output buffer, divider and subsampler, where it missed lock by 3 ppm (103 ppm, 6.7 ps at 250 ns), and then on transistors throughout. The blocks were not swapped one at a time. What broke on the way is below.

### Two co-simulated libraries crash ngspice
A loop with the logic in Verilator and a stand-in divider in a second Verilator library (or in Icarus) ended in a segmentation fault at the first time step. Each library on its own ran. The stand-ins now use XSPICE gates and flip-flops, so every run loads exactly one `d_cosim` library, the loop logic.

### The Verilator shim frees its context
The installed `d_cosim` shim for Verilator destroys its `VerilatedContext` when set-up returns, so `$fopen` in the loop logic crashed with a double free. `benches/loop/build_logic.sh` builds against a patched copy of the shim, made at build time outside the repository, and stops if the installed shim has changed.

### mod undefined until the divider runs
In two-state Verilator a reset pin that is low from time zero makes no edge, so mod read 0 until fdiv ran, and the divider got an illegal modulus. The library is built with `--x-initial-edge`.

### Log time stuck at zero
Without `--timing` the logic's time never advanced, and with it a design with no delay failed to link. Each log line is now written 1 ps after its reference edge, which gives Verilator a timing construct.

### Kit cells with extracted parasitics stall the loop
The kit's SPICE view of BUFx2 carries 0.03 ohm resistors and attofarad capacitors. Its operating point failed with the default sparse solver, and with KLU fifteen such buffers took 24 ms a time point, against 0.2 ms for the rest of a stand-in loop. The loop and the block benches now use the transistors of the kit's CDL view (`tools/kit_cells.py`) with the project's estimated wire load on every net, and solve with KLU.

### Trapezoidal integration aborts beside ideal bridge edges
With the kit buffers driven by `dac_bridge` outputs, trapezoidal integration stopped with "timestep too small" 65 ps into the run. Gear integration runs the same deck. The loop bench uses `method=gear` by default (`BOGLE_SPICE_OPTIONS` overrides it).

### Discontinuous stand-ins
Stand-in comparators written as `v(a) > v(b) ? vdd : 0` drove the time step to 1e-16 s. Every stand-in now switches through `tanh`.

### Behavioural ring frequency ignored its control
A gm-C stand-in ring with a fixed load resistor ran at the same frequency whatever its current, because a saturated stage crosses zero after a fixed share of its RC time constant. The control now scales the stage conductance, which sets the frequency.

### Preset off by 0.8% left the loop in its slow tail
The first stand-in loop started at 0.35 V, where its ring ran at 3.967 GHz. C1 (80 pF) then had to charge by 30 mV through a phase error of 150 to 220 ps, and after 150 ns the loop was still 1000 ppm off. The loop bench now takes the vctrl preset from the ring bench of the same corner, and the stand-in run starts at 0.3826 V.

### Preset from the ring bench missed by 0.4%
The ring bench integrates with finer steps than the loop deck, so at the vctrl that the bench gave for 4.0 GHz the transistor ring in the loop ran at 3.982 GHz, and the fitted stand-in ring at 3.967 GHz. Each loop run now begins with short probe runs with the pump held, which measure the ring and move the preset by the offset over Kv until the ring is within 50 ppm of 4.0 GHz.

### The two-run form did not hold its frequency
The settling run of the two-run form first counted the stand-in divider inside the logic library. Its edges then moved with the simulator's time step, about 5 ps, and the PFD phase error wandered by 6.7 ps with 103 ppm of frequency error after 250 ns. With the transistor divider in its place, the fitted stand-in ring changed frequency by up to 2000 ppm from one probe run to the next, because its integration error at a 5 ps step follows the step pattern that the divider sets. CI therefore runs the whole transistor loop at every corner, and `make loop-two-run` keeps the two-run form for further work.

### Slow tail after the preset
In the first whole run at tt, with the preset at the probe's 4.0 GHz point, the transistor loop still settled to a vctrl 5 mV lower and kept a PFD phase error near -50 ps. The loop met the lock criteria at 200 ns (-94 ppm, 4.4 ps) and at 250 ns (-55 ppm, 2.7 ps), but not at 140 to 180 ns. A steady current into vctrl, most likely gate leakage of the varactors, was first suspected. The settling run of the two-run form later showed the same creep of about -0.09 ps a cycle at 250 ns with no DC current and no varactor load on vctrl at all, and a static error of -18 ps from 750 ns on, so the creep is the R1 C1 tail and the static error comes from the PFD and pump. The model shows the same tail.

### No operating point for the whole loop at ff_cold
At ff_cold the whole transistor loop stops at its first time point with "timestep too small", before any transient. The divider bench met the same fault with its flip-flops half-switched and fixed it by setting every flop with `.ic`, but the loop deck sets only vctrl, vcp and two ring phases. The ten-cycle transistor run of the two-run form now starts from the settling run's state (below).

### Gear integration slowed the transistor ring
At 5 ps steps gear integration ran the transistor ring about 0.5% slower than trapezoidal integration in the same probe run (-8400 against -3600 ppm), which accounts for much of the first loop's 0.4% preset miss. Transistor runs now use trapezoidal integration.

### vctrl dropped when the transistor ring started
The ring's varactors pulled vctrl down by 11 mV within one cycle from an operating point, and by 62 mV (ss_hot) and 109 mV (ff_cold) from a `uic` start, after which vctrl crept back through R3. A short start run and two probe corrections now set the transistor run's vctrl start.

### Settling-run step collapse at a PFD reset
The settling run sometimes drove its time step to 1e-23 s at a PFD reset, at one maximum step and not another. Gear integration, a 2 ps minimum break and a ladder of maximum steps (30, 20 and 12 ps) carry it through.

### Settling-run step collapse with the break merge
At ff_cold the settling run collapsed its step with the 2 ps break merge at 22.8 ns with a 20 ps maximum step and at 112.8 ns with 30 ps, and ngspice gave no cause. Without the merge it ran 200 ns at ff_cold at both 50 and 30 ps. The ladder now starts at 50 ps without the merge, then 20 and 12 ps with it.

### Settling run ended on a passing check inside the pull-in
Ended at the second of two passing checks 10 cycles apart, the settling run stopped at ff_cold with +84 ppm over its lock window while the loop was still pulling in, and at ss_hot one check passed at -27 ppm and the next failed at +100 ppm. The run now ends once four checks in a row pass, so the lock holds for 50 cycles.

### Divider edge left the PFD's down latch set
The first aligned divider edge of a transistor run arrived while the reference was idle and left the down latch set, so later edges paired wrongly. A short clearing pulse half a cycle ahead of the first aligned edge fixes it.

### Stand-in ring without a load on vctrl
The d_osc stand-in first had no capacitance and no current on vctrl, so the settling run did not see the varactor's load. The measured capacitance and DC current of the ring bench are now added to it.

### Repeated time values in the waveform file
With `numdgt=9` ngspice wrote equal time values for close points, which the measurement code rejects. The decks use `numdgt=12`.

### Transistor run from a uic start did not show the step
Started from `uic`, because the pump and bias found no operating point at ss_hot, the transistor ring kept drifting for tens of nanoseconds, and the 150 ps step's correction was lost in the drift (locked = 0, model error 101% at tt). Started from an operating point at tt, the same run gave the right count and sign. The transistor run now starts from an operating point at every corner: `.ic` on vctrl, vcp, the filter's zero node, the ring phases and every divider flop, `.nodeset` on the 73 internal nodes of the PFD, pump and bias from the end of the settling run, and the bias enabled inside the operating point. ngspice's gmin stepping then finds it at ss_hot too.

### Transistor ring slower than the ring bench's table
In the loop the transistor ring ran 698, 842 and 1255 ppm (tt, ss_hot, ff_cold) below where the ring bench's table places it at the same vctrl. It was first put down to the floating nodes of switched-off band capacitors, and later found to be the time step (see the ring's notes below). The transistor run probes its ring over three whole divider cycles with the pump held and moves vctrl's start and the filter's charge by the shift that puts it at 4.0 GHz. The settling run's preset is not retuned.

### Biased pre-step frequency handed to the model
The ring runs unevenly inside a divider cycle (about +/-130 ppm in a three-cycle pattern), so a frequency read from ring edge to ring edge was biased (-118 against -27 ppm at tt) and gave the model a wrong start. The pre-step frequency is read over whole divider cycles.

## Ring and output buffer

### Kit cells in the ring bench
The extracted INVx1 and BUFx2 cells made each sweep point about ten times slower and aborted with "timestep too small" at ff_cold. The band bits are now static levels behind 1 kOhm, and the isolation inverters of the subsampler are modelled as 2-fin inverters.

### Aborted points voided the ring bench
A 2-fin band driver aborted at ff_cold, and ngspice's abort line in the output voided the run. Aborted points are now simulated again, longer and in finer steps, and a point that fails twice stops the bench.

### Wrong operating point at ss_hot
One operating point settled with vctrl at 0.05 V and gave a false 4.18 GHz. Each sweep point now sets `.ic v(vctrl)` and is started by alterparam and reset.

### A note read as a failure
ngspice's "gmin stepping failed" note was read as a failed point. Failures are now found from each point's own result line.

### Operating point of the redesigned ring
The redesigned ring found no operating point in a deck without the flops ("timestep too small" at node band0). Both ring decks of the divider and subsampler benches carry `rshunt=1e10`.

### Start-up drift of vctrl
As the ring starts, its varactors pull vctrl about 8 mV low, and through 8 kOhm it takes some 20 ns to recover, so short probes read the ring slow. The probes hold vctrl at its set value for the first 0.5 to 0.8 ns. A further drift of about 0.03% remains from the floating nodes of band capacitors that are switched off; the subsampler bench runs its sweep once more at the measured period when it finds two steps in one sixteenth.

### Planted ring fault not caught in time
With the outn varactor removed by the planted fault, the ring bench read an overlap of -0.03% at ss_hot, but at tt 31 points landed more than 5 mV off their vctrl and were run again until the bench passed its time-out, and at ff_cold the band estimate found too few distinct bands and stopped. A row that gives no value at some corner does not count as caught. The cause was the one-step release of the vctrl hold: with one varactor a stage, vctrl carries about 25 mV of ripple at the ring frequency, and the release froze the ripple of that instant as an offset of 17 to 40 mV, different at every run. The hold now decays over about two periods, a missed point is run again once only, the band search works from the nearest measured points, and every ngspice run has a CPU limit. Under the fault the bench now misses band_overlap at every corner.

### Ring table read slow by the time step
The transistor ring in the loop ran 700 to 1250 ppm below the ring bench's table, first put down to the floating band-capacitor nodes. A tt point run for 28 periods drifted less than 80 ppm, while trapezoidal integration reads the ring slow by about the square of the step: 0.15% in the bench's old setting (1/50 of the period with chgtol 1e-16) and 0.22% at the loop's 5 ps, which accounts for the whole offset. The bench now takes 1/100 of the period with the default chgtol (0.05 to 0.07% slow, at about half the cost), and the loop's probe still corrects its own start.

### First lock point far off
A straight line between the ends of a compressive band put the first lock point 40 to 70 mV from 4.0 GHz, so the points for Kv took several rounds. The first estimate now follows the band's bow and lands 1 to 15 mV off.

## Divider

### First long cycle after a short one came out short
A free-running third cell returns in a random phase, so the first cycle of 8 or more after a modulus of 4 to 7 came out 4 or 8 periods short. The clock of the third cell is now gated low by the registered mod3, so it resumes from the state that a long cycle starts from.

### Modulus registers missed changes at ss_hot
At 5.76 GHz a modulus change 30 ps after the edge pulled the register's first stage low before its output had flipped, and the keeper restored the old value. The keeper that holds a low output now passes through the clocked output-stage transistors, so it lets go as soon as the register switches.

### Divider operating point did not converge
With the cells half-switched the solver could not settle. The divider bench sets a known start state with `.ic` on every flop, and at ff_cold a 10 GOhm shunt on every node.

### ff_cold stopped early
With 5 ps steps the divider bench ended in "timestep too small" at ff_cold. Steps are held to 2.5 ps at every corner.

## Subsampler

### Kit cells slowed the subsampler bench
With the default abstol, the extracted kit cells took about 13 Newton iterations a time point. `abstol=1e-10` brought that to about 3.

### Codes read one position ahead
The first check assumed that the flops sample at the fref pin. They decide about 38 ps later at tt, so every step read one position ahead and the check scored 0 of 16. The bench now finds the sampling delay first, places the sweep midway between decision points, and compares with an ideal sampler delayed by that amount.

### Kickback lost in interpolation
Comparing each ring period with the one before had a 4.8 mV interpolation floor, as large as the signal. The bench now compares the sampled phases with an unclocked replica of the same nets, which brings the floor to 5 uV.

## Pump

### Kit buffers stalled the pump transients
With the extracted BUFx2 cells the pump bench's transients crawled at femtosecond steps under the default abstol of 1 pA. Every pump deck sets `abstol=1e-11`.

### PFD operating point gave NaN
The dynamic state node of each PFD flip-flop floats while its clock is low. A 1-fin keeper holds it.

### Pump mismatch of 7% at vcp 0.15 V
The replica amplifier's slvt PMOS pair went into triode, so the replica sat 28 mV off vcp. An lvt NMOS pair, an rvt PMOS pair and two-gate mirror loads bring the worst mismatch to 2.65% at ss_hot.

### Reset pulse outside 25 to 40 ps
With plain gates the reset path's delay differs 1.8:1 between ss_hot and ff_cold. An all-slvt reset path with a NAND starved at 0.28 vdd gives 28 to 38 ps over the corners, and a NAND built in two halves with swapped input order makes the width independent of which edge came last.

### Static sweeps failed to converge at ff_cold
The pump bench's DC sweeps stopped with "timestep too small" at ff_cold, first with the extracted kit buffers and again with their CDL transistors. The static deck raises `itl1` and `itl2` to 500 and shunts every node with 1 TOhm.

### Start-up deck at ff_cold
With `en` low the bias cell found no operating point at ff_cold. The start-up deck powers up from zero with `uic` and asserts `en` at 1 ns.

### Pump mismatch over the codes in use at ss_hot
Judged over every code from 2 to 29 instead of code 13 alone, the up and down mismatch reached 13.1% at ss_hot (code 29, vcp 0.15 V). The down sink, two stacked 32-fin lvt devices behind a 16-fin switch, needed a gate voltage of 0.441 V, above the roughly 0.44 V that the replica amplifier can deliver at vcp 0.15 V, so the replica sat 28 mV above vcp and the sink had 91 mV across it against saturation voltages of 0.17 to 0.19 V. The sink is now 48 fins behind a 32-fin switch (34 mV drop, 0.373 V gate), with the replica scaled to match. The wider sink moved the fault to vcp 0.5 V, where the amplifier's lvt NMOS pair ran in triode, so that pair is now rvt. The pump bench gives 0.55%, 1.83% and 0.23% at tt, ss_hot and ff_cold with the same current per code. The PFD's static offset in the pump transient rose from 7 to 8 ps to 10 to 11 ps, most likely from the larger capacitance on the down switch node. The pump current also falls from 83 to 59 uA between vcp 0.15 and 0.5 V at ss_hot (code 13), which the model takes from the pump table.

### Static pump sweeps without an operating point at ff_cold
With the wider sink, two of the 66 static cases found no operating point at vcp 0.15 V at ff_cold, from the previous case's state and from a fresh start alike. Every case is now swept down from 0.5 V, where it converges, and a case that still fails is swept again upward from a fresh start before the bench fails.

## Tests

### Measurement modules of one name
Three benches each had a module `measure.py`, and pytest, which imports every test in one process, gave all three tests the first one, so 56 tests failed. The pump and subsampler modules are now `pump_measure.py` and `sampler_measure.py`.

## Logic

### Predistortion DC error
With 22 fractional bits, rounding in the slow 0.5 MHz section left a steady error of 1 LSB. The filter state is now 28 bits wide and the final error is zero.

### Predistortion peak too high
Inverting the full fourth-order loop gave a step peak of 3.0 times the step. The inverse now uses the dominant second-order loop, because the C2 and R3-C3 poles sit above the 25 MHz target, and the peak is 2.10.

### vlnggen read Verilator's options and misnamed the library
ngspice took Verilator's options as its own, and vlnggen names its library `.so` when the sources end in `.sv`. The build script calls `ngspice -- vlnggen` and renames the library.

### Calibration failure taken as its end
The calibration raises fail while it is still busy, and at the end raises done together with fail. The sequencer waits for busy to fall with done or fail before it goes to ready or to the failure state.

### Verilator testbench of the top saw no reset
Two-state Verilator without `--x-initial-edge` gave the fdiv reset synchroniser no reset edge, so band search ended at band 0. The top's testbench runs in Icarus, and the model is built with `--x-initial-edge`.

### Icarus limits
Icarus accepts neither `inside` nor unpacked array parameters. The sequencer uses explicit comparisons, and the calibration's tables are generated as a function with a case statement.

### Modulator input 12.0 at the end of an N = 12 calibration
The falling-edge launch register loaded the calibration's idle set-point of 12.0 two fdiv cycles before the synchronised select dropped the calibration route. It now loads only while the calibration measures and keeps its last value otherwise.

### Phase step at ready in integer mode
The calibration route kept the MASH running through the fit of about 300,000 reference cycles, and switching it off at ready stepped the output by about one ring cycle (+1100 ppm over 100 cycles). The route now ends when the calibration stops measuring, before the fit.

### Constant offset of the first sample
The quantisation of a record's first sample stood as a constant offset over the whole record and gave about 3% error in the zero. The least-squares fit removes the mean.

### Tails of the previous pair
The tail of the previous step pair and the dither transient biased the zero by about 0.6%. One unrecorded pair runs first, and the fit's model simulates a preceding pair.

### Latency moved without a refit
Choosing the latency by comparing residuals without a refit picked one a cycle late at half the nominal gain and 0.69 times the nominal zero, and the zero came out 6% high. The fit is repeated at the latency and one cycle either side, and the best is kept.

### Shift of an unsigned expression
An arithmetic shift of an unsigned expression gave 2042 instead of -5.8 in the fit's model, and the fit ran into its limits. A signed cast fixes it.

### Dither lost at a zero fraction
With a zero fraction the MASH accumulators stand still, so the one-cycle 1/64 dither never moved the lock phase, and the zero came out -14% to +17% over the lock positions. A calibration level with a zero fraction is moved 1/128 toward the middle of the range.

### Zero read 3 to 5% high
The calibration's loop model left out the varactor capacitance on vctrl, which adds to C3. The tables now take C3 plus 250 fF of varactor.

### Fitted gain read to one side of the lock point
The step ran from the target toward the middle of the range, so the fit saw the mean Kv over a whole step of a bent tuning curve and read the gain 4 to 10% high at N = 10. The step now starts half a step beyond the target, so its two levels straddle it, and the gain reads within 1% at N = 10.

### A drifting phase passed for a response
A ring that does not follow the divider drifts by its frequency error, and a drift toward the step passed for the loop's response, so the no-response case moved the trim to 31. The calibration now measures the drift over the second half of its settling time and removes it before it looks for the onset. Failing at once on any drift was tried first and failed two checks of `tb_digital`, whose simple loop drifts 79 to 252 eighths.

### Gain about 2% off after trim
The pump gives about 38.7 + 3.24 x trim uA at tt, not a current in proportion to 10 + trim, so the gain predicted for the chosen trim was off. The calibration measures and fits once more at the chosen trim, which adds 67,216 reference cycles.

### Hop of 170 to 190 ns with exact gain and zero
The predistortion inverted a continuous second-order loop, while C2 and R3 with C3 and the varactor make the fast closed-loop pair complex, which left a 3000 ppm overshoot at 60 to 80 ns. The predistortion now places its zeros on the closed-loop poles of the sampled loop, and the mean hop settles in 70 ns in the logic bench. The predistorted step now peaks at 3.1 times the step.

## Model

### Bypass start not in steady state
A 50 ps pre-step error held by its balancing current drifted 1.3 ps in ten cycles when the filter started at rest. The model starts from the periodic steady state.

### Step response spoiled by settling after calibration
A 10 ps step showed 0.39 ps of drift left from calibration. The step response starts 2048 cycles ahead of the step and checks that the output has settled before it.

### Cubic through bunched points turned over
At ff_cold one band's cubic peaked at 0.35 V and fell to 4.45 GHz at 0.5 V, and the 4.8 GHz loop ran away. The fit lowers the degree until the curve rises over 0.15 to 0.5 V.

### Wait for ready shorter than calibration
A wait of 400,000 reference cycles was too short at ss_hot. The model and logic benches wait 1,100,000 cycles, above the sequencer's time-out of 1,048,576.

### Offset and delay of the subsampler summed
The model first added the subsampler's decision offset and delay, and took the vctrl current with the wrong sign. Both follow the benches' own definitions now.

### Modulus 0 at time zero
In two-state Verilator the reset had no edge, so the divider model started at modulus 0. The model is built with `--x-initial-edge`.

### Model slowed to a crawl with the loop open
With the logic's fdiv stopped, the loop ran open and the pump model, which has no compliance limit, drove vctrl to -20 V. The cubic tuning curve there gave a frequency that the phase solver could not follow, and the case ran past its 15-minute guard. The ring model now holds its curve at the rails (0 to 0.8 V) and at 0.5 GHz or more.

### Scenario failures voided every model row
One scenario's failed check (vctrl outside the pump's range at N = 8, ff_cold) made the model bench exit non-zero, so no model row was measured at that corner. A scenario whose checks fail now leaves out only its own figures, and the bench still fails when the model itself stops. A calibration that reports failure leaves the loop locked at the trim it reached, and the bench measures that loop, so the planted loop-filter fault shows as peaking instead of a crash.

### True gain taken in the wrong band
The model bench took the loop gain that the calibration should find from the Kv of `band_4g`, while band search locked in band 7 at ss_hot and band 21 at ff_cold, so the fitted gain looked 28% low there. The true gain is now taken in the band in use.

## Spur

### First spur run never settled
The static phase offset was first estimated from the static currents, which leave out the pump's switching charge of about 1.3 fC a cycle, so the first run sat at a net 526 nA into the filter and was still settling after 14 cycles. Two four-cycle probes now measure the net current into the filter, and the balance is found from them.

### Spur runs too far from the balance
A run 1 ps off the balance changed by 6.6% from one cycle to the next, because the offset builds up slowly across R1. The two runs now lie 0.1 ps either side of the balance and the ripple is interpolated to zero net current, and the last cycle must repeat the one before within 10% of its swing. With 5% the ss_hot run would have failed at 5.3%.

### vctrl drift as the balance measure
Over 14 cycles the drift of vctrl was six times too large to judge the balance at ss_hot, again because of the offset across R1. The balance is judged on the net current, and the drift is only printed.


## Drawn schematics

### Port order taken from the schematic
The first netlist of the redrawn saff came out as `.subckt saff vdd vss d ck db qb q`, because xschem takes a subcircuit's pin order from the order of the port pins in the schematic and not from the symbol. The sorted comparison with the netlist before the redraw caught it, and the port pins are listed in the symbol's order again.

### xschem warnings lost
With `-q`, xschem writes its errors (a short, an undriven node, two names on one net) only to a log named with `-l`, so the netlist logs of the first Makefile were always empty and a drawing fault showed only as exit code 10, with no message. The netlist rule now keeps xschem's own log and fails on any error or warning in it.

### A copy netlisted in place of the cell
Netlisting a scratch copy by its bare file name netlists the cell of that name on the library path instead, so the comparison would pass whatever the copy held. Copies are netlisted by their full path, and the `sch_path` line of the netlist names the file that was read.

## Noise

### Kicked and reference runs on different time grids
The first ISF runs had breakpoints only where the kicks were, so the kicked run and its reference took different time steps and the edges moved by 13 fs without any kick, 7% of a kick's effect. The reference run now carries the same kick sources at zero current.

### Window ending on an edge that the next kick had moved
At ss_hot one kick's window spread by 461 fs and the 2 fC kick read 9.5% off twice the 1 fC kick, because the window ran up to the next kick and took an edge that it had already moved in part. Each window now stops a tenth of a cycle before the next kick (2.7% off at ss_hot).

### Stop time compared unrounded
The deck printed its stop time to six digits while the check compared the transient's end with the unrounded value, so a whole run failed as cut short. The stop time is rounded before it is used.

### Per-device noise not kept
ngspice keeps each device's noise vectors only when the `noise` command ends with a summary count; without it, writing them failed with "no writable vector found". The bench gives the count.

## Bench time

### Source stepping at ff_cold
Source stepping alone finds no operating point for the pump's static cases at ff_cold, and a failed case then spent tens of CPU seconds each in a transient operating point (one static run had not ended after 8 CPU-minutes). The first case now tries source stepping alone under a CPU limit, and the rest follow it only where it worked. The spur bench, which failed the same way (433 CPU s), keeps its gmin stepping.

### Coarser steps moved figures
Steps of 6 ps ended the divider runs at ff_cold with "timestep too small", 3 ps spur steps read the spur 1.8 dB high, and 5 ps steps in the pump transient moved the reset pulse by 0.7 ps, so every one of those steps stays. A 2.2 ns window read the divider's ring 0.006% slow, which moved the ss_hot toggle target across a rounding boundary, so the window stays at 3.5 ns.

### Model figures followed the ring's short form
Reading the ring's short form over one period in place of two moved frequencies by up to 0.03%, which flipped a tie in the 4.8 GHz band at ss_hot and took one band's fit from a cubic to a quadratic curve. The model's hop at tt moved from 107.5 to 167.5 ns and the trims at N = 8 and 12 by up to six codes. The short form keeps its two-period reading, and the full and lock forms read one period (`model-table-sensitivity` in `signoff/pending`).

### Skew read before it settled
Skew read from the second clk_i edge had not settled at ss_hot (one seed moved 0.47 ps within the window), so edges 3 and 4 are read. A skew search timed over one period moved vctrl at 4.8 GHz by 0.4 mV, so the search keeps two periods.

### A shorter control run moved the varactor figure
Each cycle's mean vctrl current carries about 100 nA of ripple against a ramp current of 1.7 uA, so shortening the control run's windows moved `cvar_ff` by up to 4%. The windows are kept and only the idle tail is cut.

## Doubled wire loads

### 4.8 GHz out of reach at the preset at ss_hot
With every wire load doubled the fastest band runs at 4.72 GHz at vctrl 0.3 V at ss_hot, and reaches 4.92 GHz only at the top of vctrl, so the skew bench and the ring's short form, which look for 4.8 GHz at the preset, stop. The phase nets already carry 0.8 to 0.95 fF of wire load each where the plan's estimate is 0.5 fF, and doubling it takes about 3% off the ring's top frequency. Not mended: the fastest band needs more speed, or band search must accept a lock point above the preset.

### Calibration past the pump's compliance at ff_cold
With doubled wire loads the model's calibration at N = 10 at ff_cold drove vctrl to 0.505 V, past the pump's 0.5 V range, and the main run stopped on its assertions. Not mended.

### Reset pulse and subsampler at ss_hot
The PFD's reset pulse grows by 4 ps to 41.2 ps at ss_hot with doubled wire loads, above the 40 ps limit, and one subsampler flop did not decide within -62 to 0 ps of its crossing. Not mended: the reset delay chain needs about 2 ps less delay, and the subsampler's decision window needs checking at the slower edges.

## Band search, trim span and clamp

### Band chosen on the bent part of the tuning curves
Band search held vctrl at a preset of 0.33 to 0.36 V, where the varactor's curve bends over, and kept the nearer band there. At N = 8 the loop then locked at 0.37 to 0.46 V with a Kv of 0.27 to 0.59 GHz/V, so the calibration ran out of trim at every corner, and over the 4.00 to 4.05 GHz hop Kv fell by 23 to 24% at ss_hot and ff_cold, so the predistortion fitted at 4.0 GHz no longer matched the loop. The bias cell's preset divider is now 18 kOhm over 10 kOhm, which puts the search voltage near 0.25 V, and the ring, skew and model benches choose their bands the way band search does, the nearer of the two bands that enclose the target at that voltage.

### Trim span too narrow for the ring's spread
The DAC's codes 2 to 29 span 2.5 to 3 times in current, while an extracted ring runs at 0.45 to 0.8 of its schematic. In the model fitted at tt, a ring gain of 0.6 times left the calibration at trim 30 and a pump unit of 0.7 times at trim 31. The pump now has a range bit that sets the unit to 0.75 or 2 times, and the calibration moves to the other range when its search ends outside 2 to 29.

### Wider output devices would have doubled the hold leak
Carrying 295 uA at the old current per fin needs twice the pump's output fins, and scaled from the 38 nA that 32 off fins leaked into vcp at ss_hot that came to about 76 nA against the 50 nA row. Two 2-fin clamps now pull the mid nodes of the source and sink stacks to their rails while hold is high, which reverse-biases the lower device of each off stack, and the worst hold leak is 5.2 nA.

### Range switched in the DAC's diode compressed the high range
The first range bit switched the DAC's diode between 24 and 9 fins under a fixed 72-fin source. In the high range the diode and the source then ran at 8/3 the current per fin with unequal drain voltages, so the ratio of the ranges read 2.50 at tt and 2.30 at ss_hot at code 31. The range bit now switches in a segment of the output devices with the diode fixed, and the ratio reads 2.62 at tt.

### Narrow steering switches starved the high range
At ss_hot the 16-fin up switch dropped 0.2 V at 177 uA and vcp 0.35 V, which left 0.11 V for the source. The steering switches are now 48 fins up and 96 down, and the replica's copies of them are switched with the range, so that each copy carries the current per fin of its switch in both ranges.

### Range swept inside one operating point failed to converge
Ramping range within a case's DC sweep did not converge near the range inverter's threshold at tt, and ngspice recomputes the operating point at every step of an outer sweep source. The pump bench takes one operating point per case and range, and pays for the second range by driving the static inputs from levels behind 1 kOhm in place of kit buffers.

### Range assertion behind the clamp
The model checked the modulator input after the predistortion's clamp, so a hop that clipped at 8.0 or 11.99 could never fail it. The check now reads the predistorted value ahead of the clamp. A 50 MHz hop that ends at 11.99 or 8.0 clipped there and settled in about 155 ns instead of 52.5 ns in a sampled model of the nominal loop, so the logic now takes a hop whose shaped path could leave the range with the shaping pair left out, which never overshoots its end.

## Set-up

### pip refused by the system's Python
With the distribution's Python first on PATH, `make setup` fell back to `pip install`, which an externally managed Python refuses, so `.ci/run` stopped before any test. `.ci/run` now installs `python3-numpy`, `python3-pytest` and `python3-matplotlib` from the distribution, and `make setup` names them where pip is refused.

### Generated test cases compared across numpy builds
The calibration testbench's case file is checked byte for byte against a fresh run of its generator, which wrote 17 significant digits. Under the distribution's numpy 2.2.4 the last digits of the loop matrices and one tolerance differed from those under numpy 2.4.6. The generator now writes 12 digits for the loop, 9 for the predistortion fields and 6 for their tolerances, and both builds give the same file.

## Calibration as hardware

### Stored record and a loop simulated in gates
The first calibration kept a 512-word record of the decoded phase and fitted gain, zero and latency by least squares against ten copies of the loop simulated in gates. It held about 16,300 flip-flops, 13,460 of them in the record, and 30 multipliers, so Yosys's generic synthesis of the logic did not finish its gate mapping in 20 minutes and the calibration could not go through a flow in CI. Its idle clock power was estimated at 1.5 mW against the logic's 1.0 mW. The calibration now keeps running sums over four fixed windows of each record and reads gain and zero from table columns made offline by `rtl/gen/calibration_tables.py`, with one shared multiplier and the serial divider. It holds 1707 flip-flops (logic_size bench), and its clock is gated off while it is idle.

### Windows timed from the data onset
Taken from the first cycle in which the decoded phase moves, the windows would slide by 4 to 10 cycles with the lock phase, and one cycle moves a 32-cycle gain sum by 3 to 10%. The windows and the expected ramp are timed from the falling-edge launch instead. In the logic bench with the model a latency of 5 cycles read the zero 29% low and 8 cycles 34% high; 7 cycles, the latency of the set-point path in lock, read both within 0.6%.

### Sampling instant off the PFD edge
The subsampler reads the ring at the reference edge, and the PFD pairs it with the divider edge. When these differ by part of a cycle, the ring is read early by that part of its frequency step, a constant error in every record away from the base. With plain window sums the zero read -5.4 to +7.6% off at the logic bench's nine fdiv offsets. Each window now has the end window of its record taken away in proportion to its length, which removes the constant, and every offset reads within 1.5%.

### Eight lock-phase positions
With eight pairs a side, the dither moved the lock phase by an eighth of a phase step between pairs, and the gain of one side moved by up to 3% with the static lock phase in the model (cases `cal_lock_phase_6` and `_7` read 2.0 and 2.7% high). With 32 pairs and a dither of 1/128 each side sees 16 positions, and the eight lock phases read within 0.5%.

### Onset check fooled by the walk of the base
The base level sits 3/512 past a multiple of 1/64 so that the decoded phase walks across the eighths. A ring that did not follow the step still drifted by that walk, about 2.8 eighths in 60 cycles, and passed the onset check, and its window sums overflowed. The onset now counts net of the drift over the last 64 cycles before the step, and the residual must have come back within 32 eighths by the end of the first record.

### Fixed varactor constant in the tables
The tables took 250 fF of varactor on vctrl where the ring bench measures 119 to 166 fF over the corners. With a constant of 140 fF the fitted gain was still up to 1.6% off at the ends of that span and of the capacitor scale. The model bench and the logic bench now make the tables for the varactor and capacitor scale that the fit measures at the corner; the committed tables take 140 fF.

### Coefficients a cycle behind their set-point
The predistortion filter took a loaded set into a register, so the first sample of a new set-point was filtered with the old set. The set now crosses with its set-point in the handshake and is selected without a register.

## Fractional spurs

### MASH tones hidden by the bench's history
Without dither the MASH at N = 10.125 repeats every 16 cycles, and the bit-exact sequence through the fitted loop at tt gives -38.0 dBc at 50 MHz and -39.5 dBc at 25 MHz, and -36.2 dBc at 25 MHz for N = 10.0625. The model bench read -51 dBc because its spur records followed 32 hops, whose history left the accumulators at an arbitrary seed that broke up the pattern. The MASH now adds a pseudo-random bit from a 9-bit LFSR to its first accumulator while it runs fractional, which brings the largest line below -63 dBc in the bit-exact budget, and each spur record starts from integer mode, as a part entering fractional mode does.

## Lock proof and doubled wire loads

### Dither in the loop bench's modulator
The loop bench's logic ran the modulator at a zero fraction, which gave a steady modulus until the modulator's least significant bit was dithered. With the dither its third accumulator carried within about 90 cycles, and the settling runs at ss_hot and ff_cold saw 500 ps of phase wander and never locked. The bench's logic now runs the modulator only for a step, as the logic top does in integer mode.

### Phase wire counted two to three times
Each ring phase net carried 0.5 fF of wire from the ring, 0.15 fF on the driving stage's output, 0.15 fF on the next stage's input and, on ph0, ph2, ph4 and ph6, 0.15 fF in the output buffer. With 640-fin fixed loads the fastest band ran only 5.8% above 4.8 GHz at ss_hot, and at 4.92 GHz with doubled wire loads. The stages and the output buffer no longer carry wire on the phase nets. The fixed loads are 576 fins, which puts the fastest band at 5.38 GHz at ss_hot (5.24 GHz doubled), and the band unit went from 64 to 74 fins so that band 31 still ends 10% below 3.2 GHz at ff_cold (2.86 GHz), which raises the band steps to at most 4.1%.

### Agreement score that hid a gain difference
Normalised by the model's correction at the last cycle, the score passed a model whose loop gain was 1.3 times the transistors'. Normalised cycle by cycle from the third cycle, the same tt responses that read 9.6% read 22.3%: the transistors correct 79% of the model's correction at the third cycle and 91% at the tenth, as a loop with about 13% less early gain would. The model's early gain is not yet matched to the transistors'.

### Late subsampler decision at ss_hot with doubled wire loads
With every wire load doubled, flop 0 at ss_hot still sampled after its crossing when the reference edge came two phase steps (62.4 ps) before it, so the subsampler bench found no decision point and the model bench had no short form to fit there. One AND2x2 clocked all eight flops, 56 fins and nine wire loads, and its edge took 28 ps from 20 to 80% and reached mid-rail 44 ps after fref, where the regular-threshold tail turned on late. Four gates now clock one pair of flops each, which brings the edge to 13 ps. The tail is super-low threshold, and the input pairs have 1 fin instead of 2, which halves the kickback that the faster edge had raised. The decision points lie at least 13.7 ps inside the bracket with doubled loads and 21.4 ps with nominal loads, in the subsampler bench at each corner on the resized flop.

### Spur bench stalled at a reference edge at ss_hot
With the resized ring the spur bench's pump run at ss_hot stopped 17 ns in with its time step too small at a reference edge. A shunt of 10 GOhm on every node of that run takes it through, and draws 23 pA from vctrl.
