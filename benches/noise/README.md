# Noise bench

The noise bench estimates the integrated jitter of the locked loop at 4.0 GHz from the ring's impulse sensitivity function (ISF) and the device noise of the ring, the charge pump, the bias cell and the loop filter, each taken through the loop at the corner's trim. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure of this bench is an estimate from simulated sensitivities and device noise on the schematic. The reference is taken as noiseless. The bench feeds the specification's jitter row (`noise.jitter_ps`, at most 4 ps rms from 10 kHz to 200 MHz, integer mode at 4.0 GHz, typical) and the stretch row for fractional mode (`noise.jitter_frac_ps`, at most 15 ps at N = 10.125).

## How the bench works

The bench first runs the ring bench's lock form and the pump bench's short form through `measure_blocks` of the loop bench, and chooses the trim and the pump's range with the loop bench's `trim_for`, so the noise bench and the loop bench describe the same loop. The ring's lock form gives the band and vctrl of 4.0 GHz, Kv there and the varactor capacitance on vctrl. The pump's short form gives the pump table and the PFD reset pulse. The filter's R1, C1, C2, R3 and C3 are read from the netlist at the corner's `rscale` and `cscale` (`filter_passives` of the model fit).

### Impulse sensitivity

The ring runs free at the band and vctrl of 4.0 GHz, with vctrl held by a source, and carries the loads of its phase nodes: the output buffer and the subsampler's eight isolation inverters. The flops behind those inverters and the first divider cell are left out, because they load no phase node and would double the cost of every cycle. Without them the ring's frequency moves by about 0.01% at tt.

A warm-up run of six cycles gives the edges of ph0. The bench then places 28 triangular charge kicks of 1 fC, 4 ps wide, seven on the positive output of each stage (ph0 to ph3), at 28 phases spread evenly over the node's own cycle, and one kick of 2 fC on ph0 at the phase of the first. Kicks lie at least 1.75 cycles apart. Two transients of about 60 cycles run at the same time with 100 steps a cycle: the kicked run and a reference run whose kick sources have the same breakpoints at zero current. The edges of the two runs are then identical up to the first kick. Breakpoints that differ between the runs moved the edges by 13 fs, 7% of a kick's effect, so they must not differ.

Every rising and falling crossing of half the supply on all eight phases is compared between the runs. A kick's shift is the mean shift of the edges from one cycle after it to a tenth of a cycle before the next kick, less the shift before it. The guard keeps out an edge that the next kick has already moved in part. The ISF at the kick's phase is -2 pi times that shift over the period and the kick's charge, in rad/C, so a kick that brings the later edges forward is a positive phase. The phase is counted from the kicked node's own rising crossing in the reference run. All four stages are taken as one node function, interpolated onto 32 equal phase steps.

The kick of 2 fC must move the edges by twice the shift of the 1 fC kick at the same phase, within 10%, else the bench fails. At 100 steps a cycle the ISF's rms and mean agree with a run at 200 steps within 0.3% and 4%, and the ring's phase noise at 1 MHz within 0.02 dB (tt).

### Device noise of the ring

The device noise is read with `.noise` at 32 bias points over the last whole cycle of ph0 in the reference run. At each point every phase node is held at its voltage of that instant by a source, so each device sees its own bias of that instant, and the noise current into ph0 is the current of its source, read through a current-controlled voltage source of 1 ohm. The sweep runs from 10 kHz to 1 GHz with ten points a decade, with `.options sparse` because KLU breaks `.noise`. ngspice reports each device's flicker part (`_1overf`) on its own, so each device of the ph0 stage keeps its own flicker noise over the cycle, and the rest of the noise current at 10 MHz is taken as white. ngspice keeps those vectors only when the `noise` command is given a summary count (the trailing 1), and writing them fails without it. At one bias point (tt) the white level at 4 GHz is within 1% of that at 10 MHz, and 7% above it at 12 GHz, so the white noise near the first harmonics is close to the level used.

The ring's phase noise follows the usual ISF formulation, with the noise's own modulation over the cycle:

| Part | One-sided phase spectrum S_phi(f) |
|---|---|
| white | 8 mean(Gamma^2 S_white) / (2 pi f)^2 |
| flicker | 8 sum over devices of mean(Gamma sqrt(S_flicker(f)))^2 / (2 pi f)^2 |

Gamma is the ISF in rad/C and the means run over the 32 phases. Every one of the eight phase nodes carries the same noise, shifted by its eighth of a cycle, so ph0 is counted eight times. Devices add in power, because their noise is uncorrelated. Where the flicker of one device is large while the ISF is positive and that of another while it is negative, both still count.

### Pump, bias and filter noise

