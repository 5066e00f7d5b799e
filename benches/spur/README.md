# Reference spur bench

The reference spur reaches the ring by two paths. The PFD and charge pump leave a ripple on vctrl once in every 2.5 ns reference cycle, and the same blocks and the divider draw a 400 MHz current from the supply that they share with the ring. This bench runs the PFD, the charge pump, the loop filter and the bias cell on transistors from the netlist, held in lock at the 4.0 GHz lock point, and turns the periodic ripple on vctrl into sidebands of the ring with the Kv measured in the same run. It also times the ring with its supply moved, and turns the blocks' 400 MHz supply current into a supply ripple through a stated supply impedance. It feeds the specification's reference spur row (`spur.ref_spur_dbc`, at most -35 dBc at every corner) and prints the supply path beside it as `supply_spur_dbc`.

## How the bench works

The bench first runs the ring bench's lock form in its own folder, `python3 benches/ring/run_ring.py --lock` with the same `SIGNOFF_*` environment. It gives vctrl and Kv at 4.0 GHz and the varactors' small-signal capacitance and DC current on vctrl there.

The trim and the pump's range are chosen as the loop bench chooses them (`trim_for` in `benches/loop/run.py`). The loop gain Icp Kv R1 / N is set to the nominal loop's (84 uA, 1.2 GHz/V, 4 kOhm, N = 10) with the measured Kv, the corner's R1 and the pump current interpolated along the measured codes. Range low is used unless its code would lie above 29, and range high then. The pump table is read by a static run at the codes, ranges and vcp of the pump bench's short form (codes 4, 13 and 22 in both ranges at vcp 0.35 V), so the trim is the one that the loop bench takes from that form. A second static run reads the up and down currents at the trim with vcp held at the lock point, which gives `mismatch_pct`.

The spur runs drive the reference and the divider output through kit buffers (BUFx2_ASAP7_75t_R) from 20 ps source edges, with the trim, range, hold, bias enable and preset at static levels behind 1 kOhm. The ring is represented on vctrl by a capacitor and a DC current source, set to the capacitance and current that the ring bench measured at the lock point. The filter starts charged to the lock point and runs for 14 reference cycles with trapezoidal integration and steps of at most 2 ps. Steps of at most 3 ps read the spur 1.8 dB higher at tt, so the 2 ps limit stays.

