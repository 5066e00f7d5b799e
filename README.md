# BOGLE

BOGLE is a fractional-N clock PLL for the clock and strobe timing of an LPDDR-class DRAM PHY on ASAP7. It makes 3.2 to 4.8 GHz from a 400 MHz reference with a four-stage pseudo-differential ring, a charge pump with a 5-bit current trim and a range bit, and a third-order passive loop filter, at 0.7 V +/-5% and -40 to 105 C. A MASH 1-1-1 drives a multi-modulus divider, and a predistortion filter shapes set-point hops. Eight sense-amplifier flops sample the ring phases at every reference edge, so the logic can read the loop's phase response to a known modulus step and set the loop gain through the pump trim. The architecture follows a DECT transmit loop with loop-gain calibration by synchronous subsampling (Sappok, doctoral thesis, RWTH Aachen, 2008, abstract), carried to 7 nm with a ring in place of the LC oscillator.

```
 fref ──┬────────► pfd ──up/dn──► chargepump ──► loopfilter ──vctrl──► ring ──ph[7:0]──┬──► outbuf ──► clk_i, clk_q
        │           ▲              ▲ trim[4:0], range, hold             ▲ band[4:0]     │
        │           └── fdiv ◄── mmd ◄── mod[3:0] ◄── MASH ◄── predistortion ◄── set-point
        │                                                                              │
        └────────► subsampler (8 sense-amplifier flops) ◄── ph[7:0] through inverters ──┘
                        │ q[7:0]
                        ▼
     logic: sequencer, band search, calibration, lock detector, registers, MASH, predistortion
     bias (beta multiplier) ──► chargepump, vctrl preset
```

## Results

