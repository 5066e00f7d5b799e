# Reference spur bench

The reference spur comes from the ripple that the PFD and charge pump leave on vctrl once in every 2.5 ns reference cycle. This bench runs the PFD, the charge pump, the loop filter and the bias cell on transistors from the netlist, held in lock at the 4.0 GHz lock point, and turns the periodic ripple on vctrl into sidebands of the ring with the Kv measured in the same run. It feeds the specification's reference spur row (`spur.ref_spur_dbc`, at most -35 dBc at every corner).

## How the bench works

The bench first runs the ring bench's lock form in its own folder, `python3 benches/ring/run_ring.py --lock` with the same `SIGNOFF_*` environment. It gives vctrl and Kv at 4.0 GHz and the varactors' small-signal capacitance and DC current on vctrl there.

The trim and the pump's range are chosen as the loop bench chooses them (`trim_for` in `benches/loop/run.py`). The loop gain Icp Kv R1 / N is set to the nominal loop's (84 uA, 1.2 GHz/V, 4 kOhm, N = 10) with the measured Kv, the corner's R1 and the pump current interpolated along the measured codes. Range low is used unless its code would lie above 29, and range high then. The pump table is read by a static run at the codes, ranges and vcp of the pump bench's short form (codes 4, 13 and 22 in both ranges at vcp 0.35 V), so the trim is the one that the loop bench takes from that form. A second static run reads the up and down currents at the trim with vcp held at the lock point, which gives `mismatch_pct`.

The spur runs drive the reference and the divider output through kit buffers (BUFx2_ASAP7_75t_R) from 20 ps source edges, with the trim, range, hold, bias enable and preset at static levels behind 1 kOhm. The ring is represented on vctrl by a capacitor and a DC current source, set to the capacitance and current that the ring bench measured at the lock point. The filter starts charged to the lock point and runs for 14 reference cycles with trapezoidal integration and steps of at most 2 ps. Steps of at most 3 ps read the spur 1.8 dB higher at tt, so the 2 ps limit stays.