In lock the divider edge sits at the static phase offset at which the pump's charge in each cycle exactly replaces what leaves vctrl, so the filter's charge does not drift. A first estimate of that offset comes from the static currents, a typical reset pulse of 32 ps and the ring's DC current. The switching charge of the pump is not in that estimate, and at tt it moves the balance by about 30 ps. A probe of four cycles at the estimate therefore measures the net current into the filter's capacitors (the pump's current, less the bias cell's and the ring's), and the up current gives the offset that would cancel it. A second probe at that offset, interpolated with the first, places the balance within a small fraction of a picosecond. Two runs of 14 cycles are then made with the divider edge 0.1 ps either side of it, and the ripple is interpolated between them to zero net current. The runs must stay that close, because a run 1 ps off the balance at tt had not settled after 14 cycles (its net current builds up a slow offset across R1). The net current must rise as the divider edge comes later, and the bench fails where it does not (a swapped edge or a pump that does not follow the phase). The balance may lie outside the two runs, but no further than ten times their spacing.

The last four cycles of each run are read on a grid of 1000 points a cycle. The drift is the slope of the cycle means, and each cycle is taken with its drift line and mean removed. The last cycle must repeat the one before within 10% of its swing or within 5 nV, else the ripple has not settled and the bench fails. With the ripple settling in about 8.5 ns at ss_hot, that leaves the last cycle within about 3 dB of its settled value. The amplitude A of each harmonic of 400 MHz, up to the fifth, gives a sideband of 20 log10(Kv A / (2 fm)) dBc at fm = h x 400 MHz, which is the narrow-band FM result. `ref_spur_dbc` is the highest of the five and `ref_spur_harmonic` says which harmonic gave it.

### Supply path

The ring, the divider, the PFD and the pump share one supply. After the lock form the bench times the ring in the band of 4.0 GHz with vctrl held at the lock point, at the corner's supply and 10 mV either side of it, with the ring bench's deck and step. The supplies of the ring's loads (output buffer, subsampler and first divider cell) move with it. Each point is moved along Kv to the lock vctrl before the line is fitted, so a small lag of vctrl between the points does not count, and the frequency must rise at every step. The slope is `kvdd_ghz_per_v`.

The PFD, pump and bias draw their supply through a meter in the two spur runs, and the amplitude of its 400 MHz component is integrated over the four cycles read on the record's own time points, since the switching spikes are narrower than the grid. The spur netlist holds no `mmd_ext`, so the divider is not run. Its current never flows back into the supply, so its 400 MHz amplitude is at most twice its mean current, and the bench takes that bound at 31.2 uW, the highest power that the mmd bench reads over the corners at 4.0 GHz and modulus 10. The two amplitudes are added as if they were in phase.

The supply impedance is an on-chip decoupling capacitance of 1 nF in parallel with a package inductance of 1 nH. As MOS capacitors at the 10 fF/um2 of the area estimate, 1 nF takes about 0.1 mm2, and 1 nH stands for a few bumps and the package planes or a short bond wire. The pair resonates at 159 MHz, so at 400 MHz the decoupling sets the impedance at 0.47 ohm, and any inductance from 0.5 nH up keeps it within 0.40 to 0.58 ohm. The decoupling must not shrink far, because 200 pF with 1 nH resonates at 356 MHz and gives 9.6 ohm. Series resistance is left out, and it would damp the resonance but change little at 400 MHz. The ripple is the current times that impedance, and `supply_spur_dbc` is 20 log10(Kvdd A / (2 fref)), the narrow-band FM sideband of a ripple of amplitude A at fref. `supply_ripple_limit_mv` is the 400 MHz ripple at which that sideband reaches -35 dBc. Both are estimates from a small-signal supply gain and a stated impedance, not a simulation of the supply network.

## Running the bench

The bench is a signoff command bench. You run it from the project root, for example:

```
signoff sim signoff/bogle.toml spur --corner tt
```

The netlist must hold `pfd`, `chargepump`, `loopfilter`, `bias` and the kit buffer for this bench, and `ring_stage`, `outbuf`, `saff`, `tspc23`, `INVx1_ASAP7_75t_R` and `AND2x2_ASAP7_75t_R` for the ring's lock form and the supply points. The supply points run two at a time after the lock form, and the two spur runs run at the same time, after the two probes. A run took 3.3 CPU-minutes at tt, of which the ring's lock form took 49 CPU seconds and the three supply points about 10.

Every ngspice log is checked for aborted runs, errors and a transient that stopped short, and a missing or garbled record fails the bench. The work folder holds `ring/` with its bench log, `supply/` with the three supply points and their headers, `table.*` and `pump_table.csv` with the pump table, `currents.*` with the static run at the trim, and `probe/`, `probe2/`, `early/` and `late/` with the spur runs and their records (`ripple.txt`).

## Figures

| Figure | Meaning |
|---|---|
| `ref_spur_dbc` | Highest reference sideband over harmonics 1 to 5 of 400 MHz, dBc |
| `ref_spur_harmonic` | The harmonic that gave it |
| `supply_spur_dbc` | Reference sideband through the shared supply at 400 MHz, estimate, dBc |
| `supply_ripple_limit_mv` | 400 MHz supply ripple that would give -35 dBc, mV |
| `kvdd_ghz_per_v` | Ring frequency against its supply at the lock band and vctrl, GHz/V |
| `supply_current_ua` | 400 MHz supply current amplitude, the PFD, pump and bias and the divider's bound, uA |
| `pump_supply_ua` | Its PFD, pump and bias part, measured, uA |
| `divider_supply_ua` | Its divider part, the bound, uA |
| `supply_ohm` | Supply impedance at 400 MHz, ohm |
| `supply_ripple_uv` | 400 MHz supply ripple amplitude, uV |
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

The figures below come from one `signoff sim` run of the bench at tt on the working tree after commit 4cec6db, schematic, whose ring_stage already lacked the local wire loads on its inputs and outputs. The bench has not been run at ss_hot and ff_cold since the supply path was added. The supply figures are estimates.

| Figure | tt |
|---|---|
| `ref_spur_dbc` (harmonic) | -109.2 (1) |
| `spur_h2_dbc` to `spur_h5_dbc` | -121.1, -128.2, -133.2, -137.1 |
| `supply_spur_dbc` | -76.2 |
| `supply_ripple_limit_mv` | 5.48 |
| `kvdd_ghz_per_v` | 2.596 |
| `supply_current_ua` (`pump_supply_ua`, `divider_supply_ua`) | 100.5 (11.4, 89.1) |
| `supply_ohm`, `supply_ripple_uv` | 0.473, 47.5 |
| `ripple_uv` | 7.36 |
| `mismatch_pct` | 0.158 |
| `reset_ps` | 31.1 |
| `offset_ps` | -30.2 |
| `vctrl_dc_na` | 0.33 |
| `kv_ghz_per_v` | 1.178 |
| `cvar_ff` | 128.4 |
| `trim`, `pump_range` | 22, 0 |
| `cpu_s` | 197 |

At 0.69, 0.70 and 0.71 V the ring ran at 3.9734, 4.0001 and 4.0253 GHz with vctrl at 0.2801 V in all three, so its supply gain is 2.2 times Kv. The supply spur at tt lies 41 dB under the -35 dBc of the row, and the divider's bound gives nine tenths of its current. Even the plan's divider budget of 0.8 mW, bounded the same way, would give a ripple of about 1.1 mV and -49 dBc. The margin is set by the ripple limit of about 5.5 mV at 400 MHz, which any other block that draws a 400 MHz current from this supply also uses up, about 11.6 mA through 0.47 ohm.

## What sets the spur

At the balance the ripple comes mainly from the pump's switching charge. It adds about 2.6 fC a cycle at tt, which the static offset (about -30 ps at tt, the divider edge ahead of the reference) removes with a longer down pulse. The two charges cancel in the mean but lie some tens of picoseconds apart, so the ripple on vctrl is a small dipole response, and its harmonics fall about as 1/h. A DC current drawn from vctrl flows all cycle long and is replaced by one pulse, which gives a sawtooth and is far worse for the same charge. For the row's -35 dBc the ripple at 400 MHz would need about 12 mV at the Kv of tt.

## What the bench leaves out

The ring itself is not in the spur runs. Its own pull on vctrl (the varactors' charge as the phases swing) repeats with the ring's cycle, at 4 GHz and its multiples, and so moves the carrier at those offsets and not at 400 MHz. The subsampler is clocked only in calibration and lock checks, so it is off in lock. The divider is fed from the output buffer, and its 400 MHz current reaches the ring through the supply, which the supply path bounds. The varactors are a linear capacitor at the lock point, which holds for a ripple of microvolts. The filter starts with no offset across R1, so a large DC current on vctrl leaves a slow offset still settling in the cycles read (a change of about 5% from one cycle to the next at 1.2 uA). The supply path takes no 400 MHz current from any block beyond the PFD, pump, bias and divider, and no supply network beyond the stated impedance.
