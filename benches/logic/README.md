# Logic bench

The logic bench runs the real logic (`rtl/bogle_digital.sv` and the modules below it) inside the real-number model of the PFD, pump, loop filter, ring, divider and subsampler, and closes every loop of the logic around it: band search, lock detection, calibration, predistortion and relock. Each case is a scenario of the model with its own parameter settings. The bench judges each case from the model's log and prints one line a case, then the figures.

```
python3 benches/logic/run.py WORK
```

Run it from the project root. Under the sign-off the work folder is `$SIGNOFF_DIR`, and the folder on the command line is used only when that is not set. `--case NAME` runs one case (repeatable) and `--keep-logs` keeps the logs of passing cases, which are otherwise removed because a cold start writes about 40 MB.

| Figure | Meaning |
|---|---|
| `cases` | Cases run |
| `unlisted_failures` | Failed cases that are not in `known_misses.txt` |
| `listed_misses` | Failed cases that are in `known_misses.txt` |
| `cpu_s` | CPU seconds of the bench and the model runs |

A failed case never stops the bench and never makes it exit non-zero. The bench exits non-zero only when it cannot run: the model does not build, a file is missing, a model run stops with an error or takes over 15 minutes, or a log cannot be read. A check that cannot find what it needs in a readable log fails its case.

## Parameters

The model runs at the typical corner on parameters that the bench fits itself with `model/fit.py` from the block figures in `tests/cases/logic/typical`. They are the ring, pump and subsampler short forms of one model bench run at tt, copied with their tables, so the logic bench sees the loop that the block benches measured at tt without running them. The model bench runs the same short forms afresh at every corner.

## Cases

Every case starts from reset. Unless the table says otherwise, a case fails on any assertion failure of the model (band changed with the loop closed, modulus or modulator input out of range, vctrl or vcp outside 0.15 to 0.5 V after acquisition).

| Case | Scenario | Pass when |
|---|---|---|
| `cold_start_n8`, `_n10`, `_n12` | Integer mode at N = 8, 10 and 12 | Ready; the pump held through band search, then the loop closed, then the subsampler ran before ready; STATUS locked, band_done and cal_done, cal_fail clear, state ready; the band in use spans N x 400 MHz over vctrl 0.15 to 0.5 V; output within 100 ppm of N x 400 MHz over 1000 cycles after ready |
| `hop_predistortion` | Sixteen hops from 10 + j/65536 to 10.125 through NINT and NFRAC writes, predistortion on | Each hop starts within 10 ppm of its set-point; the mean frequency of the 16 hops on 16-cycle gates stays within 100 ppm of 4.05 GHz from 120 ns after the request on |
| `hop_across_integer` | 9.95 to 10.05 and back, with NINT written 200 cycles ahead of NFRAC | Every 16-cycle reading within N = 9.90 to 10.10; the output within 100 ppm of the old set-point between the NINT and the NFRAC write; within 100 ppm of each new set-point over the last 400 cycles before the next hop |
| `cal_lock_phase_0` to `_7` | The reference edge at the PFD delayed by (k + 0.5)/8 of a phase step (an eighth of a ring cycle at 4.0 GHz), which moves the lock phase that the subsampler sees | CAL_GAIN within 2% of K = Icp Kv R1 / N and CAL_ZERO within 2% of fz = 1 / (2 pi R1 C1), with Icp at the trim and pump range in use and Kv of the band in use at the lock point |
| `cal_fdiv_offset_0` to `_8` | The reference edge at the PFD delayed by (k + 0.5)/9 of a reference period, so that fdiv lags the logic's fref by that much in lock | As above |
| `cal_range_n8_0`, `_n11_99`, `_n12` | Calibration at N = 8.0 and 11.99 in fractional mode and at 12 in integer mode, with the modulator-input check compiled in | Ready with cal_done; the modulus within 5 to 15 with the loop closed; no assertion failure; output within 100 ppm |
| `divider_count_0_67`, `_1_00`, `_1_05`, `_1_17`, `_stopped` | Lock without calibration, then the logic's fdiv replaced by a clock at that ratio of fref, or held low | At 1.00 lock is kept and no loss of lock is reported; otherwise loss of lock is reported within 3000 cycles and lock is not reported again in the next 24000; the divider count in the fref domain gains the forced ratio times 256 edges (within 1.5) in every window of 256 cycles. Model assertions are not judged, since the loop runs against a divider it does not drive. |
| `relock` | Ready at N = 10, then a set-point write to 12, out of the band | Loss of lock reported; the sequencer leaves ready, searches, locks at 12, calibrates and is ready again in a band that spans 4.8 GHz, within 100 ppm; writing 1 to STATUS.loss_of_lock clears it. Range assertions between the write and the loop's closing again are allowed, since the pump model has no compliance limit. |
| `hop_to_11_99`, `hop_to_8_0` | Sixteen hops from 11.865 + j/65536 to 11.99 and from 8.125 + j/65536 to 8.0, predistortion on, with the modulator-input check compiled in | No assertion failure, so the predistorted set-point never reached the clamp; the mean of the 16 hops within 100 ppm of the end from 200 ns after the request on. A hop that ends at the edge of the range takes the gentle shaping, which settles in 130 to 155 ns in the model, against about 800 ns with predistortion off. |
| `cal_fail` | Pump unit current scaled by 0.15, so trim 31 in the high range cannot reach 10 MHz | STATUS cal_fail set with the loop locked, the calibration failure state, trim 31 in the high range in use, never ready |
| `registers` | Every register read in reset, then written and read back | Reset values of the register map (CTRL 0x000D, NINT 10, NFRAC 0, BAND and TRIM override values 16 and 21 with the codes in use beside them and the low pump range, STATUS 0, CAL_GAIN and CAL_ZERO 0); written fields read back, with NINT held to 8 to 12; the read-only registers unchanged by writes; the band and trim in use read what the logic drives |

## Model features for the bench

Two features of the model exist for this bench and leave every other run unchanged. The configuration value `pfd_reference_delay_ps` delays the reference edge at the PFD alone, from 0 up to one reference period. The scenario command `force_fdiv RATIO` replaces the fdiv that the logic sees with a clock at RATIO times fref, or holds it low at 0, while the PFD keeps the divider's own output. The probe `divider_count_probe.sv` is bound into `bogle_digital` and writes its `divider_count` after every reference edge to the file named by `+count_log`.

## Known misses

`known_misses.txt` lists each case that is known to fail, with the reason. A listed case still runs and still prints FAIL, and it counts in `listed_misses` instead of `unlisted_failures`.

## Tests

`tests/test_logic_bench.py` runs the log reader and every judge on hand-made logs: a log that passes, a log that breaks each check, and garbled or missing logs, which must fail.