Every figure below comes from the sign-off rows of the clean-clone CI run of commit 5033512, and the last column names the bench and run inside it. That run was stopped after its rows were read, before its planted faults, once it showed the fitted gain at N = 12 2.01% high at ff_cold, which is now listed in `signoff/pending`. The benches are deterministic. Figures marked schematic are ngspice runs of the transistor netlists, since nothing analog is drawn. Figures marked model come from the real-number model with the real logic, fitted in the same bench to the short block benches of the same corner. Figures marked estimate come from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The logic bench runs at tt only, on the tt short forms of one earlier model bench run. The datasheet (`doc/datasheet.md`) gives every row with its margin and its figure with all wire loads doubled.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Lowest frequency (GHz) | at most 3.2 | 2.42 | 1.98 | 2.87 | ring bench, schematic |
| Highest frequency (GHz) | at least 4.8 | 6.80 | 5.39 | 8.29 | ring bench, schematic |
| Smallest band overlap (%) | at least 3 | 4.03 | 4.57 | 4.07 | ring bench, schematic |
| Band and vctrl for 4.0 GHz, nearer band at the 0.25 V search voltage (V) |  | 14, 0.280 | 7, 0.231 | 20, 0.299 | ring bench, schematic |
| Kv at 4.0 GHz (GHz/V) |  | 1.23 | 1.50 | 1.12 | ring bench, schematic |
| Reach above and below 4.0 GHz in its band (%) |  | 4.1, 4.5 | 6.4, 3.2 | 3.5, 4.9 | ring bench, schematic |
| Ring power at 4.0 GHz (mW) |  | 2.02 | 1.28 | 3.18 | ring bench, schematic |
| Jitter, 10 kHz to 200 MHz, integer mode at 4.0 GHz (ps rms) | at most 4 | 0.94 |  |  | noise bench, estimate |
| Jitter in fractional mode, N = 10.125, bit-exact dithered MASH (ps rms) | at most 15 (stretch) | 1.26 |  |  | noise bench, estimate |
| Shares of ring, pump and bias, filter in integer mode (%) |  | 81, 4, 16 |  |  | noise bench, estimate |
| Free-running ring and locked loop at 1 MHz offset (dBc/Hz) |  | -89.8, -105.6 |  |  | noise bench, estimate |
| Bandwidth after trim (MHz) | 9 to 11 | 10.00 | 10.00 | 10.20 | model bench, model |
| Peaking after trim (dB) | at most 1.5 | 0.73 | 1.37 | 0.89 | model bench, model |
| Bandwidth and peaking before trim (MHz, dB) | printed | 10.32, 0.73 | 12.98, 2.87 | 7.44, 1.07 | model bench, model |
| Trim chosen at N = 8, 10, 12, with H for the high pump range | 2 to 29 | 26, 20, 12 | 18, 11, 11 | 10 H, 5 H, 19 | model bench, model |
| Band and lock vctrl at N = 8, 10, 12 (V) |  | 21 at 0.257, 14 at 0.280, 8 at 0.228 | 14 at 0.264, 7 at 0.230, 2 at 0.275 | 28 at 0.306, 20 at 0.299, 14 at 0.257 | model bench, model |
| Lowest and highest vctrl in lock, calibration and a 1.25% hop at N = 8, 10, 12 (V) | 0.15 to 0.5 | 0.194, 0.336 | 0.196, 0.333 | 0.219, 0.415 | model bench, model |
| Fitted and true loop gain at N = 10 (MHz) | within 2% | 40.0, 40.0 | 41.4, 41.7 | 41.8, 41.7 | model bench, model |
| Fitted and true zero (kHz) | within 2% | 499, 497 | 346, 345 | 769, 777 | model bench, model |
| Largest error of the fitted gain and zero over N = 8, 10, 12 (%) | at most 2 | 0.78, 0.34 | 0.59, 0.63 | 2.01, 1.46 | model bench, model |
| Gain at the hop's midpoint, fitted against true (%) | within 2 | -0.00 | -0.13 | +0.72 | model bench, model |
| Calibration failure flagged with the pump unit at 0.15 | 1 | 1 | 1 | 1 | model bench, model |
| Ring gain 0.6 and 1.6 times, pump unit 0.7 and 1.3 times: bandwidth after trim (MHz) | 9 to 11 | 10.20, 10.09, 10.20, 10.08 |  |  | model bench, model |
| The same cases: highest peaking (dB) and failures reported | at most 1.5, 0 | 0.73, 0 |  |  | model bench, model |
| Hop 4.00 to 4.05 GHz, predistortion on (ns) | at most 120 | 72.5 | 77.5 | 70.0 | model bench, model |
| The same hop, worst single run and predistortion off (ns) | printed | 1183, 790 | 90, 935 | 1925, 618 | model bench, model |
| Worst fractional spur, records entered from integer mode (dBc) | at most -40 (stretch) | -49.6 | -50.6 | -46.4 | model bench, model |
| Reference spur at 4.0 GHz (dBc) | at most -35 | -108.4 | -106.1 | -103.8 | spur bench, schematic (varactor load only) |
| Reference spur through the supply, 1 nF beside 1 nH (dBc), and the ripple -35 dBc allows (mV) |  | -76.0, 5.3 | -74.2, 4.5 | -78.3, 6.8 | spur bench, estimate |
| Static PFD offset that balances the pump (ps) |  | -31.1 | -51.0 | -30.6 | spur bench, schematic |
| Quadrature skew at 4.8 GHz, mean plus 3 sigma of 30 seeds (ps) | at most 3 | 1.71 | 1.81 | 1.61 | skew bench, schematic |
| Lock at 4.0 GHz | 1 | 1 | 0 | 1 | loop bench, both runs, schematic |
| Frequency error over the lock window (ppm) | within 100 | 53.9 | 29.6 | 24.8 | loop bench, settling run (transistor PFD, pump, filter, bias; fitted ring) |
| PFD phase wander over the lock window (ps) | at most 10 | 2.69 | 1.47 | 1.20 | loop bench, settling run (transistor PFD, pump, filter, bias; fitted ring) |
| Settling run length and lock time (ns) |  | 302, 115 | 402, 203 | 402, 208 | loop bench, settling run (transistor PFD, pump, filter, bias; fitted ring) |
| Divider count and correction sign after a 150 ps step, frequency offset before it (ppm) | 1, 1, within 100 | 1, 1, +20 | 1, 1, -146 | 1, 1, +84 | loop bench, transistor run, schematic |
| Ring offset at constant vctrl, ring bench and loop deck (ppm), and the probe's start against the stand-in (ppm) | probe within 300 | +40, -1886, -57 | +48, -1625, -355 | +32, -1525, -131 | loop bench, schematic |
| Model against transistors on the step, scored cycle by cycle (%) | at most 20 | 9.5 | 30.4 | 6.9 | loop bench, transistor run (schematic) against the model |
| Analog power in lock (mW) | at most 20 | 2.32 | 1.51 | 3.54 | loop bench, transistor run, schematic |
| Up and down mismatch over codes 2 to 29 of both ranges (%) | at most 5 | 0.43 | 1.56 | 0.26 | pump bench, schematic |
| Pump unit current (uA), and the high range over the low | | 3.52, 2.62 | 3.35, 2.53 | 3.73, 2.64 | pump bench, schematic |
| Pump current, low range code 0 to high range code 31 (uA) |  | 28 to 278 | 29 to 249 | 30 to 300 | pump bench, schematic |
| PFD reset pulse (ps) | 25 to 40 | 29.7 | 34.7 | 26.2 | pump bench, schematic |
| Pump current with hold high (nA) | at most 50 | 0.4 | 5.2 | 0.5 | pump bench, schematic |
| vctrl preset (V) | 0.15 to 0.5 | 0.252 | 0.239 | 0.266 | pump bench, schematic |
| Divider moduli right, of 4 to 15, and toggle target (GHz) | 12 | 12, 8.15 | 12, 6.47 | 12, 9.94 | mmd bench, schematic |
| Subsampler positions right, of 16 | 16 | 16 | 16 | 16 | subsampler bench, schematic |
| Logic cases, unlisted failures, listed misses | at least 8, 0 | 35, 0, 1 |  |  | logic bench, model |
| Flip-flops of the calibration and of the whole logic | at most 2,000 for the calibration | 1707, 2942 |  |  | logic_size bench, Yosys |
| Unknown output bits after reset, share checked (%) | 0, 100 | 0, 100 |  |  | reset bench, Icarus |

