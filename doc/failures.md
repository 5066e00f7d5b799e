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
In the first whole run at tt, with the preset at the probe's 4.0 GHz point, the transistor loop still settled to a vctrl 5 mV lower and kept a PFD phase error near -50 ps. The loop met the lock criteria at 200 ns (-94 ppm, 4.4 ps) and at 250 ns (-55 ppm, 2.7 ps), but not at 140 to 180 ns. A steady current into vctrl, most likely gate leakage of the 4000 fins of varactor, is the suspected cause and is listed in `signoff/pending`.

### No operating point for the whole loop at ff_cold
At ff_cold the whole transistor loop stops at its first time point with "timestep too small", before any transient. The divider bench met the same fault with its flip-flops half-switched and fixed it by setting every flop with `.ic`, but the loop deck sets only vctrl, vcp and two ring phases. This is not fixed yet, and lock at every corner stays in `signoff/pending`.

## Ring and output buffer

### Kit cells in the ring bench
The extracted INVx1 and BUFx2 cells made each sweep point about ten times slower and aborted with "timestep too small" at ff_cold. The band bits are now static levels behind 1 kOhm, and the isolation inverters of the subsampler are modelled as 2-fin inverters.

### Aborted points voided the ring bench
A 2-fin band driver aborted at ff_cold, and ngspice's abort line in the output voided the run. Aborted points are now simulated again, longer and in finer steps, and a point that fails twice stops the bench.

### Wrong operating point at ss_hot
One operating point settled with vctrl at 0.05 V and gave a false 4.18 GHz. Each sweep point now sets `.ic v(vctrl)` and is started by alterparam and reset.

### A note read as a failure
ngspice's "gmin stepping failed" note was read as a failed point. Failures are now found from each point's own result line.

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
