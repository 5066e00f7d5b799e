# Ring oscillator and output buffer

The oscillator is a four-stage pseudo-differential ring (`ring` in `spice/ring.spice`) built from the leaf `ring_stage`. Each stage has two main inverters, a weaker cross-coupled pair that holds its two sides in antiphase, a 5-bit binary bank of switched MOS capacitors on each output, a fixed MOS load on each output and an nfet varactor on each output. Stage 0 takes the outputs of stage 3 crossed, so the ring has one net inversion and runs at half a period per four stage delays. The ring is not starved. Coarse tuning is done by the bands and fine tuning by vctrl on the varactors, so the frequency rises with vctrl and falls as the band code rises.

Every capacitor of the stage is a MOS device except the wire loads. A MOS capacitor follows the process corner, and it moves against the drive of the inverters: at mid-swing an slvt nfet gives 0.057 fF a fin at tt, 15% less at ss_hot and 24% more at ff_cold. The slow corner therefore sees less load and the fast corner more, which narrows the spread of the ring frequency between ff_cold and ss_hot to about 1.5:1 at a fixed band. Each bank capacitor is an slvt nfet with its gate on the phase node and its channel on a switch node, and an rvt switch grounds the switch node when the band bit is high.

The stage carries 0.15 fF of wire on each of its own nets (vctrl, the band bits and the switch nodes) and none on its inputs and outputs. The 0.5 fF on each phase net in `ring` stands for the whole route of that phase, from the driving stage to the next stage and the taps.

The leaf `outbuf` turns the taps ph0, ph4 and ph2, ph6 into the in-phase clock `clk_i` (in phase with ph0) and the quadrature strobe `clk_q` (in phase with ph2). Every tap drives one 8-fin inverter, and a weak cross-coupled pair between the two first-stage outputs of each chain aligns their crossings.

## Ports

| Cell | Ports in order |
|---|---|
| `ring_stage` | inp inn outp outn vctrl band4 band3 band2 band1 band0 vdd vss |
| `ring` | vctrl band4 band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss |
| `outbuf` | ph0 ph2 ph4 ph6 clk_i clk_q vdd vss |

In `ring_stage`, outp is driven from inn and outn from inp, so outp follows inp one stage delay later. The phases ph0 to ph7 are 45 degrees apart in that order, each one lagging the one before, and ph4 is the complement of ph0.

## Devices

| Cell | Device | Size |
|---|---|---|
| `ring_stage` | main inverters N1 to N4 | pmos_slvt and nmos_slvt, 40 fins |
| | cross-coupled pair N5 to N8 | pmos_slvt and nmos_slvt, 12 fins |
| | varactors N9, N10 (gate on the output, channel on vctrl) | nmos_slvt, 440 fins |
| | band capacitors N21 to N30 (gate on the output, channel on the switch node) | nmos_slvt, 74, 148, 296, 592 and 1184 fins for band0 to band4 |
| | band switches N11 to N20 | nmos_rvt, 2, 4, 8, 16 and 32 fins |
| | fixed loads N31, N32 (gate on the output, channel on vss) | nmos_slvt, 576 fins |
| `outbuf` | first stages | slvt, 8 fins |
| | keepers | slvt, 2 fins |
| | second stages | slvt, 8 fins |
| | final stages | slvt, 16 fins |

The fixed loads set the fastest band, about 12% above 4.8 GHz at ss_hot, and the bank sets the slowest, about 10% below 3.2 GHz at ff_cold. With every wire load doubled, the fastest band still runs 9% above 4.8 GHz at ss_hot. The bank's unit of 74 fins sets the band step, which reaches 4.1% in the bands used, and the smallest overlap is 4.0%.

## Running the bench

The bench is a signoff command bench. You run it at one corner from the project root, for example:

```
signoff sim signoff/bogle.toml ring --corner tt
```