The loop bench runs in two parts at every corner. It first measures the ring's lock form (the 4.0 GHz band alone) and the pump in its own run, then runs the ring in the loop deck itself, with every block on transistors and the pump held, at three vctrl levels around the 4.0 GHz point, with exactly the transistor decks' time step and method. The settling run has a d_osc ring fitted to those three levels and a digital divider, with the transistor PFD, pump, filter and bias and the logic in Verilator, so the stand-in carries the same numerical offset as the transistor ring, and the bench prints the ring's offset at constant vctrl from the ring bench and from the deck's own run. The settling run starts from the band, trim and vctrl preset that those runs predict, with vctrl moved 1500 ppm slow on purpose and a 50 ps phase error, and runs until its last four checks, 20 cycles apart, are locked and their frequency errors either span less than 40 ppm or shrink with every change smaller than the one before, as a decaying tail does and a drift does not, or for two R1 C1 at most. The second part runs every analog block on transistors from the settling run's state. A probe checks its start against the stand-in and fails beyond 300 ppm, and it never retunes it. It then steps the reference by 150 ps and checks the divider count, the sign of the correction net of the pre-step drift and a net correction of at least a tenth of the step, and a frequency offset within 100 ppm. `locked` needs both parts. The model is started from that run's own pre-step error and frequency and scored against the transistors on the change of PFD phase error after the step, taking the difference at each cycle from the third after the stepped edge on in percent of the model's own correction by that cycle and keeping the largest, so that a loop gain off by a factor g reads about abs(1 - 1/g) at every corner (23% for 1.3 times the transistors' gain, 43% for 0.7 times). While it runs, the bench prints each phase and its time on the terminal.

The settling run ends as soon as its lock criteria hold, so its lock window sits in the slow tail of the loop's pole-zero pair. From a start 1500 ppm off, that tail begins near 75 ppm (about the start offset times the ratio of the zero to the bandwidth, 0.05) and decays with R1 C1, which is why the frequency error over the window reads 35 to 65 ppm.

The noise bench reads the ring's impulse sensitivity from 28 charge kicks of 1 fC in one transient at 4.0 GHz, against a reference run on the same time grid, and the device noise at 32 bias points of the cycle from `.noise`. The pump, bias and filter noise come from `.noise` as well, and every source goes through the loop at the corner's trim, with the MASH noise added in fractional mode. The pump conducts for about 1.2% of each reference cycle, so its white floor is weighted by that share and its flicker, which holds its value through each short pulse, by the square of it. The reference is taken as noiseless, and the PFD, divider and output buffer are left out (`noise-left-out` in `signoff/pending`). The ring gives four fifths of the integrated phase noise in integer mode, mostly the flicker noise of its main inverters, and a loop with no feedback would give the free-running ring's 95 ps. The rows are judged at tt, and runs of the same bench at ss_hot and ff_cold gave 1.23 and 0.70 ps (`benches/noise/README.md`).

