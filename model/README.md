# Real-number model

The model is the logic of BOGLE (`rtl/bogle_digital.sv`) wrapped in real-number SystemVerilog models of the PFD and pump, the loop filter, the ring, the divider and the subsampler. It runs in Verilator (`--binary --timing`) with a time precision of 1 fs. Nothing in it has a time step. The loop filter is advanced exactly from one pump edge to the next in modal form, the ring phase is the integral of the fitted tuning curve over vctrl(t), and every divider edge and subsampler decision is placed at the instant that the integrated phase gives. A constant vctrl therefore gives the fitted frequency to well within 1 ppm on every single divider period.

| File | Contents |
|---|---|
| `bogle_model.sv` | Top: the logic, the event loop, scenario commands, range checks and the log |
| `bogle_model_filter.sv` | Loop filter (C1 top, vcp, vctrl) with the varactor load and a DC current into vctrl |
| `bogle_model_ring.sv` | Tuning curve of each band and the phase integral, with the solver for a phase target |
| `bogle_model_pump.sv` | Tri-state PFD with its reset pulse, and the pump, (a0 + a1 trim) uA on each side in each range with a slope in vcp |
| `bogle_model_divider.sv` | Divider: falls at half its modulus, samples the next modulus one ring cycle before it rises |
| `bogle_model_subsampler.sv` | Eight flops that read the ring phases `offset_ps` after each reference edge and show the word `decision_delay_ps` after it |
| `bogle_model_config.sv` | Reader for the `name = value` configuration |
| `bogle_digital_stand_in.sv` | Small stand-in with the port list of `bogle_digital`: preset, then a closed loop on the BAND and TRIM registers, with no band search, calibration or predistortion |
| `fit.py` | Fit of the parameters at one corner from the short block benches |
| `bench.py` | Model bench: builds the model, runs its scenarios and measures its figures |

## Fitting the parameters

`fit.py` reads the short forms of the ring, pump and subsampler benches of one corner and writes a parameter file of `name = value` lines:

```
python3 model/fit.py --ring RING --pump PUMP --subsampler SUBSAMPLER --output params.txt
```

The loop bench fits the model for its comparison with the transistor run from the ring's lock form and the pump alone, with `--lock-only` in place of `--subsampler`. That fit holds the 4.0 GHz band and its lock point only, and it serves the step response, which runs without the logic and reads no subsampler word.

Each folder holds that bench's printed figures in `bench.log`, with `ring_tuning.csv` in the ring folder and `pump_table.csv` in the pump folder. The corner's `rscale` and `cscale` come from `$SIGNOFF_RSCALE` and `$SIGNOFF_CSCALE` unless you give `--rscale` and `--cscale`. A missing file, a missing figure or a figure that is not a number stops the fit, and so does a fitted Kv more than 25% from the ring bench's own, or a code step of the pump more than 20% from 0.75 or 2 times `iu_ua` in the low or the high range.

| Parameters | Source |
|---|---|
| `ring_band<b>_c0` to `_c3` | Cubic in (vctrl - 0.325 V) through every point of band b (lower degree for fewer points). A band read at one vctrl takes the nearest fitted curve, scaled through that point. |
| `band_4g`, `vctrl_4g`, `kv_ghz_per_v`, `band_3g2`, `band_4g8` | Ring bench, with vctrl and Kv at 4.0 GHz taken from the fitted curve |
| `vctrl_leak_na`, `cvar_ff` | Ring bench: current drawn out of vctrl, and the varactor capacitance on vctrl |
| `pump_up_a0_ua`, `pump_up_a1_ua`, `pump_up_high_a0_ua`, `pump_up_high_a1_ua`, and the same for down | Straight line through `icp_up_code<n>_range<r>_ua` and `icp_dn_code<n>_range<r>_ua` at codes 4, 13 and 22, for the low (r = 0) and the high (r = 1) pump range |
| `pump_up_slope_per_v`, `pump_down_slope_per_v`, `pump_vcp_reference_v` | Relative slope in vcp from the codes and ranges that `pump_table.csv` sweeps in vcp (none in the short form, which gives a slope of zero), about the vcp at which the per-code figures were read |
| `iu_ua`, `mismatch_pct`, `reset_ps`, `vpreset_v` | Pump bench |
| `decision_delay_ps`, `offset_ps` | Subsampler bench: delay from the reference edge to a changing q, and shift of the sampling instant from the reference edge |
| `r1_ohm`, `c1_f`, `c2_f`, `r3_ohm`, `c3_f` | 4 kOhm, 80 pF, 1.5 pF, 8 kOhm and 0.5 pF scaled by the corner |