The pump and the bias cell are run with vcp held at the lock point, the trim and range set, and the register levels through kit buffers. An operating point with up alone and with down alone gives the pump current at the trim. `.noise` of the current into vcp is read once with up and down both asserted and once with both off. In lock both currents flow for about the PFD's reset pulse each reference cycle, a share d of the cycle (the pump bench's `reset_ps` times 400 MHz, 1.3% at tt), and the off-state noise flows for the rest. White noise gated that way folds down from far above the reference, so its mean spectrum is d times the on-state floor. Slow noise keeps its value through each short pulse, so the pump passes a charge of d times it each cycle and its spectrum at low offsets is d squared times the on-state level. The bench therefore takes the on-state spectrum's lowest level as its white floor and weights it by d, and weights the flicker above that floor, below the floor's frequency, by d squared. Above the floor's frequency the spectrum rises again from fast coupling, which is not slow noise, so it is weighted by d. The off-state noise is split the same way with 1 - d. The static phase offset of the loop, which keeps one current on for about 30 ps longer at tt, is not added. Doubling d would double the pump's white part and quadruple its flicker, which at tt takes the pump's share from 3.7 to 7.2%.

The loop filter is run with the varactor capacitance on vctrl and vcp left open, as the pump leaves it between pulses, and `.noise` gives the open-loop noise voltage of R1 and R3 on vctrl.

### Loop and budget

The open-loop gain is G(f) = Icp Z(f) Kv / (j 2 pi f N), continuous in time, with Kv in Hz/V, Z the filter's transimpedance from vcp to vctrl and the varactor capacitance added to C3. The PFD samples once every 2.5 ns, which the continuous form leaves out. That adds about 3 degrees of phase lag at the crossover near 6 MHz. Each source reaches the output as follows (one-sided S_phi).

| Source | Output phase noise |
|---|---|
| ring | S_ring / abs(1 + G)^2 |
| pump and bias | S_i (2 pi N / Icp)^2 abs(G / (1 + G))^2 |
| loop filter | S_v (Kv / f)^2 / abs(1 + G)^2 |
| MASH 1-1-1 (fractional mode), white estimate | 2 (2 pi)^2 / (12 fref) (2 sin(pi f / fref))^4 abs(G / (1 + G))^2 |

The jitter is sqrt(integral of S_phi) / (2 pi f0) over 10 kHz to 200 MHz, with each segment between frequencies integrated as a power law. Integer mode is N = 10 at 4.0 GHz with the MASH off. Fractional mode is N = 10.125 at 4.05 GHz with the same trim and the ring's noise of 4.0 GHz. The reference, the PFD, the divider and the output buffer are left out of both.

The white form is kept for comparison only. Fractional mode takes the MASH's bit-exact sequence instead, since a fraction such as 1/8 repeats every 16 cycles without dither and leaves lines where the white form assumes a smooth floor. The model's jitter estimate (`mash_figures`) runs the arithmetic of `bogle_mash` (16-bit accumulators, output -3 to +4, the dither LFSR of the first accumulator included) for 131,072 cycles from cleared accumulators, as the logic starts fractional mode. That record holds whole periods of every 16-bit fraction without dither. The divider's phase error is the running sum of the modulus offset from its long-run mean, in output cycles, and each line of its flat-top spectrum reaches the output as 2 pi abs(G / (1 + G)) times its amplitude. The line powers between 10 kHz and 200 MHz, less the window's noise bandwidth of 3.77 bins, give the MASH jitter, and it adds in power to the ring, pump and filter for `jitter_frac_ps`. The largest line in that band is printed as a single sideband in dBc of the 4.05 GHz carrier.

## Running the bench

The bench is a signoff command bench. You run it from the project root, for example:

```
signoff sim signoff/bogle.toml noise --corner tt --out /tmp/noise-tt
```

The netlist must hold the cells of the ring's lock form and the pump's short form. The rows are at tt, and the bench runs at any corner it is given. Every ngspice log is checked for aborted runs, errors and a transient that stopped short, and a missing or garbled record fails the bench. The work folder holds `ring/` and `pump/` with the block benches, `warmup/`, `reference/` and `kicked/` with the ring transients, `device/` with one raw file of noise a bias point, `pump/pump.*` and `filter/` with the pump and filter noise runs, and `noise_spectrum.csv` with every spectrum as L (dBc/Hz).

You draw the plot of phase noise by source from that file:

```
python3 benches/noise/plot_noise.py /tmp/noise-tt/spec/noise/tt/noise_spectrum.csv --out doc/plots/noise_tt.png \
  --title "Phase noise by source at tt, estimate, noise bench of ..."
```

## Figures

