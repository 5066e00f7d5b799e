# Subsampler

The subsampler reads the phase of the ring at every rising edge of the reference. Each of the eight ring phases drives one kit inverter (INVx1_ASAP7_75t_R), which keeps the kickback of the sense amplifiers off the ring. Flop i compares the buffered ph_i with the buffered ph_(i+4), so each flop resolves the sign of one differential phase pair. Because the isolation inverts, q_i is high when ph_i is below ph_(i+4) at the sampling instant. A clean word is therefore a rotating run of four ones (00001111, 00011110 and so on), and it advances by one bit for every 31.25 ps of phase at 4.0 GHz.

The flops are `saff` cells: a StrongARM sense amplifier followed by a NAND set-reset latch. While the clock is low, the sense amplifier is precharged and the latch holds. Each rising clock edge discharges exactly one side of the sense amplifier, so every evaluation overwrites the latch.

The clock of the flops is fref gated by en in a kit AND2x2_ASAP7_75t_R. With en low the flops never evaluate and hold their last word. The isolation inverters keep switching at the ring frequency, because they hang on the ring whether the subsampler is enabled or not.

en must change only while fref is low. If en rises while fref is high, the gate produces a clock edge at that moment and the flops take one word at the wrong instant. Launch en from a falling-edge fref register to avoid this.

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
| N1 | tail, clocked | 3 |
| N2, N3 | input pair | 2 each |
| N4, N5 | cross-coupled nfets | 2 each |
| N6, N7 | cross-coupled pfets | 2 each |
| N8 to N11 | precharge pfets | 1 each |
| N12, N13, N16, N17 | latch pfets | 1 each |
| N14, N15, N18, N19 | latch nfets | 2 each |

All devices are regular threshold. The isolation inverters are kit cells with 3 fins per device.

## Running the testbench

The testbench is a signoff command bench. You list `saff`, INVx1_ASAP7_75t_R, BUFx2_ASAP7_75t_R and AND2x2_ASAP7_75t_R as cells of the bench, with `command = "python3 benches/subsampler/run.py"`, and run it from the project root:

```
signoff sim CONFIG subsampler --corner tt
```

The script writes its decks, logs and waveforms into `$SIGNOFF_DIR` and reports each step as it goes. It exits non-zero when ngspice fails, aborts or stops short of the end time, and when a measurement cannot be made.

The eight phases are 4.0 GHz pulse sources with 15 ps edges, each buffered by a kit INVx1 and loaded with the ring's 0.5 fF wire load. fref and en come from pulse sources through kit BUFx2 cells. Each output drives a kit INVx1, which stands in for the D pin of the synchroniser flop. The subsampler has its own supply branch, so its power excludes the drivers. A replica of phases 0 and 4 drives an unclocked copy of the isolation inverters and flops, and the kickback is the difference between ph0 and this replica.

The testbench runs in three steps:

1. A short calibration run measures the delay of the reference buffer and the time at which ph0 crosses ph4.
2. Single-edge runs bisect the fref offset at which flops 0 and 4 change their decision, to 0.5 ps. The mean of the two points is the sampling delay.
3. A sweep run moves the fref edge through one ring period in 16 steps of 15.625 ps, placed midway between the decision points. The reference period is 2.5156 ns in this run, so each edge lands one step later in the ring cycle. After the sweep, en falls while fref is low and two more edges are applied.

## Figures

| Figure | Definition |
|---|---|
| codes_ok | sweep steps (of 16) whose word is a rotating run of four ones and equals that of an ideal sampler delayed by the sampling delay |
| hold_ok | 1 when the word stays unchanged over two fref edges with en low |
| sampling_delay_ps | time from the fref edge at the subsampler port to the instant at which the flops decide, referred to the ring phases |
| aperture_ps | smallest offset from the sampling instant at which flops 0 and 4 both decide right on both sides of a crossing |
| kickback_mv | peak difference between ph0 and its replica within 150 ps after each rising and falling fref edge, over the sweep and the single-edge runs |
| power_uw | mean power of the subsampler supply with en high, over 15 reference periods |
| power_off_uw | mean power of the subsampler supply with en low, over one reference period |
| clk_to_q_ps | largest delay from the fref port edge to a changing q in the sweep |

A constant sampling delay does not disturb the loop-gain calibration, which works on phase differences. The aperture comes from the bisection alone, and the devices are noiseless and matched. It therefore shows only the systematic spread between the flops. Mismatch would widen it.

## Results

Schematic, one run per corner. CPU time is for the whole bench, on a shared machine.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| codes_ok | 16 | 16 | 16 |
| hold_ok | 1 | 1 | 1 |
| sampling_delay_ps | 38.1 | 51.9 | 27.6 |
| aperture_ps | 0.76 | 0.73 | 1.08 |
| kickback_mv | 6.39 | 4.88 | 7.39 |
| power_uw | 16.5 | 14.6 | 19.0 |
| power_off_uw | 11.7 | 10.4 | 13.0 |
| clk_to_q_ps | 83.5 | 118.9 | 58.7 |
| CPU time (s) | 441 | 466 | 500 |

The kickback moves the edges of ph0 by at most 48 fs (ss_hot). Most of the power with en high, and all of it with en low, is drawn by the isolation inverters. The bisection stops after ten runs, and at ff_cold the decision points of flops 0 and 4 fell apart far enough that the aperture there is known only to about 1 ps.