Bands that the benches did not read are filled in by the bench script. Between two read bands, 1/f^2 is taken as linear in the band code, since the band capacitance is. Beyond them, the frequency ratio per code of the two outermost read bands is kept. Band search visits such bands, but the loop locks only in read ones.

## Running the model bench

```
python3 model/bench.py params.txt WORK
```

The script first writes the calibration's tables for the varactor load and capacitor scale of the fitted parameters into `WORK/tables` with `rtl/gen/calibration_tables.py`, in place of the committed ones, then builds the model in `WORK/obj` against `rtl/bogle_digital.sv` when that file exists (set `BOGLE_MODEL_LOGIC=stand-in` to force the stand-in), runs the scenarios below, prints one `name = value` line per figure and exits non-zero if any scenario failed. Every scenario starts from reset, so the sequencer searches the band, closes the loop and calibrates before anything is measured. With the stand-in, the script writes the band and trim overrides in place of band search and calibration, so the trim and calibration figures are then those of the reset trim.

| Figure | Scenario and measurement |
|---|---|
| `bw_mhz`, `peaking_db` | After calibration at N = 10 in integer mode, a reference step of 10 ps. The output delay at the next 2048 reference edges is differenced and transformed into the closed-loop response, whose -3 dB frequency and peak are read. |
| `bw_untrimmed_mhz`, `peaking_untrimmed_db`, `trim_untrimmed` | The same with CTRL.calibrate cleared, at the reset trim |
| `trim`, `trim_n10`, `trim_n8`, `trim_n12` | Trim in use after calibration at N = 10, 8 and 12 |
| `range_n10`, `range_n8`, `range_n12` | Pump range in use after calibration, 1 for the high range |
| `band_n<N>`, `vctrl_lock_n<N>` | Band in use and the mean vctrl over 256 cycles in lock at N = 8, 10 and 12 |
| `vctrl_cal_low_n<N>`, `vctrl_cal_high_n<N>` | Lowest and highest vctrl at the reference edges while the subsampler ran during calibration |
| `vctrl_hop_low_n<N>`, `vctrl_hop_high_n<N>` | Lowest and highest vctrl over a 1.25% hop with predistortion on (8 to 8.1, 10 to 9.875 and the sixteen hops to 10.125, 12 to 11.85) |
| `vctrl_low_v`, `vctrl_high_v` | The extremes of all the vctrl figures above |
| `gain_fitted_mhz`, `zero_fitted_khz` | CAL_GAIN / 256 and CAL_ZERO / 16 |
| `gain_error_n<N>_pct`, `zero_error_n<N>_pct` | Fitted against true gain and zero after calibration at N = 8, 10 and 12, with the true K taken at the lock vctrl of N in the band in use |
| `gain_error_pct`, `zero_error_pct` | The largest magnitudes of those over N = 8, 10 and 12 |
| `gain_mid_fitted_mhz`, `gain_mid_true_mhz`, `gain_mid_error_pct` | K at N = 10.0625, the midpoint of the hop to 10.125, from CAL_GAIN and CAL_SLOPE and from the parameters at the lock vctrl of 10.0625 |
| `gain_slope_fitted_mhz` | CAL_SLOPE / 256, the fitted change of K per unit of N |
| `gain_true_mhz`, `zero_true_khz` | K = Icp Kv R1 / N at the chosen trim and the 4.0 GHz vctrl of the band in use, and 1 / (2 pi R1 C1), from the parameters |
| `gain_true_step_mhz` | The same K with Kv the mean slope over the calibration step from N = 10 + 1/32 to 10 - 1/32, which the calibration sees on a curved tuning curve |
| `hop_ns`, `hop_single_ns` | Sixteen hops from 10 + j/65536 (j = 1 to 16, so each starts from its own MASH state) to 10.125 through NINT and NFRAC writes, predistortion on. Frequency is read on sliding 16-cycle gates at their centres. `hop_ns` is the time from the request to the last reading of the mean over the 16 hops that lies outside 100 ppm of 4.05 GHz, and `hop_single_ns` the worst single hop. |
| `hop_nopd_ns` | The same sixteen hops with predistortion off |
| `frac_spur_dbc` | Largest sideband of the output phase over 4096 cycles at N = 10 + 1/256, 1/64, 1/16 and 1/8, with a flat-top window, each record entered from integer mode so that the modulator starts from its cleared state. With the MASH dithered the figure is the highest bin of the floor. `frac_spur_n` and `frac_spur_offset_mhz` say where it was found. |
| `cal_fail_flagged` | 1 if STATUS.cal_fail is set in a run with the pump unit current scaled by 0.15, where trim 31 of the high range cannot reach 10 MHz |
| `ring_low_*`, `ring_high_*`, `pump_low_*`, `pump_high_*` | With `--robustness` (the loop bench passes it at tt): calibration at N = 10 with every band's slope scaled by 0.6 or 1.6 about the search voltage, or the pump unit scaled by 0.7 or 1.3, then the bandwidth and peaking as above, and the trim and range chosen |
| `robust_bw_low_mhz`, `robust_bw_high_mhz`, `robust_peaking_db`, `robust_cal_failures` | Lowest and highest bandwidth, highest peaking and the number of calibrations that reported failure over those four cases |
| `creep_error_ps`, `creep_ps_per_cycle`, `creep_ppm` | Without the logic, 4.0 GHz at the calibrated trim from a 50 ps phase error with every filter node at the 4.0 GHz vctrl: PFD error, its slope and the frequency error at 250 ns |
| `cpu_s` | CPU seconds of the script and the model runs |