| Figure | Meaning |
|---|---|
| `jitter_ps` | Integrated jitter from 10 kHz to 200 MHz, integer mode at 4.0 GHz, ps rms |
| `jitter_frac_ps` | The same in fractional mode at N = 10.125, with the bit-exact MASH, ps rms |
| `jitter_frac_white_ps` | The same with the white MASH estimate in its place, ps rms |
| `mash_jitter_ps`, `mash_white_jitter_ps` | The MASH's own jitter at N = 10.125, bit-exact and white, ps rms |
| `frac_tone_dbc`, `frac_tone_mhz` | Largest line of the bit-exact MASH at the output between 10 kHz and 200 MHz, dBc, and its offset, MHz |
| `share_ring_pct`, `share_pump_pct`, `share_filter_pct` | Each source's share of the integrated phase noise in integer mode, % |
| `frac_share_ring_pct` to `frac_share_mash_pct` | The same in fractional mode, % |
| `ring_pn_1mhz_dbc` | The free-running ring's L at 1 MHz, dBc/Hz |
| `pn_1mhz_dbc` | The locked loop's L at 1 MHz, integer mode, dBc/Hz |
| `ring_white_share_pct` | Share of white noise in the ring's L at 1 MHz, % |
| `jitter_free_ring_ps` | Jitter of the free-running ring over the same band, which a loop without feedback would give, ps |
| `isf_rms_rad_per_fc`, `isf_mean_rad_per_fc` | rms and mean of the ISF, rad/fC |
| `isf_linearity_pct` | Shift of the 2 fC kick against twice that of the 1 fC kick, % |
| `isf_ring_ghz` | Frequency of the free-running ring in the kick runs, GHz |
| `loop_bw_mhz` | Closed-loop -3 dB frequency of the loop used, MHz |
| `trim`, `pump_range`, `icp_ua`, `kv_ghz_per_v` | Trim, pump range (0 low, 1 high), pump current at them, and Kv at 4.0 GHz |
| `pump_duty_pct` | Share of the cycle in which the pump noise acts, % |
| `cpu_s` | CPU seconds of the bench and every process it started |

## Results

The figures below come from one `signoff sim` run of the bench at each corner on the working tree after commit 2e580aa, schematic, all of them estimates. At ff_cold the pump bench's short form found no operating point in its first static pass, which runs source stepping alone, and stopped the bench. The ff_cold column comes from a run in which that pass kept the default gmin stepping.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `jitter_ps` | 0.909 | 1.233 | 0.699 |
| `jitter_frac_ps` | 1.228 | 1.351 | 1.458 |
| `share_ring_pct`, `share_pump_pct`, `share_filter_pct` | 80.2, 5.2, 14.6 | 76.0, 5.2, 18.9 | 74.8, 6.6, 18.6 |
| `frac_share_mash_pct` | 45.8 | 17.9 | 77.3 |
| `ring_pn_1mhz_dbc` | -90.2 | -89.1 | -91.6 |
| `pn_1mhz_dbc` | -105.9 | -104.3 | -108.0 |
| `ring_white_share_pct` | 40.9 | 52.6 | 31.7 |
| `jitter_free_ring_ps` | 94.9 | 97.7 | 86.8 |
| `isf_rms_rad_per_fc`, `isf_mean_rad_per_fc` | 0.00544, -0.00048 | 0.00766, -0.00038 | 0.00380, -0.00049 |
| `isf_linearity_pct` | -1.57 | -2.73 | -1.73 |
| `loop_bw_mhz` | 10.17 | 10.17 | 9.81 |
| `trim`, `icp_ua`, `kv_ghz_per_v` | 15, 89.2, 1.146 | 7, 63.3, 1.403 | 16, 98.1, 1.285 |
| `pump_duty_pct` | 1.26 | 1.49 | 1.10 |
| `cpu_s` | 203 | 201 | 225 |

At tt in the sign-off run of commit 4cec6db (schematic, estimate), with the MASH dithered, `jitter_frac_ps` reads 1.221 ps against 1.219 ps with the white MASH, `mash_jitter_ps` 0.827 ps against 0.822 ps, and the largest line is -63.6 dBc at 15.9 MHz, at 3 kHz resolution. The same loop without the dither gives 0.948 ps and lines of -38.0 dBc at 50 MHz and -39.5 dBc at 25 MHz at N = 10.125, and -36.2 dBc at 25 MHz at N = 10.0625. The dither's own bit reaches the modulus unshaped and adds 13 fs.

At tt on the working tree after commit 4cec6db (schematic, estimate, with a ring_stage that already lacked the local wire loads on its inputs and outputs), with the pump's flicker weighted by the square of its share of the cycle, `jitter_ps` reads 0.907 ps, against 0.908 ps with the flicker weighted by the share itself, and the pump's share falls from 3.9 to 3.7%. `jitter_frac_ps` reads 1.226 ps with either weighting. The loop there has trim 22 in range 0, 86.7 uA and `pump_duty_pct` 1.19, and the bench took 155 CPU seconds. At 10 kHz the on-state noise is 13.5 times its floor. Weighted by the share squared, its flicker there adds 15% to the gated floor, where weighted by the share it added 12.5 times the floor.

The ring sets the jitter in integer mode, and flicker noise of its main inverters gives 47 to 68% of the free-running ring's phase noise at 1 MHz. Only below about 13 kHz does the pump's noise lie above the ring's, and there it is mostly the pump's white floor, since its flicker passes at the square of its share of the cycle. The loop filter comes closest to the ring between 1 and 5 MHz. In fractional mode the MASH adds its noise between about 10 and 100 MHz, where the loop filters it too little. A loop without feedback would give the free-running ring's 87 to 98 ps, far above the limit.

![Phase noise by source at tt](../../doc/plots/noise_tt.png)
