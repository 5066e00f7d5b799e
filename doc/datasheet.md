# BOGLE datasheet

BOGLE is a fractional-N clock PLL for the clock and strobe timing of an LPDDR-class PHY on ASAP7. It makes 3.2 to 4.8 GHz in quadrature (clk_i and clk_q) from a 400 MHz reference at 0.7 V +/-5% and -40 to 105 C. The oscillator is a four-stage pseudo-differential ring with 32 capacitor bands. A charge pump with a 5-bit current trim and a range bit drives a third-order passive loop filter, and a MASH 1-1-1 drives a multi-modulus divider. The loop sets its own gain: eight sense-amplifier flops sample the ring phases at the reference edge, the logic reads the loop's phase response to a known modulus step, fits the loop gain and the filter zero and trims the pump current until the closed-loop bandwidth is 10 MHz. The same fit loads a predistortion filter that shapes set-point hops.

```
 fref ──┬────────► pfd ──up/dn──► chargepump ──► loopfilter ──vctrl──► ring ──ph[7:0]──┬──► outbuf ──► clk_i, clk_q
        │           ▲              ▲ trim[4:0], range, hold             ▲ band[4:0]     │
        │           └── fdiv ◄── mmd ◄── mod[3:0] ◄── MASH ◄── predistortion ◄── set-point
        │                                                                              │
        └────────► subsampler (8 sense-amplifier flops) ◄── ph[7:0] through inverters ──┘
                        │ q[7:0]
                        ▼
     logic: sequencer, band search, calibration, lock detector, registers, MASH, predistortion
     bias (beta multiplier) ──► chargepump, vctrl preset
```

## Pins

The IP is the analog top `pll` (`spice/pll.spice`) and the logic `bogle_digital` (`rtl/bogle_digital.sv`). You connect the pins below. The nets between the two halves (mod, band, trim, range, hold, bias_en, preset, sub_en, q and fdiv) stay inside the IP.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| fref | input | 400 MHz | Reference clock, to the PFD, the subsampler and the logic |
| rst_n | input | asynchronous | Reset of the logic, active low |
| reg_write | input | fref | Register write strobe, one fref cycle |
| reg_address[3:0] | input | fref | Register address |
| reg_write_data[15:0] | input | fref | Register write data |
| reg_read_data[15:0] | output | fref | Read data of reg_address, combinational |
| ready | output | fref | High once the loop is locked and calibrated |
| clk_i, clk_q | output | 3.2 to 4.8 GHz | Quadrature clock outputs, clk_q a quarter period after clk_i |
| vctrl | analog | | Ring control voltage, for observation only |
| vdd, vss | supply | | 0.7 V +/-5% |

## Registers

Every register is 16 bits wide and lives in the fref domain.

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0x0 | CTRL | 0 enable, 1 fractional, 2 predistortion, 3 calibrate, 4 band_override, 5 trim_override | 0x000D |
| 0x1 | NINT | 3:0 integer part of N, held to 8 to 12, staged until the next NFRAC write | 10 |
| 0x2 | NFRAC | 15:0 fraction of N, used only with CTRL.fractional set; the write sends NINT and NFRAC as one set-point | 0 |
| 0x3 | BAND | 4:0 override value, 12:8 band in use (read only) | 16 |
| 0x4 | TRIM | 4:0 override value and trim before calibration, 5 pump range (1 for twice the unit current, 0 for 0.75 of it), 12:8 trim in use and 13 range in use (read only) | 21, range 0 |
| 0x5 | STATUS | 0 locked, 1 loss_of_lock, 2 band_done, 3 cal_done, 4 cal_fail, 5 timed_out, 6 fitted coefficients in use, 11:8 sequencer state | |
| 0x6 | CAL_GAIN | 15:0 fitted loop gain K / 1 MHz, unsigned 8.8 (read only) | |
| 0x7 | CAL_ZERO | 15:0 fitted filter zero / 1 kHz, unsigned 12.4 (read only) | |
| 0x8 | CAL_SLOPE | 15:0 fitted change of K per unit of N / 1 MHz, signed 8.8 (read only) | |

