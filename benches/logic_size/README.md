# Logic size

The logic size bench counts the flip-flops of the logic top (`bogle_digital`) module by module with Yosys. It shows that the logic goes through the front end of a synthesis flow, and it holds the calibration to its budget of 2,000 flip-flops. It is a command bench of the sign-off with no corner, and it takes under 10 CPU seconds.

## How it runs

`run.py` reads the packages in `rtl/gen` first, then the packages in `rtl`, then every other `.sv` file in `rtl`. A new module file, such as a clock gate, is therefore read without a change to the bench. Yosys reads the files with `read_slang --keep-hierarchy --top bogle_digital`, runs `synth -top bogle_digital -run begin:fine` and writes a JSON netlist. The run stops before the fine stage, so nothing is mapped to gates or passed through ABC, and the hierarchy is not flattened.

read_slang gives every instance a module of its own, named after the module and the instance path, for example `bogle_calibration$bogle_digital.calibration`. The bench walks the instances down from `bogle_digital` and adds up the storage bits of each cell.

| Cell | Counted as |
|---|---|
| `$dff`, `$dffe`, `$adff`, `$adffe`, `$sdff`, `$aldff` and the other flip-flop cells | WIDTH flip-flops |
| `$mem_v2` with a write port | WIDTH × SIZE flip-flops, also listed as memory bits |
| `$mem_v2` with no write port | WIDTH × SIZE ROM bits, not flip-flops |
| registered read port of either memory | WIDTH flip-flops |
| `$dlatch`, `$adlatch`, `$dlatchsr`, `$sr` | WIDTH latches, kept apart from the flip-flops |

A written memory counts as flip-flops because the flow has no memory macro and maps every stored word to flops. A memory with no write port is a constant table that Yosys made from a large `case`, and it becomes logic. The FSM pass of `synth` re-encodes a state register one-hot, as a flow built on Yosys does, so such a register counts its one-hot bits.

You run the bench from the project root with `python3 benches/logic_size/run.py`, or through the sign-off with `signoff sim signoff/bogle.toml logic_size`. It writes the Yosys script `size.ys`, `yosys.log`, the `stat -width` report `stat.txt`, `netlist.json` and the table `modules.csv` into `$SIGNOFF_DIR`, or into `build/logic_size` when that is unset.

| Figure | Meaning |
|---|---|
| `calibration_flops` | flip-flops in every instance of `bogle_calibration` and the modules beneath it |
| `logic_flops` | flip-flops in the whole `bogle_digital` hierarchy |
| `memory_bits` | part of `logic_flops` that is held in written memories |
| `latches` | latch bits in the whole hierarchy |
| `rom_bits` | bits of constant tables, which become logic |
| `yosys_s` | wall-clock seconds of the Yosys run |
| `cpu_s` | CPU seconds of the script and Yosys |

The bench exits non-zero and prints no figure when yosys is not on the path, a source is missing, Yosys reports an error, or the run passes its limit of 600 s. It does the same when the netlist does not parse, holds a cell type that the bench does not know or a memory port outside a memory cell, instantiates a module that it does not hold, or has no `bogle_calibration` under the top. A module that is declared in `rtl` but not instantiated under the top is named in the output and does not stop the count.

## Results

On the logic with the calibration of running sums, the bench gave the counts below. Yosys took 5.6 s.

| Module | Instances | Flip-flops | ROM bits | With submodules |
|---|---|---|---|---|
| `bogle_digital` | 1 | 406 | 0 | 2,942 |
| `bogle_calibration` | 1 | 1,556 | 74,944 | 1,707 |
| `bogle_predistortion` | 1 | 26 | 0 | 386 |
| `bogle_predistortion_section` | 2 | 360 | 0 | 360 |
| `bogle_calibration_divider` | 1 | 151 | 0 | 151 |
| `bogle_band_search` | 1 | 147 | 0 | 147 |
| `bogle_divider_count` | 1 | 82 | 0 | 82 |
| `bogle_mash` | 1 | 66 | 0 | 66 |
| `bogle_registers` | 1 | 43 | 0 | 43 |
| `bogle_phase_decoder` | 1 | 38 | 0 | 38 |
| `bogle_sequencer` | 1 | 38 | 0 | 38 |
| `bogle_lock_detect` | 1 | 29 | 0 | 29 |
| `bogle_clock_gate` | 1 | 0 | 0 | 0 |

The clock gate holds the one latch of the design. The ROM bits are the calibration's tables, read as constants. The calibration that kept a 512-word record and simulated the loop in gates held 16,310 flip-flops, 13,460 of them in memories, in the same bench.

## Limitations

The counts come before mapping. The fine stage and ABC may still remove a flip-flop whose value is constant, so the flow may end with a few fewer. A ROM is left out of the flip-flop count, but a large one costs much logic, which this bench does not estimate. read_slang marks `--keep-hierarchy` as experimental, and a crash in it fails the bench rather than giving a flattened count.

The tests of the counting run in about a second with `python3 -m pytest tests/test_logic_size.py`. Their inputs are in `tests/cases/logic_size`, among them a small hierarchy in SystemVerilog that Yosys synthesises.