You can import the script and call `model_bench(params, folder)` to get the figures as a dictionary.

## Checks inside the model

The model writes each failed check to its log, and the bench fails a scenario with any of them.

| Check | When |
|---|---|
| Band changes only while hold is high, before and after the change | always |
| Modulus within 4 to 15 | every divider cycle |
| Modulus of 5 or more | hold low |
| Mean modulus over 64 cycles within 8.0 - 4/64 to 11.99 + 4/64 | hold low |
| `modulator_input` of the logic within 8.0 to 11.99, and the predistorted value ahead of the clamp that holds it | hold low and the MASH running, when the logic top has these signals |
| vctrl and vcp within 0.15 to 0.5 V | hold low, from 1024 reference cycles after the loop closes |

The pump model has no compliance limit, so vctrl and vcp are only logged during the first 1024 cycles of acquisition (the extremes are written to the log) and checked after that. The vctrl preset is applied as an ideal switch: while `preset` is high every filter node sits at `vpreset_v`.

## Phase step for the loop bench

`step_response(params, trim, pre_error_ps, offset_ppm, step_ps, cycles, folder)` runs the loop without the logic at N = 10 in band `band_4g`, built with the stand-in in place of `bogle_digital`, which it bypasses. It starts at the transistor run's own pre-step PFD error and frequency offset: a DC current into vctrl is chosen that holds that error, and the filter starts in the periodic steady state of that error with its mean vctrl at the offset frequency. The reference is delayed by `step_ps` at a known edge. The function returns the PFD error (divider edge minus reference edge, in ps) of the last cycle before the step and of each of the `cycles` cycles from the step's own cycle on. `model_error_pct(measured, modelled)` compares two such lists: the largest difference of the change from the pre-step value, in percent of the model's correction at the last cycle (its change there less its change in the step's cycle).