STATUS bits 1 and 5 are sticky and are cleared by writing 1 to them. The loop gain is defined as K = Icp Kv R1 / N, about 40 MHz after trim, and the zero as 1 / (2 pi R1 C1), about 500 kHz at the typical corner.

| State | Sequencer |
|---|---|
| 0 | OFF, CTRL.enable low |
| 1 | BIAS, bias enabled for 256 reference cycles |
| 2 | PRESET, pump held and vctrl connected to the preset |
| 3 | SEARCH, band search at modulus 15 |
| 4 | TARGET, the target modulus loaded with the loop still open |
| 5 | CLOSE, preset released and the pump enabled |
| 6 | LOCK_WAIT, waiting for the lock detector |
| 7 | CALIBRATE, loop gain measured and trimmed |
| 8 | READY |
| 9 | CAL_FAILED, calibration ended at a trim limit; the loop runs at the last trim |

## Bring-up

The loop comes up by itself after reset, with no register write, at N = 10 (4.0 GHz) in integer mode. You release rst_n with fref running. The sequencer enables the bias, holds the pump and connects vctrl to the preset of about 0.25 V, then searches the band. Each trial counts divider edges at modulus 15 over 1024 reference cycles, a 5-bit successive approximation picks the band, and the nearer of the two nearest bands is kept. The preset sits on the straight part of the ring's tuning curves, so the loop locks within half a band step of it, where Kv changes little over a hop. The sequencer then loads the target modulus, releases the preset, enables the pump and waits for the lock detector, which needs four windows of 256 reference cycles within one count of the target.

With CTRL.calibrate set, calibration follows lock. It steps the set-point by 1/16 in fractional mode, down and up in turn about a base within 1/128 of the target, for 512 reference cycles away from the base and 512 back, 16 pairs a side, with the lock phase moved by 1/128 of a cycle after every second pair. It adds the decoded subsampler phase, less the expected ramp, into running sums over fixed windows of each record, reads K and the zero from tables of those sums, sets the trim that brings K to its target, measures again at that trim and loads the predistortion coefficients. The two sides give K at the target and its slope against N, and each later hop takes its coefficients for K at the hop's midpoint. The calibration's clock runs only while it works. The pump current is (10 + trim) times 0.75 or 2 unit currents, set by the pump range. The search starts in the range of TRIM bit 5 and moves to the other range once when its code falls outside 2 to 29, so a ring whose gain is 0.6 to 1.6 times the schematic's still trims to 10 MHz. The fitted values are in CAL_GAIN, CAL_ZERO and CAL_SLOPE. From reset to ready takes 84,131 reference cycles (0.21 ms) in the logic bench at N = 8, 10 and 12 when the calibration measures twice, 4096 cycles of them for the loop to settle at the target after the last step; a calibration that changes the pump range measures a third time. When the trim reaches code 0 or 31 with the fitted bandwidth outside 10 MHz +/-5%, the sequencer stops in CAL_FAILED with STATUS.cal_fail set; the loop stays locked at the last trim, but its bandwidth is not trimmed.

To change the frequency, you write NINT and then NFRAC. The NFRAC write sends both as one set-point. A fraction takes effect only with CTRL.fractional set, which is clear after reset. With it clear, N is NINT alone and set-points bypass the predistortion filter. A hop within the band in use goes through the predistortion filter, which cancels the loop's own response so that the output settles faster than the loop bandwidth alone allows. The shaped set-point peaks at about 3.1 times the hop from its start (up to 4.4 times over the fitted zeros of the corners) and first dips the other way by up to 0.7 times it. A hop whose shaped path, reckoned as 4.5 times the hop beyond its start and 0.75 times it behind, could leave 8.0 to 11.99 is therefore taken with gentle shaping, which cancels only the loop's slow pole-zero tail and never passes the end of the hop. Such a hop settles more slowly. In the logic bench of the sign-off run of commit 4cec6db (model at tt) the mean of 16 hops from 4.746 to 4.796 GHz settles in 152.5 ns, against 72.5 ns from 4.00 to 4.05 GHz. A hop from 3.25 to 3.20 GHz takes vcp to 0.142 V, below the pump's 0.15 V, because the loop locks low in its band at 3.25 GHz and the hop is 1.5%. A set-point outside the band makes the lock detector drop lock, and the sequencer searches the band again, waits for lock and calibrates again before `ready` returns. The band is kept from lock on, and no band spans the whole temperature and supply range. A die that moves from one end of the range to the other after lock leaves its band, and the loop drops lock the same way and has no valid clock for about 0.21 ms while the sequencer searches, locks and calibrates again. You can fix the band or the trim with CTRL.band_override and CTRL.trim_override and the BAND and TRIM registers.

