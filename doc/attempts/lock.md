# Lock on transistors at every corner

The lock row asks for lock at 4.0 GHz on transistors at every corner: within 100 ppm of 10 x fref and a PFD phase error within 10 ps peak to peak over the last 20 reference cycles. Every figure below is from the schematic.

## Attempt 1: the whole transistor loop in one run

Every analog block was on transistors and the logic ran in Verilator. The loop started from a vctrl preset that probe runs had retuned to within 50 ppm of 4.0 GHz.

| Corner | locked | Frequency error (ppm) | Wander (ps) | CPU (s) |
|---|---|---|---|---|
| tt | 1 | -43.3 | 2.10 | 4176 |
| ss_hot | 1 | -30.8 | 1.72 | 3469 |
| ff_cold | no operating point | | | |

A ring with no feedback that starts within 50 ppm also passes these criteria, so this attempt showed less than it seemed to, and it took about an hour of CPU a corner.

## Attempt 2: two runs, the transistor run from uic

The settling run has a d_osc ring fitted to the ring bench of the same run and a digital divider, with the transistor PFD, pump, filter and bias and the logic in Verilator. It starts 1500 ppm slow from the unretuned preset with 50 ps of phase error. The ten-cycle transistor run started from `uic`, because the pump and bias found no operating point at ss_hot.

At tt the settling run locked (+13.5 ppm, 0.68 ps), but the transistor ring kept drifting for tens of nanoseconds after the `uic` start, so the 150 ps reference step showed no correction of the right sign: locked = 0 and a model error of 101%.

## Attempt 3: two runs, the transistor run from an operating point

The transistor run now starts from an operating point with `.nodeset` values from the end of the settling run, `.ic` on the divider's dynamic nodes, and a vctrl start corrected by a short probe of the transistor ring with the pump held. The settling run's preset stays unretuned. The figures at every corner are in the README's results table, from the sign-off run named there.
