# Hop from 4.00 to 4.05 GHz

The hop row asks for settling to 100 ppm of 4.05 GHz within 120 ns, read on the mean frequency of 16 MASH start states on a 40 ns gate. Every figure below comes from the model with the real logic.

## Attempt 1: inverse of the dominant second-order loop (superseded)

The predistortion filter inverted a continuous second-order loop (gain and zero) and shaped the step with a 25 MHz third-order target. Its coefficients were those of the nominal loop until the calibration loaded the fitted ones.

| Run | hop_ns | hop_single_ns | hop_nopd_ns |
|---|---|---|---|
| Model bench, tt, fitted to the block benches | 255 | 433 | 813 |
| Model bench, ss_hot | 248 | 488 | 1003 |
| Model bench, ff_cold | 385 | 1570 | 618 |
| Logic bench `hop_predistortion`, typical figures | 190 | | |

With the exact gain and zero the same filter still needed 170 ns in a linear check, because C2 and R3 with C3 and the varactor turn the fast closed-loop pair complex (about -5.6 +/- j6.7 MHz at tt), which leaves a 3000 ppm overshoot at 60 to 80 ns.

## Attempt 2: zeros on the closed-loop poles of the sampled loop (superseded)

The first section of the filter now puts its zeros on the fast closed-loop pair of the sampled loop over the 25 MHz pole pair, and the second puts a zero on the slow closed-loop pole over the loop zero and a 25 MHz real pole. The six fields are loaded from tables over the fitted zero, with slopes against the fitted gain. The calibration also measures and fits a second time at the chosen trim, so the gain is that of the trim in use. The predistorted step now peaks at 3.1 times the step.

| Run | hop_ns | hop_single_ns | hop_nopd_ns |
|---|---|---|---|
| Logic bench `hop_predistortion`, typical figures, varactor of 250 fF in the calibration's tables | 70 | 362.5 | |
| Model bench, tt, fitted to the block benches of that run | 227.5 | 547.5 | 805 |

At tt the fitted gain read 39.2 MHz against 37.6 MHz at the lock point and 38.7 MHz over the calibration's down step. The ring's tuning curve in the band used bends by about 14% in Kv over the 45 mV that the hop moves vctrl, so the loop that the predistortion was fitted to at 4.0 GHz is not the loop at 4.05 GHz.

## Attempt 3: varactor constant from the ring bench (superseded)

The calibration's tables take the varactor load on vctrl as 250 fF, a typical estimate, while the ring's short bench measures 126 fF at tt (119 fF at ss_hot and 166 fF at ff_cold). With the tables regenerated for 126 fF the model bench at tt gave hop_ns 237.5 ns (hop_single_ns 592.5 ns, bandwidth 9.40 MHz), no better than with 250 fF, and the calibration's unit testbench then chose trim 10 where its reference expects 11 in one case. The tables were returned to 250 fF. The likely limit is the bend of the ring's tuning curve between 4.0 and 4.05 GHz (its fitted Kv falls by about 14% over the 45 mV of the hop at tt), which neither constant addresses. This was analysed from the fitted curve, not shown by a run with a straight curve.

## After the third attempt: the calibration's step straddles the target (superseded)

No fourth attempt was made at the hop itself. The calibration's two levels now lie half a step either side of the target, so the fitted gain reads within 1% of the loop gain at the lock point at N = 10, and the true gain is taken in the band in use. With that, the whole sign-off run of commit 2cb2aa7 (model bench, fitted to the block benches of that run) gave:

| Corner | hop_ns | hop_single_ns | hop_nopd_ns |
|---|---|---|---|
| tt | 157.5 | 540 | 785 |
| ss_hot | 200 | 467.5 | 965 |
| ff_cold | 305 | 1910 | 615 |

The row stays unmet at every corner. The bend of the tuning curve between 4.0 and 4.05 GHz, which a calibration at 4.0 GHz cannot see, is still the likely limit.


## Met after band search moved to 0.25 V (superseded)

The bend that the attempts above pointed to was removed at its source rather than calibrated around. Band search now decides at a preset of about 0.25 V, on the straight part of the tuning curves, and the pump has a range bit, so the calibration keeps its trim within 2 to 29 at every corner and N. The whole sign-off run of commit 1bbe692 (model bench, fitted to the block benches of that run) gave:

| Corner | hop_ns | hop_single_ns | hop_nopd_ns |
|---|---|---|---|
| tt | 105 | 382.5 | 795 |
| ss_hot | 112.5 | 170 | 922.5 |
| ff_cold | 87.5 | 1900 | 600 |

The row is met at every corner, with 7.5 ns of margin at ss_hot. The gain at the hop's midpoint and the varactor load of the tables are still those of the earlier calibration.

## Calibration as hardware, gain at the hop's midpoint, tables at the corner's varactor

The calibration now measures one step pair below and one above the lock point, so the two straddle it, and loads each hop's coefficients for the gain at the hop's midpoint from the fitted gain and its slope against N. Its tables take the varactor load that the fit measures at the corner. Model bench runs at one corner each on the working tree that became the commit after e30307d (`signoff sim signoff/bogle.toml model`, fitted to the block benches of the same run) gave:

| Corner | hop_ns | hop_single_ns | hop_nopd_ns | Midpoint gain, fitted against true |
|---|---|---|---|---|
| tt | 72.5 | 92.5 | 795 | +0.28% |
| ss_hot | 75 | 105 | 927.5 | -0.75% |
| ff_cold | 72.5 | 1912.5 | 595 | +1.35% |

The row is met at every corner with at least 45 ns of margin. The single-run figure at ff_cold is set by one MASH start state whose 16-cycle readings stay above 100 ppm to the end of the record, as in the earlier runs.

### Reading the ring table over one period

With the ring's short form read over one timed period in place of two (a copy of the tree with `benches/ring/run_ring.py` set to its one-period reading), the same model bench gave:

| Corner | hop_ns, two periods | hop_ns, one period | Trims at N = 8, 10, 12 |
|---|---|---|---|
| tt | 72.5 | 72.5 | 27, 23, 13 in both |
| ss_hot | 75 | 77.5 | 20, 13, 13 in both |
| ff_cold | 72.5 | 72.5 | 8, 25, 23 in both |

The hop moves by 2.5 ns or less, against 60 ns with the calibration that fitted the gain at 4.0 GHz alone. The single-run figure at tt moved from 92.5 to 832.5 ns, because one MASH start state read above 100 ppm late in its record.