## Performance

The table gives every row of the specification and of the project at every corner it is judged at, with its limit, where its figure comes from, and its margin, once with the wire loads as estimated and once with every wire load doubled (`make wires2`). Since nothing analog is drawn, the doubled loads stand in for the extraction that a drawn layout would give. A schematic figure is an ngspice run of the transistor netlists, a model figure comes from the real-number model with the real logic fitted to the block benches of the same run and corner, and an estimate comes from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient. Rows marked stretch are printed and gate nothing. The corners are tt (0.70 V, 25 C), ss_hot (0.665 V, 105 C, R and C at 1.2 times) and ff_cold (0.735 V, -40 C, R and C at 0.8 times).

<!-- wire-load table: written by tools/wires_table.py from two sign-off runs; do not edit by hand -->
Nominal figures from the sign-off run of commit 1bbe692, doubled wire loads from make wires2 on commit 1bbe692. A margin is the distance to the nearer limit in the row's unit, negative where it is missed.

| Row | Source | Limit | Unit | Corner | Nominal | Margin | Doubled wires | Margin | Change |
|---|---|---|---|---|---|---|---|---|---|
| range_low | schematic | <= 3.2 | GHz | tt | 2.555 | 0.6449 | 2.536 | 0.6639 | -0.019 |
| range_low | schematic | <= 3.2 | GHz | ss_hot | 2.087 | 1.113 | 2.069 | 1.131 | -0.0177 |
| range_low | schematic | <= 3.2 | GHz | ff_cold | 3.018 | 0.1821 | 2.999 | 0.201 | -0.0189 |
| range_high | schematic | >= 4.8 | GHz | tt | 6.386 | 1.586 | 6.213 | 1.413 | -0.173 |
| range_high | schematic | >= 4.8 | GHz | ss_hot | 5.076 | 0.2757 | 4.923 | 0.123 | -0.153 |
| range_high | schematic | >= 4.8 | GHz | ff_cold | 7.771 | 2.971 | 7.589 | 2.789 | -0.182 |
| band_overlap | schematic | >= 3 | % | tt | 4.377 | 1.377 | 4.321 | 1.321 | -0.056 |
| band_overlap | schematic | >= 3 | % | ss_hot | 4.745 | 1.745 | 4.608 | 1.608 | -0.137 |
| band_overlap | schematic | >= 3 | % | ff_cold | 4.349 | 1.349 | 4.317 | 1.317 | -0.032 |
| reference_spur | schematic | <= -35 | dBc | tt | -111.1 | 76.11 | -104.4 | 69.43 | +6.68 |
| reference_spur | schematic | <= -35 | dBc | ss_hot | -107.9 | 72.92 | -105.6 | 70.57 | +2.35 |
| reference_spur | schematic | <= -35 | dBc | ff_cold | -97.8 | 62.8 | -101.1 | 66.08 | -3.28 |
| quadrature_skew | schematic | <= 3 | ps | tt | 1.685 | 1.315 | 1.687 | 1.313 | +0.0013 |
| quadrature_skew | schematic | <= 3 | ps | ss_hot | 1.801 | 1.199 | 1.803 | 1.197 | +0.0023 |
| quadrature_skew | schematic | <= 3 | ps | ff_cold | 1.584 | 1.416 | 1.585 | 1.415 | +0.001 |
| jitter | estimate | <= 4 | ps | tt | 0.905 | 3.095 | 0.9159 | 3.084 | +0.0109 |
| jitter_fractional (stretch) | estimate | <= 15 | ps | tt | 1.219 | 13.78 | 1.232 | 13.77 | +0.0128 |
| bandwidth | model | >= 9, <= 11 | MHz | tt | 10.04 | 0.9566 | 10.02 | 0.9755 | -0.0189 |
| bandwidth | model | >= 9, <= 11 | MHz | ss_hot | 10.03 | 0.9719 | failed |  |  |
| bandwidth | model | >= 9, <= 11 | MHz | ff_cold | 9.924 | 0.9237 | 10.37 | 0.6336 | +0.443 |
| peaking | model | <= 1.5 | dB | tt | 0.7262 | 0.7738 | 0.7329 | 0.7671 | +0.0067 |
| peaking | model | <= 1.5 | dB | ss_hot | 1.361 | 0.139 | failed |  |  |
| peaking | model | <= 1.5 | dB | ff_cold | 0.9086 | 0.5914 | 0.8827 | 0.6173 | -0.026 |
| bandwidth_before_trim (stretch) | model | printed | MHz | tt | 9.453 |  | 10.67 |  | +1.21 |
| bandwidth_before_trim (stretch) | model | printed | MHz | ss_hot | 12.31 |  | failed |  |  |
| bandwidth_before_trim (stretch) | model | printed | MHz | ff_cold | 8.696 |  | 7.563 |  | -1.13 |
| peaking_before_trim (stretch) | model | printed | dB | tt | 0.7289 |  | 0.759 |  | +0.0302 |
| peaking_before_trim (stretch) | model | printed | dB | ss_hot | 2.454 |  | failed |  |  |
| peaking_before_trim (stretch) | model | printed | dB | ff_cold | 0.9786 |  | 1.057 |  | +0.0779 |
| calibration_failure | model | >= 1 |  | tt | 1 | 0 | 1 | 0 | +0 |
| calibration_failure | model | >= 1 |  | ss_hot | 1 | 0 | failed |  |  |
| calibration_failure | model | >= 1 |  | ff_cold | 1 | 0 | 1 | 0 | +0 |
| hop | model | <= 120 | ns | tt | 105 | 15 | 105 | 15 | +0 |
| hop | model | <= 120 | ns | ss_hot | 112.5 | 7.5 | failed |  |  |
| hop | model | <= 120 | ns | ff_cold | 87.5 | 32.5 | 90 | 30 | +2.5 |
| hop_single_run (stretch) | model | printed | ns | tt | 382.5 |  | 1300 |  | +918 |
| hop_single_run (stretch) | model | printed | ns | ss_hot | 170 |  | failed |  |  |
| hop_single_run (stretch) | model | printed | ns | ff_cold | 1900 |  | 1928 |  | +27.5 |
| hop_without_predistortion (stretch) | model | printed | ns | tt | 795 |  | 775 |  | -20 |
| hop_without_predistortion (stretch) | model | printed | ns | ss_hot | 922.5 |  | failed |  |  |
| hop_without_predistortion (stretch) | model | printed | ns | ff_cold | 600 |  | 605 |  | +5 |
| fractional_spur (stretch) | model | <= -40 | dBc | tt | -49.36 | 9.364 | -48.76 | 8.763 | +0.601 |
| fractional_spur (stretch) | model | <= -40 | dBc | ss_hot | -50.34 | 10.34 | failed |  |  |
| fractional_spur (stretch) | model | <= -40 | dBc | ff_cold | -47.35 | 7.346 | -47.47 | 7.473 | -0.128 |
| lock_typical | schematic | >= 1 |  | tt | 1 | 0 | 1 | 0 | +0 |
| lock | schematic | >= 1 |  | tt | 1 | 0 | 1 | 0 | +0 |
| lock | schematic | >= 1 |  | ss_hot | 1 | 0 | 1 | 0 | +0 |
| lock | schematic | >= 1 |  | ff_cold | 1 | 0 | 1 | 0 | +0 |
| model_agreement | schematic | <= 20 | % | tt | 8.02 | 11.98 | 7.96 | 12.04 | -0.06 |
| model_agreement | schematic | <= 20 | % | ss_hot | 21.41 | -1.41 | 24.11 | -4.11 | +2.7 |
| model_agreement | schematic | <= 20 | % | ff_cold | 3.53 | 16.47 | 8.15 | 11.85 | +4.62 |
| power | schematic | <= 20 | mW | tt | 2.282 | 17.72 | 2.271 | 17.73 | -0.0111 |
| logic_bench | logic | <= 0 |  | tt | 0 | 0 | 0 | 0 | +0 |
| logic_cases | logic | >= 8 |  | tt | 35 | 27 | 35 | 27 | +0 |
| reset_known | logic | <= 0 |  | tt | 0 | 0 | 0 | 0 | +0 |
| reset_coverage | logic | >= 100 | % | tt | 100 | 0 | 100 | 0 | +0 |
| route_violations | flow | <= 0 |  | tt | not run |  | not run |  |  |
| setup_slack | flow | >= 0 | ns | tt | not run |  | not run |  |  |
| hold_slack | flow | >= 0 | ns | tt | not run |  | not run |  |  |
| logic_power (stretch) | flow | printed | mW | tt | not run |  | not run |  |  |
| logic_area (stretch) | flow | printed | um2 | tt | not run |  | not run |  |  |
| pump_hold_leak | schematic | <= 50 | nA | tt | 0.3761 | 49.62 | 0.3761 | 49.62 | +0 |
| pump_hold_leak | schematic | <= 50 | nA | ss_hot | 5.212 | 44.79 | 5.212 | 44.79 | +0 |
| pump_hold_leak | schematic | <= 50 | nA | ff_cold | 0.4991 | 49.5 | 0.4991 | 49.5 | +0 |
| vctrl_preset | schematic | >= 0.15, <= 0.5 | V | tt | 0.2525 | 0.1025 | 0.2525 | 0.1025 | +0 |
| vctrl_preset | schematic | >= 0.15, <= 0.5 | V | ss_hot | 0.2393 | 0.0893 | 0.2393 | 0.0893 | +0 |
| vctrl_preset | schematic | >= 0.15, <= 0.5 | V | ff_cold | 0.2655 | 0.1155 | 0.2655 | 0.1155 | +0 |
| pump_mismatch | schematic | <= 5 | % | tt | 0.4313 | 4.569 | 0.4313 | 4.569 | +0 |
| pump_mismatch | schematic | <= 5 | % | ss_hot | 1.555 | 3.445 | 1.555 | 3.445 | +0 |
| pump_mismatch | schematic | <= 5 | % | ff_cold | 0.2561 | 4.744 | 0.2561 | 4.744 | +0 |
| pfd_reset | schematic | >= 25, <= 40 | ps | tt | 29.73 | 4.735 | 32.97 | 7.034 | +3.23 |
| pfd_reset | schematic | >= 25, <= 40 | ps | ss_hot | 34.68 | 5.32 | 38.75 | 1.254 | +4.07 |
| pfd_reset | schematic | >= 25, <= 40 | ps | ff_cold | 26.23 | 1.226 | 28.66 | 3.657 | +2.43 |
| divider_moduli | schematic | >= 12 |  | tt | 12 | 0 | 12 | 0 | +0 |
| divider_moduli | schematic | >= 12 |  | ss_hot | 12 | 0 | 12 | 0 | +0 |
| divider_moduli | schematic | >= 12 |  | ff_cold | 12 | 0 | 12 | 0 | +0 |
| subsampler_codes | schematic | >= 16 |  | tt | 16 | 0 | 16 | 0 | +0 |
| subsampler_codes | schematic | >= 16 |  | ss_hot | 16 | 0 | failed |  |  |
| subsampler_codes | schematic | >= 16 |  | ff_cold | 16 | 0 | 16 | 0 | +0 |
| trim_range_n8 | model | >= 2, <= 29 |  | tt | 5 | 3 | 4 | 2 | -1 |
| trim_range_n8 | model | >= 2, <= 29 |  | ss_hot | 22 | 7 | failed |  |  |
| trim_range_n8 | model | >= 2, <= 29 |  | ff_cold | 8 | 6 | 6 | 4 | -2 |
| trim_range_n10 | model | >= 2, <= 29 |  | tt | 23 | 6 | 19 | 10 | -4 |
| trim_range_n10 | model | >= 2, <= 29 |  | ss_hot | 13 | 11 | failed |  |  |
| trim_range_n10 | model | >= 2, <= 29 |  | ff_cold | 25 | 4 | 5 | 3 | -20 |
| trim_range_n12 | model | >= 2, <= 29 |  | tt | 13 | 11 | 16 | 13 | +3 |
| trim_range_n12 | model | >= 2, <= 29 |  | ss_hot | 13 | 11 | failed |  |  |
| trim_range_n12 | model | >= 2, <= 29 |  | ff_cold | 22 | 7 | 19 | 10 | -3 |
| vctrl_excursion_low | model | >= 0.15 | V | tt | 0.186 | 0.03601 | 0.2068 | 0.05684 | +0.0208 |
| vctrl_excursion_low | model | >= 0.15 | V | ss_hot | 0.2034 | 0.05339 | failed |  |  |
| vctrl_excursion_low | model | >= 0.15 | V | ff_cold | 0.1961 | 0.04605 | 0.2021 | 0.05213 | +0.00608 |
| vctrl_excursion_high | model | <= 0.5 | V | tt | 0.3437 | 0.1563 | 0.3597 | 0.1403 | +0.016 |
| vctrl_excursion_high | model | <= 0.5 | V | ss_hot | 0.322 | 0.178 | failed |  |  |
| vctrl_excursion_high | model | <= 0.5 | V | ff_cold | 0.3613 | 0.1387 | 0.3346 | 0.1654 | -0.0268 |
| robust_calibration | model | <= 0 |  | tt | 0 | 0 | 0 | 0 | +0 |
| robust_bandwidth_low | model | >= 9 | MHz | tt | 9.867 | 0.8674 | 9.968 | 0.9682 | +0.101 |
| robust_bandwidth_high | model | <= 11 | MHz | tt | 10.41 | 0.5898 | 10.17 | 0.8291 | -0.239 |
| robust_peaking | model | <= 1.5 | dB | tt | 0.7355 | 0.7645 | 0.7363 | 0.7637 | +0.000751 |
<!-- end of wire-load table -->