The spur bench runs the PFD, pump, filter and bias on transistors at the loop's trim, with the varactors' capacitance and DC current on vctrl, and finds the static PFD offset at which the net current into the filter is zero. The ripple left there is 6 to 25 uV, far below the 12 mV at 400 MHz that -35 dBc would take. The larger pump switches of the range bit raised the static PFD offset from about 20 to 27 to 46 ps and the ripple with it. The same blocks and the divider draw a 400 MHz current from the supply that they share with the ring, whose frequency moves about 2.6 GHz/V with it, and the bench prints that path as `supply_spur_dbc` through 1 nF of on-chip decoupling beside 1 nH of package (estimate), with the ripple that -35 dBc would allow. The ring's own pull on vctrl sits at 4 GHz and its multiples, and the subsampler is off in lock (`spur-ring-load` in `signoff/pending`). The skew bench gives every device of the ring and the buffer its own threshold offset, 15 mV over the square root of its fins, for 30 fixed seeds.

Band search holds vctrl at the bias cell's preset of about 0.25 V, on the straight part of the ring's tuning curves, and keeps the nearer band there, so the loop locks at 0.22 to 0.30 V at N = 8, 10 and 12 and vctrl stays within 0.186 to 0.361 V through lock, calibration and a 1.25% hop at every corner. The pump's range bit sets its unit current to 0.75 or 2 times, and the calibration moves to the other range when its trim search ends outside codes 2 to 29. With the ring gain at 0.6 or 1.6 times or the pump unit at 0.7 or 1.3 times the fitted values at tt, one at a time, the loop still calibrates to 9.87 to 10.41 MHz. A hop whose predistorted set-point could reach the clamp at 8.0 or 11.99 is shaped gently, without the shaping pair, so that it never clips.

The calibration is built as hardware and keeps no record of the phase. In lock it steps the set-point by 1/16 down and up in turn about a base within 1/128 of the target, 16 pairs a side, and adds the residual phase into running sums over four windows of each record, timed from the falling-edge launch of the step: an early window that reads the gain, two later windows whose ratio reads the zero, and the settled end, which is taken away from the others in proportion to their lengths so that a sampling instant off the PFD edge does not bias them. Gain and zero come from tables of those sums over a grid of gain and zero, which `rtl/gen/calibration_tables.py` makes from the sampled loop over the whole step schedule, by successive approximation with one shared multiplier and the serial divider. The two sides give the gain at the lock point and its slope against N, and each hop's predistortion coefficients are computed at the request for the gain at the hop's midpoint. The calibration holds 1707 flip-flops by the logic_size bench (Yosys), against its budget of 2,000, and its clock is gated off while it is idle. The model and logic benches make the tables for the varactor load and capacitor scale that the fit measures at the corner. A chip carries only the committed tables, made for 140 fF at nominal passives, so the calibration and hop figures given here are not those of the shipped logic at ss_hot and ff_cold. With the committed tables the fitted gain misses its 2% row at ss_hot, and the hop settles more slowly there. The MASH dithers its least significant bit from a 9-bit LFSR while it runs fractional, which breaks up the tones of short repeating patterns and raises the mean output frequency by half a fraction LSB (0.76 ppm at N = 10).

Known misses are in `signoff/pending` with their reasons. The lock proof, now made to fail a ring that ignores vctrl or only drifts, reads locked at tt and ff_cold but not at ss_hot, where the transistor run starts 355 ppm from its stand-in and runs 146 ppm off before the step, although the settling run locks there. The fitted gain at N = 12 reads 2.01% high at ff_cold, where the calibration extrapolates from about 11.93 along its fitted slope. The model's agreement with the transistors misses 20%: scored cycle by cycle, the transistors correct 79% of the model's correction at the third cycle and 91% at the tenth at tt, as a loop with about 13% less early gain would, where the earlier score, normalised at the last cycle, read 9.6% on the same responses. The logic bench lists 1 of its 35 cases as a miss: a hop from 3.25 to 3.20 GHz takes vcp to 0.142 V, under the pump's 0.15 V, since that hop of 1.5% exceeds the 1.25% budgeted either side of the lock point. The RTL tests list the calibration's cases whose set-point path is three cycles shorter or one cycle longer than the logic's: the calibration times its windows from its own path's fixed latency, so there the gain reads 8% low and 4% high. The planted ring, logic and loop-filter faults are caught. The whole `.ci/run` on a clean clone of commit 831a349 took 38.4 minutes on 8 cores and about 194 CPU-minutes, tests and faults included: within the plan's 200 CPU-minutes but over its 30 minutes (`cpu-budget` in `signoff/pending`).

