# Reset test

The reset test runs the logic top (`bogle_digital`) in Icarus, where every flop starts unknown, and fails on any output bit that is still x or z after reset. It is a command bench of the sign-off with no corner, and it takes well under a CPU second.

## How it runs

`tb_reset_digital.sv` holds `rst_n` low from time zero for 20 reference cycles with fref running and then releases it. Every output port is checked 4 reference cycles after the release and again 400 cycles later, and `reg_read_data` is checked at each of the eight register addresses. The simulation is run twice from power-up:

| Case | fdiv |
|---|---|
| `fdiv_held` | never toggles, as before the ring runs |
| `fdiv_running` | runs from time zero with a 2.38 ns period, asynchronous to fref |

The fdiv domain is reset asynchronously and released on fdiv, so in the `fdiv_held` case `mod` must read its reset value (15, the band-search modulus) although its flops never see a clock edge.

`run.py` compiles the logic with `iverilog -g2012`, runs both cases with `vvp` and reads their check lines. It takes the output ports and their widths from the port list in `rtl/bogle_digital.sv`, so a port that the testbench leaves out lowers the coverage. You run it from the project root with `python3 benches/reset/run.py`, or through the sign-off with `signoff sim signoff/bogle.toml reset`.

| Figure | Meaning |
|---|---|
| `unknown_bits` | output bits that are x or z, summed over every check of both cases |
| `checked_pct` | share of the output bits of `bogle_digital` that both cases check, counting `reg_read_data` only when every address is checked |
| `cpu_s` | CPU seconds of the script and its simulators |

The script exits non-zero when any bit is unknown, when a source is missing, when Icarus fails, or when a log is cut short or garbled.

## Results

On the current logic the test gave `unknown_bits = 0` and `checked_pct = 100.0` in 0.46 CPU seconds.

## Limitations

The inputs (`q` and the register port) are driven with known values throughout, so the test does not show what an unknown input would reach. The checks are made at two points after the release, not on every cycle.
