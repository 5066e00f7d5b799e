# Subsampler

The subsampler reads the phase of the ring at every rising edge of the reference. Each of the eight ring phases drives one kit inverter (INVx1_ASAP7_75t_R), which keeps the kickback of the sense amplifiers off the ring. Flop i compares the buffered ph_i with the buffered ph_(i+4), so each flop resolves the sign of one differential phase pair. Because the isolation inverts, q_i is high when ph_i is below ph_(i+4) at the sampling instant. A clean word is therefore a rotating run of four ones (00001111, 00011110 and so on), and it advances by one bit for every 31.25 ps of phase at 4.0 GHz.

The flops are `saff` cells: a StrongARM sense amplifier followed by a NAND set-reset latch. While the clock is low, the sense amplifier is precharged and the latch holds. Each rising clock edge discharges exactly one side of the sense amplifier, so every evaluation overwrites the latch.

The clock of the flops is fref gated by en in four kit AND2x2_ASAP7_75t_R, one for flops i and i+4, which read the same two phases. With en low the flops never evaluate and hold their last word. The isolation inverters keep switching at the ring frequency, because they hang on the ring whether the subsampler is enabled or not.

en must change only while fref is low. If en rises while fref is high, the gates produce a clock edge at that moment and the flops take one word at the wrong instant. Launch en from a falling-edge fref register to avoid this.

## Ports

`subsampler` (in `spice/subsampler.spice`):

| Port | Direction | Description |
|---|---|---|
| ph0 to ph7 | in | ring phases, 45 degrees apart |
| fref | in | 400 MHz reference |
| en | in | clock enable, change only while fref is low |
| q0 to q7 | out | sampled word, q_i high when ph_i is below ph_(i+4) |
| vdd, vss | supply | |

`saff` (in `cells/saff.sch`):

| Port | Direction | Description |
|---|---|---|
| d, db | in | differential data |
| ck | in | clock, evaluates on the rising edge |
| q, qb | out | latched result, q high when d was above db |
| vdd, vss | supply | |

## Device sizes

| Devices | Function | Fins |
|---|---|---|
| N1 | tail, clocked, super-low threshold | 3 |
| N2, N3 | input pair | 1 each |
| N4, N5 | cross-coupled nfets | 2 each |
| N6, N7 | cross-coupled pfets | 2 each |
| N8 to N11 | precharge pfets | 1 each |
| N12, N13, N16, N17 | latch pfets | 1 each |
| N14, N15, N18, N19 | latch nfets | 2 each |

All devices but the tail are regular threshold. The isolation inverters are kit cells with 3 fins per device.

The first flop had a regular-threshold tail and 2-fin input pairs, and one gate clocked all eight flops. That gate drove 56 fins and nine wire loads, and at ss_hot with doubled wire loads its edge took 28 ps from 20 to 80%, so the flops sampled 62 ps after fref, at the end of the bench's bracket of two phase steps. Four gates bring that edge to 13 ps, and the super-low-threshold tail conducts earlier on it. The faster edge raised the kickback, so the input pair went down to 1 fin, which halves it. The sampling delay at ss_hot with doubled loads is still about 2.1 times that at ff_cold with nominal loads, so the instant that keeps its margin at ss_hot comes 4 to 6 ps closer to the fref edge at ff_cold.

## Running the testbench

The testbench is a signoff command bench. Its cells are `saff`, `ring_stage`, `outbuf`, INVx1_ASAP7_75t_R, BUFx2_ASAP7_75t_R and AND2x2_ASAP7_75t_R, with `command = "python3 benches/subsampler/run.py"`. You run it from the project root:

```
signoff sim signoff/bogle.toml subsampler --corner tt
```

The script writes its decks, logs and waveforms into `$SIGNOFF_DIR` and reports each step as it goes. It exits non-zero when ngspice fails, aborts or stops short of the end time, and when a measurement cannot be made.

The subsampler samples the real ring (`spice/ring.spice`), loaded as in the PLL: `outbuf` on ph0, ph2, ph4 and ph6, a kit INVx1 on `clk_i` and on `clk_q` for the divider input and its dummy, and the subsampler's own isolation inverters. The band bits are static levels behind 1 kOhm, and vctrl is set through 8 kOhm and 0.5 pF, the last section of the loop filter, both scaled with the corner. fref and en come from sources with 15 ps edges through kit BUFx2 cells. Each output drives a kit INVx1, which stands in for the D pin of the synchroniser flop. The subsampler has its own supply branch, so its power excludes the ring and the drivers.

The testbench runs in four steps:

1. Ring search. Band codes 0 and 31 are run at vctrl 0.325 V, and further bands are tried by taking the period as linear in the band code, until the band nearest 4.0 GHz is found. vctrl is then moved along that band's slope to 4.0 GHz. The search runs leave out the flops, which load only the isolation inverters. The last run, at the chosen band and vctrl, carries the flops, because their load moves the ring by about 0.02%, which would add up to some 4 ps over the sweep. The period is read from the ph0 to ph4 crossings from 0.7 to 2.1 ns, or to 3.3 ns for the two end codes, because at least five crossings are needed and those codes run down to 2.2 GHz (ss_hot), which leaves room down to 1.5 GHz. The first run goes on with one late fref edge, which gives the delay of the reference buffer. The buffer drives the same four gates in every run, so the later runs end at the last crossing and take that delay over. The varactors take charge from vctrl as the ring starts, which would leave vctrl 8 mV low for some 20 ns behind 8 kOhm, so a switch holds vctrl at its set value for the first 0.5 ns of every run.
2. Single-edge runs bisect the fref offset at which flops 0 and 4 change their decision, to 0.5 ps. These runs start with every q low, so that the first decision moves the outputs that read high. The edge comes in the first ring cycle after 0.6 ns. A decision one ring period later is the same within 0.01 ps, so the ring has settled by then. The first two runs place the edge a quarter period before and at the ph0 to ph4 crossing, well clear of the decision point. They time the outputs, and each carries a replica ring with an unclocked subsampler that starts from the same state, so that the kickback is the difference between ph0 and the replica's ph0. The sampling instant lies 0.40 to 0.45 of the median output delay of these runs after the edge at every corner, with nominal or doubled wire loads, so the next two runs go 4 ps either side of 0.42 of that delay. The median leaves out a flop that lands next to its own crossing in these runs, which can take three times as long. When both decision points fall between them, the bisection starts from an 8 ps bracket, and otherwise it goes on from the narrower brackets that they leave. The search stops after ten runs.
3. A sweep run moves the fref edge through one ring period in 16 steps of 1/16 period, placed midway between the decision points. The sweep edges come 3 ring periods plus 1/16 period apart, about 0.766 ns, so each edge lands one step later in the ring cycle. This is about 3.3 times the reference rate, which shortens the run and still gives the flops 383 ps high and 383 ps low, 1.4 times the 270 ps that their slowest decision takes next to a phase crossing (ss_hot). The sweep's own decisions, midway between crossings, take at most 125 ps (ss_hot), and 170 ps with doubled wire loads. The last sweep edge is followed by two more at the reference period (10 ring periods plus 1/16 period, about 2.516 ns), and en falls while fref is low before the first of them. The ring still speeds up by a few hundredths of a percent over the sweep as its floating band nodes settle, and over 48 ring cycles that can crowd two steps into one sixteenth of the period. When the steps do not cover all sixteen, the sweep is run once more with the ring period measured over the first sweep.

Every run uses trap integration with steps of at most 4 ps, 1/62 of the period at 4.0 GHz. Plain Newton always meets a singular matrix on the devices' thermal nodes, so the operating point skips it. Runs without flops, or whose flops are all held by `.ic`, take source stepping, which reaches the same point in a third of the iterations of gmin stepping. The others take gmin stepping, because source stepping fails on free latches at ff_cold, and a run that fails after source stepping is run again with gmin stepping. Against 2 ps steps the ring reads 0.1 to 0.3% slower, which does not matter because every edge is placed from runs on the same steps, and `offset_ps` moves by less than 0.5 ps. Steps of 5 or 6 ps cost more, because Newton then needs more iterations at every point.

With `--short` the script skips the vctrl step of the ring search, so the ring runs within a band step of 4.0 GHz, bisects to 3 ps without the replica and stops there. It prints `offset_ps`, `decision_delay_ps` and `cpu_s` for the model fit in about one CPU-minute.

## Figures

| Figure | Definition |
|---|---|
| codes_ok | sixteenths of the ring period that hold a sweep step whose word is a rotating run of four ones and equals that of an ideal sampler shifted by `offset_ps` |
| hold_ok | 1 when the word stays unchanged over two fref edges with en low |
| offset_ps | shift of the sampling instant from an ideal sampler clocked by the fref edge at the subsampler port, referred to the ring phases |
| decision_delay_ps | median delay from the fref edge at the port to a changing q, in the two single-edge runs clear of the decision points |
| aperture_ps | smallest offset from the sampling instant at which flops 0 and 4 both decide right on both sides of a crossing |
| kickback_mv | peak difference between ph0 and the replica's ph0 within 150 ps after the fref edge of the two bracketing runs |
| kickback_shift_fs | largest shift of a ph0 edge against the replica after that edge |
| power_uw | mean power of the subsampler supply with en high, over the reference period after the last sweep edge |
| power_off_uw | mean power of the subsampler supply with en low, over the reference period between the two gated edges |
| clk_to_q_ps | largest delay from the fref port edge to a changing q in the sweep |
| sampling_margin_ps | distance from a sampling instant of the sweep to the nearest phase crossing |
| sweep_runs | 1, or 2 when the sweep was run again at its own ring period |
| ring_ghz, ring_band, ring_vctrl_v | ring frequency, band and vctrl used |
| cpu_s | CPU time of the script and its ngspice runs |

