# Quadrature skew bench

The bench measures how far the quadrature strobe `clk_q` of `outbuf` misses a quarter period behind the in-phase clock `clk_i` when the ring runs at 4.8 GHz, the top of the range, with random threshold mismatch on the ring and the buffer. No trim is applied. The ring is the schematic `ring` of four `ring_stage` cells with `outbuf` on its taps ph0, ph2, ph4 and ph6, and each output carries the load it has in the PLL.

Mismatch is a threshold offset of 15 mV sigma for one fin, scaled by 1/sqrt(nfin), as the specification gives it. No row on this kit carries `samples`, so the bench loops over a fixed list of 30 seeds itself and gives every device of the ring and the buffer its own offset through the BSIM-CMG instance parameter `delvtrand`.

## Running the bench

The bench is a signoff command bench. You run it at one corner from the project root, for example:

```
signoff sim signoff/bogle.toml skew --corner tt
```

The script reads `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and `$SIGNOFF_VDD`, includes `spice/ring.spice` and `spice/subsampler.spice` from the project root and works in `$SIGNOFF_DIR`. The netlist must hold `ring_stage`, `outbuf`, `saff`, `tspc23`, `INVx1_ASAP7_75t_R` and `AND2x2_ASAP7_75t_R`.

| Option | Default | Use |
|---|---|---|
| `--seeds N` | 30 | runs the first N seeds of the list |
| `--scale X` | 1 | multiplies every offset by X, to show that the spread follows the sigma; the bench then says that its figures are no sign-off figures |
| `--jobs N` | 1 | simulates N seeds at once |

The sign-off runs the defaults. The bench exits non-zero when any run fails, so a seed that aborts is never left out of the statistic.

## Loads

The loads are those of the ring bench, on one supply.

| Net | Load |
|---|---|
| ph0 to ph7 | the whole subsampler (kit INVx1 isolation inverters, sense-amplifier flops and the kit AND2x2 clock gate) with `en` and `fref` low |
| clk_i | the first `tspc23` cell of the divider, dividing by two, with a kit INVx1 as the clock input of the second cell |
| clk_q | a kit INVx1 as the receiver of the strobe |
| band4 to band0 | static levels behind 1 kOhm, about the output resistance of a kit BUFx2 |
| vctrl | 8 kOhm and 0.5 pF from the set value, the last section of the loop filter, both scaled with the corner |

The divider cell and the subsampler latches start from `.ic` values, because the dynamic nodes of the divider have no DC path. A conductance of 20 mS holds vctrl at its set value while the ring starts and lets go with a time constant of half a period from half a period on.

## Band and vctrl for 4.8 GHz

Benches share no results, so the bench finds its own operating point at the corner before any seed runs, with the nominal cells and no mismatch. It measures the band code 8 at vctrl 0.25 V, the search voltage of band search, estimates the code for 4.8 GHz from a period that grows by about 4.25% of band 0 a code, and measures the two bands either side of the estimate until two adjacent bands enclose 4.8 GHz at 0.25 V. As in band search, the band that runs nearer 4.8 GHz at 0.25 V is taken, or band 0 where even band 0 runs below 4.8 GHz there. vctrl is then moved by the secant through the measured points, starting from a gain of 1.4 GHz/V, until the ring runs within 0.1% of 4.8 GHz. Where that band needs vctrl outside 0.15 to 0.5 V, the other band of the pair is taken. The band and the mean measured vctrl are printed as `band_4g8` and `vctrl_4g8`.

A search run times the ring from the second to the fourth rising edge of `clk_i`, with a maximum step of 1/100 of the period expected from the runs before it.

## Mismatch

Every BSIM-CMG device of the four `ring_stage` instances and of `outbuf` carries an offset, 152 devices in all:

| Cell | Devices |
|---|---|
| `ring_stage` (each of x0 to x3) | main inverters, cross-coupled pair, varactors, band capacitors and switches, fixed loads |
| `outbuf` | first stages, keepers, second and final stages of both chains |

For each seed the bench writes a copy of the cells in which every stage instance is a subcircuit of its own (`ring_stage_x0` to `ring_stage_x3`, called by `ring_m`) and the buffer is `outbuf_m`, each device line ending in `delvtrand=` its offset. The offset of a device is drawn from Python's `random.Random` seeded with the seed and the device's path (for example `1/xring.x2.n4`), turned into a normal deviate by the Box-Muller method and multiplied by 15 mV/sqrt(nfin). A device therefore keeps its offset when others are added, and the values do not depend on the Python version. In this model a positive `delvtrand` lowers the threshold of an nfet (30 mV moves the gate voltage at 1 uA of a one-fin slvt nfet by -30 mV), and the sign does not matter for a distribution centred on zero. The loads (subsampler, divider cell, kit inverters) carry no mismatch, because they only load the taps.

## Measurement

Each seed is one transient of about 3.6 periods at a maximum step of 1/100 of the period, and each run is a separate ngspice process, whose start costs about 0.02 CPU s. The rising crossings of `clk_i` and `clk_q` at half the supply are interpolated linearly between time points. At rising edges 3 and 4 of `clk_i`, the delay to the nearest rising edge of `clk_q` less a quarter of the period between those edges is the skew of that cycle, and the seed's skew is the mean over the two cycles. A positive skew means that `clk_q` comes late.

At this step the skew of a single cycle scatters by about 0.1 ps about that of a run at 1/200 of the period. Over six seeds at tt, the mean over edges 3 to 5 lay within 0.12 ps (0.055 ps rms) of the finer runs', which adds about 1% to a spread of 0.38 ps. The skew has settled by the third edge, from where it drifts by about 0.01 ps a cycle. Read from the same 30 records at tt, the mean over edges 3 and 4 gives a 3 sigma figure 0.010 ps below that over edges 3 to 5, and the fifth edge would add about a quarter to the cost of every seed.

A corner took about 240 CPU s on a machine running six simulations at once: 30 to 50 s for the search and 5 to 7 s a seed.

A run fails, and with it the bench, when:

- ngspice exits non-zero, is stopped by its CPU limit of 120 s, reports an error or an aborted run, or stops short of its stop time (each run is tried once more with gmin stepping first);
- the record is missing, garbled or too short to hold the edges;
- `clk_q` does not follow `clk_i` by a quarter period within an eighth of a period, as with swapped or inverted taps;
- the skew moves by more than 0.5 ps over the two cycles, or the period by more than 0.5% from edge 2 to edge 4.

## Figures

| Figure | Meaning |
|---|---|
| `skew_3sigma_ps` | magnitude of the mean skew over the seeds plus three standard deviations (the sample deviation, n - 1); the row `quadrature_skew` holds it to 3 ps |
| `skew_mean_ps` | mean skew over the seeds |
| `skew_sigma_ps` | standard deviation of the skew over the seeds |
| `skew_largest_ps` | largest skew magnitude of a seed |
| `skew_nominal_ps` | skew of the ring without mismatch |
| `seeds` | number of seeds |
| `ring_ghz` | mean frequency of the seeds |
| `band_4g8`, `vctrl_4g8` | band and measured vctrl of the search |
| `cpu_s` | CPU seconds of the bench and its ngspice runs |

`skew_seeds.csv` in the run folder lists the frequency, skew, skew movement, vctrl and CPU time of every seed.