The tuning curves below are from the ring bench at tt, the transient from the settling run of the loop bench at tt (transistor PFD, pump, filter and bias, with the d_osc ring), and the phase noise by source from the noise bench at tt (estimate), all of the same sign-off run. The ring bench reads every band that reaches 3.2 to 4.8 GHz at both ends of vctrl and the 4.0 GHz band finely, and the bands beyond once. `make plots` draws them again from the last runs.

![Ring tuning curves at tt](doc/plots/tuning_tt.png)

![Lock transient at tt](doc/plots/lock_tt.png)

![Phase noise by source at tt, estimate](doc/plots/noise_tt.png)

The whole transistor loop was run with `make loop-full` at tt on commit cb8c9b3 and at ss_hot and ff_cold on commit 2e580aa, before the pump had its range bit and band search its 0.25 V preset, and has not been run since. It locked at every corner, from 2346, 3240 and 3094 ppm slow, with +5.2, +6.7 and -1.8 ppm and 0.18, 0.29 and 0.79 ps over its last 20 cycles and static PFD errors of -10.4, -19.7 and -15.8 ps (schematic, two to three CPU-hours a corner). The runs and a plot are in `doc/loop_full.md`.

## Set-up and use

You need the machine image of this project (ngspice 45 with OSDI, xschem, Verilator, Icarus, Yosys, OpenROAD and the ASAP7 kit under `$PDK_ROOT`) and the sign-off tool `signoff`, which judges every row. The Python packages (numpy, pytest and matplotlib) come from the distribution (`python3-numpy`, `python3-pytest`, `python3-matplotlib`), which `.ci/run` installs, and `make setup` tries pip only where the Python allows it.

| Command | What it does |
|---|---|
| `make` | Netlists the leaf cells and runs the loop bench at the typical corner (settling run, then ten cycles on transistors), printing `locked` |
| `make test` | Builds everything, then runs the Python and logic tests beside `signoff run signoff/bogle.toml` |
| `make loop CORNER=ss_hot` | The loop bench at another corner |
| `make model CORNER=ff_cold` | The model bench at one corner: short block benches, fit, then the model with the real logic |
| `make logic-bench` | The logic bench around the model |
| `make loop-full CORNER=tt` | The whole transistor loop in one run, about two CPU-hours a corner; not run by CI |
| `make wires2` | Every row again with all wire loads doubled, its figures kept in `build/wires2` |
| `make wires-table NOMINAL=... NOMINAL_RUN=... DOUBLED_RUN=...` | The datasheet's table of both runs, with the margin to each limit |
| `make plots RUN=...` | The PNG plots in `doc/plots` from the bench runs of a sign-off run |

The loop comes up by itself after reset. The sequencer enables the bias, holds the pump and connects the vctrl preset, searches the band at modulus 15, closes the loop, waits for lock, calibrates the loop gain and loads the predistortion, then raises `ready`. A set-point is written as NINT followed by NFRAC, and the NFRAC write sends both.

Kit standard cells are simulated from the transistors of the kit's CDL view with the project's estimated wire loads (`tools/kit_cells.py`), because the extracted SPICE view stalls the solver. The leaf schematics are drawn in xschem with wires, signal flow from left to right and the supply rails at the top and the bottom of each row, and every device carries the reason for its size beside it.

The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints, with the reason for each entry.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells as xschem schematics, and the ASAP7 device symbols |
| `spice/` | The levels above the leaves: `ring`, `mmd`, `subsampler`, `pll` |
| `rtl/` | Synthesisable SystemVerilog, with generated tables and their generators in `rtl/gen` |
| `model/` | Real-number SystemVerilog models around the logic, their fit and the model bench |
| `benches/` | ngspice benches and their measurement code, one folder each |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Python and logic tests, the settling run's behavioural ring and divider, planted faults |
| `doc/` | Design review, design failures, attempts, plots |
