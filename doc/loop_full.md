# Whole transistor loop

`make loop-full CORNER=...` runs every analog block on transistors in one run, with the logic in Verilator, from the preset that the block benches of the same run predict. It takes about two hours of CPU a corner, so CI runs the two-run form of the loop bench instead, and the whole loop is recorded here.

## Results

| Corner | Start (ppm) | Run (ns) | locked | Frequency error (ppm) | Wander (ps) | Mean PFD error (ps) | Power (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | -2346 | 964 | 1 | +5.22 | 0.177 | -10.35 | 2.28 | 7070 |
| ss_hot | -3240 | 1384 | 1 | +6.66 | 0.286 | -19.70 | 1.47 | 11380 |
| ff_cold | -3094 | 616 | 1 | -1.77 | 0.791 | -15.79 | 3.46 | 7011 |

The tt row comes from one run of `signoff sim signoff/bogle.toml loop --corner tt` with `BOGLE_LOOP=full` on the tree of commit cb8c9b3, whose pump still had the narrow down sink and whose ring bench still read the ring 0.15% slow. The loop locks with the lock criteria over its last 20 reference cycles, and the figures are from the schematic. The start is the probe's reading of the transistor ring at the preset, which the block benches had placed 1500 ppm slow on purpose. Most of the other 846 ppm comes from the loop deck's 5 ps step, which reads the ring about 700 ppm slower than that commit's ring bench did.

The PFD phase error falls from +56 ps to +15 ps in the first 130 ns, then follows the slow tail of the loop's pole-zero pair, through zero at about 380 ns, to a static error of -10.4 ps. That static error is of the size of the pump's static offset, which the pump bench of that commit read as 8.0 ps at tt.

The ff_cold row comes from one run of the same command at ff_cold on the tree of commit 2e580aa, with the wide down sink and the ring bench at 1/100 of the period. The probe read the transistor ring 3094 ppm slow at the preset, 1500 ppm on purpose and the rest from the loop deck's 5 ps step, and the loop ran three R1 C1 (616 ns). The PFD phase error fell from +60 ps through zero near 250 ns to a static error of -15.8 ps, close to the -20.6 ps that the spur bench finds balances the pump at ff_cold.

The ss_hot row comes from the same command at ss_hot on the tree of commit 2e580aa. The probe read the ring 3240 ppm slow, and the loop ran three R1 C1 (1384 ns), since R1 C1 is longest at ss_hot. The PFD phase error fell from +67 ps through zero near 380 ns to a static error of -19.7 ps, close to the -23.8 ps that the spur bench finds balances the pump at ss_hot.

![Whole transistor loop at tt](plots/lock_full_tt.png)

The plot was drawn by `benches/loop/plot_lock.py` from that run's waveform.