With every wire load doubled, two things break, and both are listed in `signoff/pending`. At ss_hot one subsampler flop no longer switches within -62 to 0 ps of its crossing, so the subsampler bench fails there, and the model bench, which fits the model to the subsampler's short form of the same run, gives no model figure at ss_hot (`wires2`). The model's agreement with the transistors at ss_hot reads 24.1%, against 21.4% with the loads as estimated, and misses 20% either way (`bogle:spec:model_agreement`). Every other row holds at every corner. The PFD reset pulse stays at 38.8 ps at ss_hot, the calibration at ff_cold stays inside the pump's compliance, the skew bench finds 4.8 GHz at ss_hot in band 0, and the hop settles in 105 and 90 ns at tt and ff_cold.

### Calibration

The calibration's own figures from the model bench of the sign-off run of commit 4cec6db, which the wire-load table above does not hold yet. The errors are fitted against true values, with the true loop gain K = Icp Kv R1 / N taken at the lock vctrl of each N in the band in use. The flip-flop count comes from the logic_size bench of the same run (Yosys, before mapping). The model and logic benches make the calibration tables for the varactor load and capacitor scale that the fit measures at the corner. A chip carries only the committed tables, made for 140 fF at nominal passives, so the calibration and hop figures given here are not those of the shipped logic at ss_hot and ff_cold. With the committed tables the fitted gain misses its 2% row at ss_hot, and the hop settles more slowly there.

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Gain error at N = 8, 10, 12 (%) | within 2 | +0.33, +0.18, +0.04 | +0.56, -0.45, +0.42 | -0.20, +0.52, +1.17 |
| Zero error at N = 8, 10, 12 (%) | within 2 | -0.24, +0.22, -0.39 | -0.02, -0.38, +0.30 | +0.80, -0.21, -0.27 |
| Gain at the midpoint of the 4.00 to 4.05 GHz hop, fitted and true (MHz) | within 2% | 37.46, 37.36 | 39.88, 40.18 | 39.45, 38.93 |
| Fitted change of K per unit of N (MHz) | | -44.8 | -26.8 | -22.1 |
| Hop 4.00 to 4.05 GHz (ns) | at most 120 | 72.5 | 75.0 | 72.5 |
| Calibration flip-flops | at most 2,000 | 1707 | | |