In lock the divider edge sits at the static phase offset at which the pump's charge in each cycle exactly replaces what leaves vctrl, so the filter's charge does not drift. A first estimate of that offset comes from the static currents, a typical reset pulse of 32 ps and the ring's DC current. The switching charge of the pump is not in that estimate, and at tt it moves the balance by about 15 ps. A probe of four cycles at the estimate therefore measures the net current into the filter's capacitors (the pump's current, less the bias cell's and the ring's), and the up current gives the offset that would cancel it. A second probe at that offset, interpolated with the first, places the balance within a small fraction of a picosecond. Two runs of 14 cycles are then made with the divider edge 0.1 ps either side of it, and the ripple is interpolated between them to zero net current. The runs must stay that close, because a run 1 ps off the balance at tt had not settled after 14 cycles (its net current builds up a slow offset across R1). The net current must rise as the divider edge comes later, and the bench fails where it does not (a swapped edge or a pump that does not follow the phase). The balance may lie outside the two runs, but no further than ten times their spacing.

The last four cycles of each run are read on a grid of 1000 points a cycle. The drift is the slope of the cycle means, and each cycle is taken with its drift line and mean removed. The last cycle must repeat the one before within 10% of its swing or within 5 nV, else the ripple has not settled and the bench fails. With the ripple settling in about 8.5 ns at ss_hot, that leaves the last cycle within about 3 dB of its settled value. The amplitude A of each harmonic of 400 MHz, up to the fifth, gives a sideband of 20 log10(Kv A / (2 fm)) dBc at fm = h x 400 MHz, which is the narrow-band FM result. `ref_spur_dbc` is the highest of the five and `ref_spur_harmonic` says which harmonic gave it.

## Running the bench

The bench is a signoff command bench. You run it from the project root, for example:

```
signoff sim signoff/bogle.toml spur --corner tt
```

The netlist must hold `pfd`, `chargepump`, `loopfilter`, `bias` and the kit buffer for this bench, and `ring_stage`, `outbuf`, `saff`, `tspc23`, `INVx1_ASAP7_75t_R` and `AND2x2_ASAP7_75t_R` for the ring's lock form. The two spur runs run at the same time, after the two probes. A run takes 4 to 5 CPU-minutes a corner, of which the ring's lock form takes 90 to 105 CPU seconds.

Every ngspice log is checked for aborted runs, errors and a transient that stopped short, and a missing or garbled record fails the bench. The work folder holds `ring/` with its bench log, `table.*` and `pump_table.csv` with the pump table, `currents.*` with the static run at the trim, and `probe/`, `probe2/`, `early/` and `late/` with the spur runs and their records (`ripple.txt`).

## Figures

| Figure | Meaning |
|---|---|
| `ref_spur_dbc` | Highest reference sideband over harmonics 1 to 5 of 400 MHz, dBc |
| `ref_spur_harmonic` | The harmonic that gave it |
| `spur_h1_dbc` to `spur_h5_dbc` | Sideband of each harmonic, dBc |
| `ripple_uv` | Peak-to-peak ripple on vctrl in one cycle at zero net current, uV |
| `cycle_change_nv` | Largest change of the detrended ripple from the cycle before to the last, over both runs, nV |
| `mismatch_pct` | Up and down current mismatch at the trim and the lock point, static, % |
| `reset_ps` | PFD reset pulse (up and dn both high) in the cycles read, ps |
| `offset_ps` | Static phase offset, the divider edge after the reference edge at the buffer inputs, ps |
| `offset_estimate_ps` | The first estimate from the static currents, where the probe is placed, ps |
| `vctrl_dc_na` | DC current drawn out of vctrl at the lock point (the ring's, from the ring bench, plus the bias cell's preset switch), which sets the offset, nA |
| `drift_nv` | Drift of vctrl per cycle at zero net current, interpolated like the ripple, nV. It is not zero, because the slow offset across R1 is still building up after 14 cycles, so the balance is judged on the net current instead |
| `kv_ghz_per_v` | Kv at 4.0 GHz from the ring's lock form, GHz/V |
| `cvar_ff` | Varactor capacitance on vctrl from the ring's lock form, fF |
| `vctrl_v` | Lock point, V |
| `trim` | Pump trim code used |
| `pump_range` | Pump range used, 0 for range low and 1 for range high |
| `cpu_s` | CPU seconds of the bench and every process it started |

## Results

The figures below come from one `signoff sim` run of the bench at each corner, schematic, and the whole sign-off run of commit 79e52bc on a clean clone gave the same spur figures.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `ref_spur_dbc` (harmonic) | -132.3 (1) | -136.6 (1) | -116.5 (1) |
| `spur_h2_dbc` to `spur_h5_dbc` | -144.3, -151.3, -156.2, -159.9 | -148.9, -155.0, -159.4, -163.1 | -128.4, -135.5, -140.5, -144.4 |
| `ripple_uv` | 1.08 | 0.85 | 2.98 |
| `mismatch_pct` | 0.026 | 0.069 | 0.025 |
| `reset_ps` | 31.2 | 37.9 | 26.9 |
| `offset_ps` | -15.4 | -23.9 | -20.6 |
| `vctrl_dc_na` | 0.38 | -2.32 | 0.21 |
| `kv_ghz_per_v` | 1.144 | 1.402 | 1.280 |
| `cvar_ff` | 126.4 | 115.9 | 167.1 |
| `trim` | 15 | 7 | 16 |
| `cpu_s` | 237 | 246 | 285 |

## What sets the spur

At the balance the ripple comes mainly from the pump's switching charge. It adds about 1.3 fC a cycle at tt, which the static offset (about -15 ps at tt, the divider edge ahead of the reference) removes with a longer down pulse. The two charges cancel in the mean but lie some tens of picoseconds apart, so the ripple on vctrl is a small dipole response, and its harmonics fall about as 1/h. A DC current drawn from vctrl flows all cycle long and is replaced by one pulse, which gives a sawtooth and is far worse for the same charge. For the row's -35 dBc the ripple at 400 MHz would need about 12 mV at the Kv of tt.

## What the bench leaves out

The ring itself is not in the spur runs. Its own pull on vctrl at 4 GHz (the varactors' charge as the phases swing) and the loading of the divider and the subsampler on the ring are not included. The varactors are a linear capacitor at the lock point, which holds for a ripple of microvolts. The filter starts with no offset across R1, so a large DC current on vctrl leaves a slow offset still settling in the cycles read (a change of about 5% from one cycle to the next at 1.2 uA).