The script reads `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, includes `spice/ring.spice` and `spice/subsampler.spice` from the project root and works in `$SIGNOFF_DIR`. The netlist must hold `ring_stage`, `outbuf`, `saff`, `tspc23`, `INVx1_ASAP7_75t_R` and `AND2x2_ASAP7_75t_R`.

The ring is loaded by the stages that follow it in the PLL, each on its own supply so that the ring current is read alone.

| Net | Load |
|---|---|
| ph0 to ph7 | the whole subsampler (kit INVx1 isolation inverters, sense-amplifier flops and the kit AND2x2 clock gate) with `en` and `fref` low |
| ph0, ph2, ph4, ph6 | `outbuf` |
| clk_i | the first `tspc23` cell of the divider, dividing by two, with a kit INVx1 as the clock input of the second cell |
| clk_q | a kit INVx1 as the receiver of the strobe |
| band4 to band0 | static levels behind 1 kOhm, about the output resistance of a kit BUFx2 |
| vctrl | 8 kOhm and 0.5 pF, the last section of the loop filter, both scaled with the corner |

The rest of the divider moved the ring frequency by 0.01% at tt and added 40% to the cost of each point, so the bench carries the first cell alone. The flops of the divider cell and the latches of the subsampler are given `.ic` values, because the dynamic nodes of the divider have no DC path.

Each point is a transient from an operating point with ph0 low, ph4 high and vctrl at its set value, found by source stepping (gmin stepping where that fails). A conductance of 20 mS holds vctrl at its set value while the ring starts and decays with a time constant of half a period from half a period on. A hold that opens at once would keep the varactor ripple of that instant as an offset, up to 40 mV where the varactor current does not cancel between the two sides of the stages, as under the planted fault. In the full and lock forms, frequency is read over one period, from the second to the third rising edge of ph0, and the vctrl filed with it is the mean measured over that period. The period between the first two falling edges is already within 0.03% of the later ones, and a second timed period moved the frequency by less than 0.01% at a third more cost. The maximum step is 1/100 of the period expected from the points already measured, which reads the ring 0.05 to 0.07% slow against a converged run. A band without points of its own is expected on a parabola of the period in the code through the three nearest bands that have points, where it lies between them, and otherwise on the line through the nearest two. The stop time covers the third rising edge of `clk_i` for a ring slower than expected by half the margin of the expectation, and a run that ends before that edge is run again twice as long. A point that runs much faster than expected is run again in finer steps.

A point whose measured vctrl misses its set value by more than 5 mV is simulated once more with the set value moved by the miss, and both points are kept. The second point is never run again, since every figure is read from the points nearest its vctrl. A point whose timed period differs by more than 0.5% from the period between the falling edges before it, or whose transient stopped early, is simulated again later in the transient and in finer steps, and the script exits non-zero if a point fails twice. Every ngspice run has a CPU limit of 60 s plus 60 s a point, so that a stuck run stops the bench instead of hanging it.

The end of a band at vctrl 0.15 or 0.5 V is read on the line through the two points of that band nearest to it, and the nearest must lie within 20 mV.

### Full form

The full form is the signoff bench. It reads both ends of bands 16, 0 and 31, which give `fmax_ghz` and `fmin_ghz` and a first estimate of the code against the period. It then reads both ends of every band from the last one wholly above 4.8 GHz to the first one wholly below 3.2 GHz, and widens that set until its first and last bands lie wholly outside 3.2 to 4.8 GHz. The bands are monotonic in the code, so every band past those is outside as well.

The band chosen for 4.0 GHz is the one that band search would choose: of the two adjacent bands that enclose 4.0 GHz at the search voltage of 0.25 V (the bias cell's preset), the one that runs nearer to it there. The bench reads the bands that hold 4.0 GHz at 0.25 V for that choice. Points are placed in the chosen band until three lie within 20 mV of the 4.0 GHz point, at the point and 8 mV either side of it. The first estimate follows the bow of the band between its ends, and each later round finds the point on the curve with the new points in it. Kv is the least-squares slope of the points within 20 mV of the 4.0 GHz point.

### Short and lock forms

Other benches measure the ring in their own run with `python3 benches/ring/run_ring.py --short` or `--lock` and the same `SIGNOFF_*` environment. The short form reads bands 16, 0 and 31 at the search voltage of 0.25 V, interpolates the code for 3.2, 4.0 and 4.8 GHz against the period and reads the two bands nearest each estimate until every target lies between two adjacent bands. For each target it takes the band that runs nearer the target at 0.25 V, as band search does, or band 0 or 31 where the target lies beyond it. It reads both ends of the 4.0 GHz band, and the end beyond the target of the 3.2 and 4.8 GHz bands. Each neighbour of the 4.0 GHz band is read at 0.25 V and at the end that runs nearer 4.0 GHz. Lock points are then placed for each target as in the full form, and Kv at each target is the least-squares slope of the points within 20 mV of its lock point. A last run holds vctrl at the 4.0 GHz point with an ideal source, which gives the DC current into vctrl at the operating point and the small-signal capacitance from a 20 mV ramp over six cycles. The control run stops shortly after the last of the four cycles that it times on the ramp.

The short form times two periods, from the second to the fourth rising edge of ph0, with the default convergence tolerances and the line between bands for its guesses, because the model bench fits its tuning curves to this table and its figures follow small changes in it. Read over one period, no ring figure moved by more than 0.05%, but the 4.8 GHz band at ss_hot changed from 1 to 0 (at 0.3 V the two bands lie equally near 4.8 GHz within 0.03%), and the model's hop at tt moved from 107.5 to 167.5 ns and its trim at N = 8 from 31 to 28.

The lock form does the same for 4.0 GHz alone, without the neighbours, and prints the 4.0 GHz figures of the short form. It starts from band 16 alone and estimates the code for 4.0 GHz from the period growing by about 4.25% of band 0 a code, since bands 0 and 31 serve only the estimates for 3.2 and 4.8 GHz. The loop and spur benches use it.

The forms choose the band for 4.0 GHz by the same rule, so they differ only where two bands run equally near 4.0 GHz at 0.25 V.

### Figures

| Figure | Form | Meaning |
|---|---|---|
| `fmin_ghz` | full | lowest frequency, band 31 at vctrl 0.15 V |
| `fmax_ghz` | full | highest frequency, band 0 at vctrl 0.5 V |
| `overlap_pct` | full | smallest overlap of adjacent bands that both reach into 3.2 to 4.8 GHz, in percent of the lower edge of the overlap |
| `band_4g`, `vctrl_4g` | all | band and measured vctrl for 4.0 GHz |
| `kv_ghz_per_v` | all | Kv at the 4.0 GHz point |
| `reach_up_pct`, `reach_down_pct` | all | reach above and below 4.0 GHz in the chosen band |
| `band_3g2`, `vctrl_3g2`, `kv_3g2_ghz_per_v` | short | band, vctrl and local Kv for 3.2 GHz |
| `band_4g8`, `vctrl_4g8`, `kv_4g8_ghz_per_v` | short | band, vctrl and local Kv for 4.8 GHz |
| `vctrl_leak_na` | short, lock | DC current that the ring draws out of vctrl at `vctrl_4g`, positive when it would pull vctrl down |
| `cvar_ff` | short, lock | small-signal capacitance of the ring on vctrl at `vctrl_4g` |
| `ring_power_mw` | all | ring supply power at the point nearest 4.0 GHz |
| `cpu_s` | all | CPU seconds of the script and its ngspice runs |

The script writes `ring_tuning.csv` (band, vctrl, f_ghz, with vctrl as measured). In the full form every band of the table has a point at both ends of vctrl. The script also logs the buffer power and the clk_i to clk_q phase at the point nearest 4.0 GHz. You can plot the table with:

```
python3 benches/ring/plot_tuning.py ring_tuning.csv --title tt
```

The plot needs matplotlib.

## Results

The figures below come from the ring bench run on its own at each corner, the full form through `signoff sim` and the short form from the same script with `--short`, both on the schematics with the wire loads at 1. Power and the clk_i to clk_q phase are taken at the point nearest 4.0 GHz. The step is the rise of the fast end from one band to the next, and the range is the fast end over the slow end of one band, both over the bands that reach into 3.2 to 4.8 GHz.

| Full form | tt | ss_hot | ff_cold |
|---|---|---|---|
| `fmin_ghz` | 2.421 | 1.976 | 2.864 |
| `fmax_ghz` | 6.786 | 5.382 | 8.278 |
| `overlap_pct` | 4.03 | 4.56 | 4.07 |
| `kv_ghz_per_v` | 1.22 | 1.49 | 1.11 |
| `reach_up_pct` | 4.03 | 6.22 | 3.38 |
| `reach_down_pct` | 4.60 | 3.30 | 4.97 |
| `band_4g` | 14 | 7 | 20 |
| `vctrl_4g` (V) | 0.283 | 0.234 | 0.301 |
| Bands reaching 3.2 to 4.8 GHz | 8 to 22 | 1 to 15 | 13 to 28 |
| Band step (%) | 2.92 to 3.92 | 3.18 to 4.13 | 2.68 to 4.03 |
| Band range (%) | 6.91 to 10.99 | 7.64 to 11.10 | 6.79 to 11.33 |
| Ring power (mW) | 2.02 | 1.28 | 3.18 |
| Buffer power (mW) | 0.063 | 0.053 | 0.084 |
| clk_q after clk_i (degrees) | 89.3 | 89.4 | 89.2 |
| Points | 46 | 41 | 49 |
| `cpu_s` | 155 | 150 | 209 |

The specification's ring rows (range_low, range_high and band_overlap) are met at every corner, with 10.5% of margin on fmin at ff_cold and 12.1% on fmax at ss_hot. Every band used has a range of at least its step plus 4% (4.15% at the least), and the reach on each side of the 4.0 GHz point is at least 3%. Kv at the 4.0 GHz point spreads 1.35:1 over the corners. At ff_cold 4.0 GHz lies near the middle of two bands at the search voltage, so the nearer band locks at 0.301 V, half a step above it.

| Full form, wire loads doubled | tt | ss_hot | ff_cold |
|---|---|---|---|
| `fmin_ghz` | 2.409 | 1.965 | 2.852 |
| `fmax_ghz` | 6.624 | 5.240 | 8.107 |
| `overlap_pct` | 4.02 | 4.50 | 3.95 |
| `kv_ghz_per_v` | 1.44 | 1.31 | 1.39 |
| `reach_up_pct`, `reach_down_pct` | 6.31, 2.66 | 4.36, 4.81 | 5.90, 2.84 |
| `band_4g`, `vctrl_4g` (V) | 13, 0.221 | 7, 0.281 | 19, 0.228 |
| Band step (%) | 2.75 to 4.47 | 2.89 to 4.48 | 2.56 to 4.41 |
| `cpu_s` | 159 | 164 | 189 |

| Short form | tt | ss_hot | ff_cold |
|---|---|---|---|
| `band_4g`, `vctrl_4g` (V) | 14, 0.283 | 7, 0.234 | 20, 0.302 |
| `kv_ghz_per_v` | 1.22 | 1.50 | 1.11 |
| `band_3g2`, `vctrl_3g2` (V), `kv_3g2_ghz_per_v` | 21, 0.260, 0.83 | 14, 0.268, 0.92 | 27, 0.202, 0.92 |
| `band_4g8`, `vctrl_4g8` (V), `kv_4g8_ghz_per_v` | 8, 0.231, 1.96 | 2, 0.279, 1.76 | 14, 0.259, 1.86 |
| `reach_up_pct`, `reach_down_pct` | 4.03, 4.60 | 6.23, 3.28 | 3.38, 4.96 |
| `vctrl_leak_na` | 0.34 | 0.01 | 0.43 |
| `cvar_ff` | 129.3 | 120.0 | 150.9 |
| `ring_power_mw` | 2.02 | 1.28 | 3.18 |
| Points | 25 | 23 | 25 |
| `cpu_s` | 142 | 126 | 156 |

The short form chose the same band for 4.0 GHz as the full form at every corner, and its vctrl_4g and Kv agree with the full form's within 1 mV and 0.5%. The `cpu_s` figures come from a machine that ran about ten other simulations beside the bench. Under the planted fault (one varactor a stage) the full form read an overlap of -0.04% at tt and 0.26% at ff_cold.

## Limitations

The DC current into vctrl is read at the operating point, with the ring held in one state, so half the varactors have their gate at vdd and half at ground. The current averaged over seven whole cycles of the running ring carries tens of nanoamperes of integration noise (-9 nA at tt and -54 nA at ss_hot in the runs above, against 0.4 and 0.08 nA held), so it is logged beside the held value but not printed as the figure.

The varactor capacitance is compressive in vctrl, so Kv at the 4.0 GHz point is above the average slope of its band in the lower half of the vctrl range and below it in the upper half.