## Area

Nothing analog is drawn, so the analog area below is an estimate from the netlists by `tools/area_estimate.py` (run on the netlists of commit 1bbe692). A device of n fins is taken as n + 2 fin pitches (27 nm) by two poly pitches (54 nm), doubled for wiring and wells, the loop-filter capacitors as MOS capacitors of 10 fF/um2, and the resistors at 2 um2 a kOhm, since ASAP7 has no resistor or capacitor device. Wire-load capacitors are left out.

| Block | Devices | Fins | Capacitors (pF) | Resistors (kOhm) | Area, estimate (um2) |
|---|---|---|---|---|---|
| pfd | 35 | 149 | 0.02 | 700 | 1403 |
| chargepump | 74 | 911 | 1.00 | | 106 |
| loopfilter | | | 82.0 | 12 | 8224 |
| bias | 26 | 110 | | 53 | 107 |
| ring | 128 | 25,840 | | | 152 |
| outbuf | 24 | 176 | | | 1 |
| mmd | 269 | 505 | | | 6 |
| subsampler | 174 | 318 | | | 4 |
| analog in all | | | | | 10004 |

The loop filter's 80 pF takes four fifths of the analog area. The PFD's starve-bias divider (504 and 196 kOhm) is the next largest item and could be replaced by a stack of diode-connected devices of a few um2. The logic's area comes from the OpenROAD flow, which is not built yet.

