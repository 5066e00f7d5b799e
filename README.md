# BOGLE

BOGLE is a fractional-N clock PLL for the clock and strobe timing of an LPDDR-class DRAM PHY on ASAP7. It makes 3.2 to 4.8 GHz from a 400 MHz reference with a four-stage pseudo-differential ring, a charge pump with a 5-bit current trim and a third-order passive loop filter, at 0.7 V +/-5% and -40 to 105 C. A MASH 1-1-1 drives a multi-modulus divider, and a predistortion filter shapes set-point hops. Eight sense-amplifier flops sample the ring phases at every reference edge, so the logic can read the loop's phase response to a known modulus step and set the loop gain through the pump trim. The architecture follows a DECT transmit loop with loop-gain calibration by synchronous subsampling (Sappok, doctoral thesis, RWTH Aachen, 2008, abstract), carried to 7 nm with a ring in place of the LC oscillator.

```
 fref ──┬────────► pfd ──up/dn──► chargepump ──► loopfilter ──vctrl──► ring ──ph[7:0]──┬──► outbuf ──► clk_i, clk_q
        │           ▲              ▲ trim[4:0], hold                    ▲ band[4:0]     │
        │           └── fdiv ◄── mmd ◄── mod[3:0] ◄── MASH ◄── predistortion ◄── set-point
        │                                                                              │
        └────────► subsampler (8 sense-amplifier flops) ◄── ph[7:0] through inverters ──┘
                        │ q[7:0]
                        ▼
     logic: phase decoder, divider count, MASH, predistortion (sequencer, calibration, registers to come)
     bias (beta multiplier) ──► chargepump, vctrl preset
```

## Results

Every figure below is from the schematic, since nothing is drawn yet. Every figure in the table comes from one whole `signoff run` of a clean clone, the run that CI makes. The model rows and the logic rows are not built yet and stand in `signoff/pending`.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Lowest frequency (GHz) | at most 3.2 | 2.18 | 1.57 | 3.00 | ring bench |
| Highest frequency (GHz) | at least 4.8 | 6.95 | 5.09 | 9.41 | ring bench |
| Smallest band overlap (%) | at least 3 | 5.44 | 5.44 | 5.82 | ring bench |
| Kv at 4.0 GHz (GHz/V) | | 1.75 | 1.60 | 1.22 | ring bench |
| Lock at 4.0 GHz | 1 | 1 | 1 | no operating point | loop bench, whole transistor loop |
| Frequency error over the lock window (ppm) | within 100 | -43.3 | -30.8 | | loop bench, whole transistor loop |
| PFD phase wander over the lock window (ps) | at most 10 | 2.10 | 1.72 | | loop bench, whole transistor loop |
| Analog power in lock (mW) | at most 20 | 2.28 | 1.53 | | loop bench, whole transistor loop |
| Pump trim for 10 MHz at N = 8, 10, 12 | 2 to 29 | 11, 6, 4 | 11, 8, 8 | 18, 12, 8 | trim bench (ring and pump benches) |
| Pump current at trim 13 (uA) | | 81.6 | 78.6 | 86.4 | pump bench |
| Up and down mismatch (%) | at most 5 | 0.50 | 2.65 | 0.18 | pump bench |
| PFD reset pulse (ps) | 25 to 40 | 32.2 | 38.0 | 28.1 | pump bench |
| Pump current with hold high (nA) | at most 50 | 1.7 | 41.0 | 0.2 | pump bench |
| vctrl preset (V) | 0.15 to 0.5 | 0.346 | 0.327 | 0.365 | pump bench |
| Divider moduli right, of 4 to 15 | 12 | 12 | 12 | 12 | mmd bench |
| Subsampler positions right, of 16 | 16 | 16 | 16 | 16 | subsampler bench |

The lock figures come from the loop bench in one whole `signoff run` of a clean clone. At each corner every analog block was on transistors and the logic ran in Verilator, and the loop started 50 ps off in phase from the band, trim and vctrl that the ring and pump benches of the same corner give. The loop bench used 4176 s of CPU at tt and 3469 s at ss_hot, so it runs for about an hour at each corner. At ff_cold the whole loop finds no operating point yet, so lock at every corner stays open. After the lock window the run steps the modulus by 1/16 through the MASH, and the logic decodes the subsampled ring phase, which moves by 3 eighths of a ring cycle within the 24 reference cycles recorded.

![Ring tuning curves at tt](doc/plots/tuning_tt.png)

![Lock transient at tt](doc/plots/lock_tt.png)

The tuning curves come from the ring bench at tt and the lock transient from the whole transistor loop at tt of the same `signoff run`, both on the schematic. `make plots` draws them again from the last runs.

## Set-up and use

You need the machine image of this project (ngspice 45 with OSDI, xschem, Verilator, Icarus, Yosys, OpenROAD and the ASAP7 kit under `$PDK_ROOT`) and the sign-off tool `signoff`, which judges every row. Python packages (numpy, pytest, matplotlib) are installed by the build when they are missing.

| Command | What it does |
|---|---|
| `make` | Netlists the leaf cells and runs the whole transistor loop at the typical corner (about an hour), printing `locked` |
| `make test` | Builds everything, runs the Python and logic tests, then `signoff run signoff/bogle.toml` |
| `make loop CORNER=ss_hot` | The transistor loop at another corner |
| `make loop-two-run` | A settling run on a fitted stand-in ring and ten reference cycles on transistors (not yet reliable, see `doc/failures.md`) |
| `make wires2` | Every row again with all wire loads doubled |
| `make plots` | The PNG plots in `doc/plots` from fresh bench runs |

Kit standard cells are simulated from the transistors of the kit's CDL view with the project's estimated wire loads (`tools/kit_cells.py`), because the extracted SPICE view stalls the solver. The leaf schematics were first laid out by script from their device lists and are kept and edited as schematics.

The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints, with the reason for each entry.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells as xschem schematics, and the ASAP7 device symbols |
| `spice/` | The levels above the leaves: `ring`, `mmd`, `subsampler`, `pll` |
| `rtl/` | Synthesisable SystemVerilog |
| `benches/` | ngspice benches and their measurement code, one folder each |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Python and logic tests, behavioural stand-ins for loop bring-up, planted faults |
| `doc/` | Design review, design failures, attempts, plots |