The kick moves the phase of the ring, so `kickback_mv` includes the phase that the ring has lost by the time of the peak, and `kickback_shift_fs` is that phase as a time. A constant offset does not disturb the loop-gain calibration, which works on phase differences. The aperture comes from the bisection alone, and the devices are noiseless and matched. It therefore shows only the systematic spread between the flops. Mismatch would widen it.

## Results

Schematic, one run per corner of `signoff sim signoff/bogle.toml subsampler`, with the wire loads as estimated and doubled (`-D wires=2`). CPU time is for the whole bench on a shared machine, where it moves by a quarter or more from run to run. The short form took 36 to 48 CPU-s in the same six cases.

| Figure | tt | ss_hot | ff_cold | tt, doubled | ss_hot, doubled | ff_cold, doubled |
|---|---|---|---|---|---|---|
| codes_ok | 16 | 16 | 16 | 16 | 16 | 16 |
| hold_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| offset_ps | 28.6 | 38.3 | 22.1 | 34.3 | 47.6 | 25.1 |
| decision_delay_ps | 63.5 | 87.1 | 47.4 | 80.0 | 119.4 | 58.5 |
| aperture_ps | 1.02 | 0.74 | 0.76 | 0.74 | 1.00 | 1.37 |
| kickback_mv | 0.024 | 0.020 | 0.039 | 0.016 | 0.018 | 0.020 |
| kickback_shift_fs | 5.3 | 6.3 | 6.4 | 4.1 | 4.3 | 4.3 |
| power_uw | 18.4 | 16.6 | 20.9 | 26.8 | 24.2 | 30.2 |
| power_off_uw | 12.9 | 11.9 | 14.2 | 20.0 | 18.2 | 22.1 |
| clk_to_q_ps | 89.5 | 125.1 | 66.9 | 118.3 | 169.6 | 83.9 |
| sampling_margin_ps | 7.2 | 6.2 | 7.5 | 7.2 | 6.1 | 7.6 |
| sweep_runs | 1 | 1 | 1 | 1 | 1 | 1 |
| ring band, vctrl (V), GHz | 14, 0.289, 4.007 | 8, 0.378, 4.019 | 20, 0.307, 4.005 | 14, 0.323, 4.001 | 7, 0.283, 4.008 | 20, 0.347, 4.008 |
| cpu_s | 136 | 134 | 223 | 162 | 161 | 203 |

The bisection places the decision points of flops 0 and 4 between two phase steps before the ph0 to ph4 crossing and the crossing itself. They lie at least 21.4 ps inside that bracket with the loads as estimated, least at ff_cold, and at least 13.7 ps inside with doubled loads, least at ss_hot. The first flop, with one clock gate, 2-fin input pairs and a regular-threshold tail, left 11.9 ps at ss_hot and 25.9 ps at ff_cold with nominal loads. With doubled loads at ss_hot its flop 0 still sampled after the crossing when the edge came 62.4 ps before it, so the bench stopped. Its kickback was 0.046, 0.034 and 0.063 mV with nominal loads and 0.027, 0.024 and 0.034 mV with doubled loads at tt, ss_hot and ff_cold. The decision points of flops 0 and 4 lie 1.0 to 1.5 ps apart, against about 0.9 ps on the first flop, so `aperture_ps` reads up to 1.4 ps. On the first flop the sweep with 4 ring periods between edges gave the same figures as with 3 but for `clk_to_q_ps`, `sampling_margin_ps` and the power figures (within 0.03%), at about 1.4 times the CPU time.

A copy of the subsampler whose flop 2 has its inputs tied to the rails reads the wrong bit at half of the positions, so the bench reads `codes_ok` 8 at tt and the row fails. `clk_to_q_ps` is the slowest of the sixteen steps, so it follows how near a step lands to a phase crossing.

Driven by the ring through its isolation inverters, the flops decide about 2 ps earlier and more slowly than with the 15 ps square edges of the first bench, because the differential input at the sampling instant is smaller. The kickback on the ring's own phase nets is a few tens of microvolts, far below the millivolts that a weak driver showed.