## Plots

The tuning curves come from the ring bench at tt, the lock transient from the settling run of the loop bench at tt (transistor PFD, pump, filter and bias, with a ring fitted to the ring bench), and the phase noise from the noise bench at tt (estimate), all of the sign-off run of commit 1bbe692.

![Ring tuning at tt](plots/tuning_tt.png)

![Lock transient at tt](plots/lock_tt.png)

![Phase noise by source at tt, estimate](plots/noise_tt.png)

## Changes from the DECT design

BOGLE takes its loop-gain calibration from a DECT transmit loop, which measured the gain of its loop by subsampling an LC oscillator at the reference and trimmed it by the pump current (Sappok, doctoral thesis, RWTH Aachen, 2008, abstract). Four things differ.

ASAP7 has no inductor, so a ring replaces the LC oscillator. The free-running ring reads about -90 dBc/Hz at 1 MHz from 4.0 GHz (noise bench at tt, estimate), far noisier than a tank, so the loop bandwidth of 10 MHz does the work of suppressing it. In lock the ring still gives four fifths of the 0.90 ps of integrated jitter (noise bench of the sign-off run of commit 1bbe692, estimate).

The ring's gain spreads far more over process and temperature than an LC tank's. Its range is set by 32 capacitor bands chosen by band search at start-up, so that the ring works over a narrow stretch of vctrl on the straight part of its tuning curves at every corner, and the calibration trims the remaining spread of Kv with the pump's current, whose range bit lets it absorb a ring gain from 0.6 to 1.6 times the schematic's.

A PHY clock carries no transmit data. The predistortion filter instead shapes set-point hops within a band, from 4.00 to 4.05 GHz for example, which a PHY uses to move between data rates without relocking.

Fractional mode costs jitter. The MASH 1-1-1 moves the modulus every reference cycle, and its shaped quantization noise rises towards half the reference frequency, where the loop filters it only by its upper poles. At N = 10.125 the jitter rises from 0.90 to 1.22 ps at tt (noise bench of the same run, estimate), and the MASH gives 46% of it.

## Later work

Spread-spectrum clocking through the predistorted path is later work: a triangular set-point profile through the same filter would give a spread whose shape does not depend on the loop's bandwidth.
