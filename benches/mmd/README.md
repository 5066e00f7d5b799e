# Multi-modulus divider

The divider (`mmd` in `spice/mmd.spice`) is a chain of three `tspc23` divide-by-2/3 cells with the extension logic `mmd_ext`. Cell 0 is clocked by the ring, cell 1 by the output of cell 0, and cell 2 by the output of cell 1 through a clock gate in `mmd_ext`. Each cell divides its clock by 2, and by 3 once per output cycle when its program bit is set. With `mod3` high the output cycle is 8 + 4 `mod2` + 2 `mod1` + `mod0` input periods, which covers 8 to 15.

With `mod3` low the chain is shortened to two cells. The end-of-cycle input of cell 1 is held high and the clock of cell 2 is held low, so the cycle is 4 + 2 `mod1` + `mod0` periods. `mod2` is then 1 for every modulus from 4 to 7, and moduli below 4 are not supported. Cell 2 is parked rather than left running because a free-running cell 2 would come back in a random phase, and the first long cycle after a short one would then be 4 or 8 periods short. Parked with its clock low, it keeps the state it had at the end of the last long cycle, which is the state that a long cycle starts from.

## Timing

The modulus is sampled by four registers in `mmd_ext`. They are clocked from the same node as the output driver, so the sampling instant is the rising edge of `fdiv`. The modulus present at rising edge k of `fdiv` sets the interval from edge k to edge k+1.

The logic must change `mod[3:0]` just after a rising edge of `fdiv`. The new value is then sampled at the next rising edge, a full output cycle later, and sets the whole cycle after that. In the bench the modulus changes about 30 ps after the edge (measured at ss_hot), so the hold time of the registers is covered down to that figure. A modulus that arrives late in the cycle, near the setup time of the registers, is not exercised.

The swallow decisions of a cycle are made 2 to 5 input periods after its opening edge, which is why the registers are needed: a modulus that changed within that window would otherwise be taken by some cells and not by others.

`fdiv` is the end-of-cycle output of cell 1. It is high for one period of the clock of cell 1, that is 2 or 3 input periods (at least 200 ps at 10 GHz).

## Cells

Every flop is a TSPC flop made pseudo-static with weak keepers. At 105 C the leakage of the PDK (about 0.5 nA a fin) empties a dynamic node within a few hundred picoseconds, while cell 2 and the registers hold a state for several nanoseconds.

| Port of `mmd` | Direction | Function |
|---|---|---|
| fin | in | ring clock |
| mod3, mod2, mod1, mod0 | in | modulus, binary, 4 to 15 |
| fdiv | out | divided clock, rising edge once per output cycle |
| vdd, vss | supply | |

| Port of `tspc23` | Direction | Function |
|---|---|---|
| fin | in | clock of the cell |
| modin | in | end-of-cycle input from the next cell (tied high in the last cell) |
| p | in | program bit, divide by 3 once per cycle when high |
| fout | out | divided clock to the next cell |
| modout | out | end-of-cycle output to the previous cell |
| vdd, vss | supply | |

| Port of `mmd_ext` | Direction | Function |
|---|---|---|
| fout1 | in | output of cell 1, the clock of cell 2 before the gate |
| modout1 | in | end-of-cycle output of cell 1, source of `fdiv` |
| modout2 | in | end-of-cycle output of cell 2 |
| mod3, mod2, mod1, mod0 | in | modulus from the logic |
| clk2 | out | gated clock of cell 2 |
| modin1 | out | end-of-cycle input of cell 1, `modout2` or not `mod3` |
| p2, p1, p0 | out | registered program bits of cells 2, 1 and 0 |
| fdiv | out | divider output |
| vdd, vss | supply | |

The cells hold 61 (`tspc23`) and 86 (`mmd_ext`) devices, 269 in the whole divider.

## Bench

`run.py` is a signoff command bench. It needs the cells `tspc23`, `mmd_ext`, `INVx2_ASAP7_75t_R`, `ring_stage`, `outbuf` and `INVx1_ASAP7_75t_R`, and includes `spice/mmd.spice` and `spice/ring.spice` from the project root. It stops when `SIGNOFF_CORNER` or `SIGNOFF_PROCESS` is unset, because the toggle target must come from the corner under test. The input clock comes from a pulse source with 18 ps edges through two kit inverters, and `fdiv` is loaded with two kit inverters (the PFD input and the head of the clock tree of the logic). A d_state machine clocked by `fdiv` stands in for the fdiv-domain registers of the logic and drives each modulus bit through a kit inverter. Kit inverters are used in place of BUFx2 because ngspice stalls on the BUFx2 netlist of the PDK when its output is low (about 25 Newton iterations a time point).

