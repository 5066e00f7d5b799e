# Ring oscillator and output buffer

The oscillator is a four-stage pseudo-differential ring (`ring` in `spice/ring.spice`) built from the leaf `ring_stage`. Each stage has two main inverters, a weaker cross-coupled pair that holds its two sides in antiphase, a 5-bit binary switched-capacitor bank on each output and an nfet varactor on each output. Stage 0 takes the outputs of stage 3 crossed, so the ring has one net inversion and runs at half a period per four stage delays. The ring is not starved. Coarse tuning is done by the bands and fine tuning by vctrl on the varactors, so the frequency rises with vctrl and falls as the band code rises.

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
| | varactors N9, N10 (gate on the output, channel on vctrl) | nmos_slvt, 500 fins |
| | band capacitors, each side | 4.3, 8.6, 17.2, 34.4 and 68.8 fF for band0 to band4 |
| | band switches | nmos_rvt, 2, 4, 8, 16 and 32 fins |
| | fixed load, each side | 26 fF |
| `outbuf` | first stages | slvt, 8 fins |
| | keepers | slvt, 2 fins |
| | second stages | slvt, 8 fins |
| | final stages | slvt, 16 fins |

The slvt flavour is used in the ring because its delay varies least over the corners. The ring frequency at a fixed band and vctrl still differs by about 1.9:1 between ff_cold and ss_hot, and this is what sets the width of the band bank.

## Running the bench

The bench is a signoff command bench. You run it at one or more corners from the project root, for example:

```
signoff sim CONFIG ring --corner tt,ss_hot,ff_cold -j 3
```

where CONFIG lists `ring_stage` and `outbuf` as cells and a bench `ring` with `command = "python3 benches/ring/run_ring.py"` and `cell = ["ring_stage", "outbuf"]`. The script reads `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, includes `spice/ring.spice` from the project root and works in `$SIGNOFF_DIR`. It needs 5 to 7 minutes of one core for each corner.

The ring is loaded as in the PLL. The outbuf is placed on ph0, ph2, ph4 and ph6, with 1 fF on clk_i for the divider clock input and an equal dummy on clk_q. Each phase also drives a 2-fin subsampler isolation inverter. The band bits are static levels behind 1 kOhm, about the output resistance of a kit BUFx2, and vctrl is set through 8 kOhm and 0.5 pF, the last section of the loop filter, both scaled with the corner.

Every band is simulated at vctrl 0.15 and 0.5 V, which is the range that the charge pump can hold at 0.665 V. The vctrl of the band chosen for 4.0 GHz is then stepped in 50 mV. Frequency is read from the third to the sixth rising edge of ph0. A point whose first and last period differ by more than 0.5%, or whose transient stopped early, is simulated again for longer and in finer steps. The script exits non-zero if a point fails twice or ngspice fails.

The band chosen for 4.0 GHz is the one with the largest reach on its closer side. Kv is the slope of the 50 mV segment that crosses 4.0 GHz.

| Figure | Meaning |
|---|---|
| `fmin_ghz` | lowest frequency, slowest band at vctrl 0.15 V |
| `fmax_ghz` | highest frequency, fastest band at vctrl 0.5 V |
| `overlap_pct` | smallest overlap of adjacent bands that both reach into 3.2 to 4.8 GHz, in percent of the lower edge of the overlap |
| `kv_ghz_per_v` | Kv at the 4.0 GHz point |
| `reach_up_pct`, `reach_down_pct` | reach above and below 4.0 GHz in the chosen band |
| `band_4g`, `vctrl_4g` | band code and vctrl for 4.0 GHz |

The script also writes `ring_tuning.csv` (band, vctrl, f_ghz) and logs the ring and buffer power and the clk_i to clk_q phase at the point nearest 4.0 GHz. You can plot the table with:

```
python3 benches/ring/plot_tuning.py ring_tuning.csv --title tt
```

The plot needs matplotlib.

## Results

The bench was run on the schematics at the three corners, with the wire loads at 1. Power and the clk_i to clk_q phase are taken at the fine point nearest 4.0 GHz.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `fmin_ghz` | 2.177 | 1.571 | 3.003 |
| `fmax_ghz` | 6.948 | 5.090 | 9.409 |
| `overlap_pct` | 5.44 | 5.44 | 5.82 |
| `kv_ghz_per_v` | 1.75 | 1.60 | 1.22 |
| `reach_up_pct` | 7.01 | 4.87 | 4.28 |
| `reach_down_pct` | 4.15 | 6.16 | 5.99 |
| `band_4g` | 12 | 5 | 22 |
| `vctrl_4g` (V) | 0.244 | 0.294 | 0.307 |
| Bands reaching 3.2 to 4.8 GHz | 7 to 19 | 0 to 11 | 15 to 31 |
| Largest band step in those bands (%) | 4.4 | 4.6 | 3.7 |
| Ring power (mW) | 2.04 | 1.30 | 3.16 |
| Buffer power (mW) | 0.063 | 0.054 | 0.079 |
| clk_q after clk_i (degrees) | 89.8 | 90.3 | 90.2 |
| ngspice CPU (s) | 351 | 309 | 371 |

The specification's ring rows (range_low, range_high and band_overlap) are met at every corner. The largest band step stays below 5.5% and the varactor range exceeds the step by 6% or more in every band used. Kv at the 4.0 GHz point is 1.75 GHz/V at tt, above the 1.2 GHz/V that the loop was first planned with, and the spread over the corners is 1.43:1.

## Limitations

The band capacitors are ideal and do not follow `cscale`. If they did, the spread between ff_cold and ss_hot would grow by the ratio of the capacitor corners and the bank would no longer cover the range.

The isolation inverters are plain 2-fin inverters in the deck, and the band bits are driven through a resistor. The extracted kit cells (INVx1, BUFx2) were tried first. Their femtofarad internal nodes made ngspice abort with a time step too small at ff_cold and made each point about ten times slower. A 2-fin transistor buffer on the band bits also aborted at ff_cold.

The varactor capacitance is compressive in vctrl, so Kv at the 4.0 GHz point (usually near vctrl 0.25 V) is above the average slope over the 0.15 to 0.5 V range.

The mean vctrl at the ring sits 7 to 15 mV below its set value at 0.15 V, because of varactor gate leakage through the 8 kOhm section. The table is written against the set value.