The toggle target is 1.2 times the highest ring frequency of the same corner, which the bench measures first. The ring runs with its loads in the PLL (`outbuf` on ph0, ph2, ph4 and ph6, a kit INVx2 on `clk_i` and on `clk_q`, a kit INVx1 isolation inverter on every phase), vctrl at 0.5 V behind the last loop-filter section, and the band bits as static levels behind 1 kOhm. The varactors take charge from vctrl as the ring starts, which would leave vctrl some millivolts low for about 20 ns behind 8 kOhm, so a switch holds vctrl at 0.5 V for the first 0.8 ns. Band codes 0 and 31 are simulated for 3.5 ns each, the frequency is read from the rising edges of ph0 after the first 1 ns, and the faster of the two is the fastest band. Band 0 runs on 1 ps steps and band 31 on 4 ps steps, and a band that turns out fastest on 4 ps steps is run again on 1 ps, because coarser steps read the ring slow (by 0.13% on 2 ps steps at ff_cold), which can move the target by 0.01 GHz. No frequency or band direction is assumed, so the target follows any change to the ring.

Each run presents the moduli 15, 4, 14, 5, 13, 6, 12, 7, 11, 8, 10 and 9, one per output cycle, after two start-up cycles of 8 and 4 that are not judged, and counts the input edges in every interval. The first cycle from the start state comes out short (11 periods for 15 in an earlier form of the bench), so a long cycle must pass before the short one that the first judged modulus follows. The run ends five input periods after the sum of the presented cycles, which covers the delay to the edge that closes the last judged interval, and the modulus after it is never simulated in full. A modulus divides right when its interval holds exactly that many input edges, and `fdiv` swings fully and stays high for at least 100 ps. The sequence crosses the extension boundary on most steps, so every run also checks that a change lands whole on the next cycle. The bench runs the sequence at 5.76 GHz and at the toggle target. It then tries 1.3 times the target, or 0.75 times it if the target failed, and halves the step once to find `fmax_ghz`.

| Figure | Meaning |
|---|---|
| moduli_ok | moduli from 4 to 15 that divide right at 5.76 GHz and at the toggle target |
| fmax_ghz | highest input frequency of the search at which every modulus divides right |
| power_uw | supply power of the divider at 4.0 GHz and modulus 10, over whole output cycles |
| delay_ps | delay from the input edge that ends a cycle to the rising edge of `fdiv`, at 4.0 GHz |
| pulse_ps | narrowest `fdiv` pulse at 5.76 GHz and at the toggle target |
| ring_fmax_ghz, ring_band | frequency and band code of the fastest ring band at vctrl 0.5 V |
| toggle_ghz | toggle target, 1.2 times `ring_fmax_ghz` |
| cpu_s | CPU time of the script and its ngspice runs |

The operating point needs a known start state (`.ic` on every flop) and a 10 GOhm shunt on every node at ff_cold. Divider runs take steps of at most 5 ps, and a run that ends in "timestep too small" is run again on 2.5 ps. Steps of 7.5 ps and of 6 ps end that way at ff_cold. On 5 ps steps at ff_cold the counts are those of 2.5 ps steps, the pulse widths and the power agree within 0.2%, and the run takes a third fewer Newton iterations. The power and delay run presents modulus 10 for three cycles and measures the second, whose power lies within 0.05% of the mean of the three cycles after it at every corner.

## Results

Schematic, one run per corner of `signoff sim signoff/bogle.toml mmd`, with the ring of the same tree. CPU time is for the whole bench on a shared machine, where it moves by a quarter or more from run to run. The earlier form of the bench (start-up cycles of 15 and 4, the whole last modulus and eight periods more, and five cycles at modulus 10), run at the same time on the same netlist, took 203, 216 and 232 CPU-s and gave the same figures, but for a `pulse_ps` of 274 at tt.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| ring_fmax_ghz (band 0) | 6.39 | 5.08 | 7.77 |
| toggle_ghz | 7.66 | 6.10 | 9.32 |
| moduli_ok | 12 | 12 | 12 |
| fmax_ghz | 9.96 | 7.93 | 12.12 |
| power_uw | 26.4 | 22.9 | 31.2 |
| delay_ps | 79.0 | 107.5 | 59.2 |
| pulse_ps | 275 | 347 | 224 |
| cpu_s | 184 | 186 | 201 |

The first search step, 1.3 times the target, passed at every corner, so `fmax_ghz` is a lower bound. A copy of the divider whose cell 0 has its program input tied low divides the six odd moduli one short at tt, so the bench reads `moduli_ok` 6 and the row fails. An earlier ring, whose band capacitors did not follow `cscale`, reached 9.40 GHz at ff_cold, and with it the divider also divided every modulus right at the target of 11.28 GHz and at 14.66 GHz.

You can run one corner while you work with `signoff sim signoff/bogle.toml mmd --corner tt`. The counting code is tested with `python3 -m pytest tests/test_mmd_count.py tests/test_mmd_ring.py`. Its test waveforms are written by `tests/cases/mmd/make_cases.py`.
