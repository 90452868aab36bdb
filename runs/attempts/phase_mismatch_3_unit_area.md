# phase_mismatch, attempt 3: source and sink units scaled by area

Row: phase_mismatch, mean and 3 sigma of 30 fixed-seed samples within ±1.5 %, now at every corner and at 0, 2, 2.5, 2.75, 3, 3.5 and 7 kOhm.

Before: with the units of attempt 2 (PMOS 100/2, NMOS 50/2) the row read -1.80 % at tt and 2.75 kOhm (`signoff sim signoff/channel.toml mismatch --corner tt --at rl=2750 -j 8`, schematic, 20 ns steps), mean -0.26 %, sigma 0.52 %. Between about 2 and 3 kOhm the cathodic phase runs on the loop and the anodic phase on its own source, so PM7 against PM5 and the stimulus monitor against the sink add up.

Tried: every unit scaled by area at an unchanged W/L, in steps, each step run with the same 30 seeds (schematic, 100 ns steps, `--at rl=...` on the mismatch bench):

| PMOS unit | NMOS unit | Corner | Loads (kOhm) | Mean and 3 sigma, worst side |
|---|---|---|---|---|
| 100/2 | 100/4 | tt | 2.75 | -1.19 % |
| 100/2 | 200/8 | tt | 2.75 | -1.02 % |
| 140/2.8 | 100/4 | tt | 2.75 | -0.99 % |
| 140/2.8 | 200/8 | tt | 2, 2.5, 2.75, 3, 3.5 | -0.72, -1.03, -0.68, -0.45, -0.46 % |
| 140/2.8 | 200/8 | fast_hot | 2, 2.5, 2.75, 3, 3.5 | -0.61, -1.06, -1.03, -0.71, -0.53 % |
| 200/4 | 200/8 | tt | 2.25, 2.5, 2.75, 3 | -0.75, -0.72, -0.46, -0.31 % |
| 200/4 | 200/8 | fast_hot | 2.25, 2.5, 2.75, 3 | -0.59, -0.80, -0.75, -0.54 % |
| 200/4 | 200/8 | slow_cold | 2, 2.25, 2.5 | -0.65, -0.72, -0.49 % |

The four-fold PMOS unit put about 35 pF on PG and left code 1 short of 14 % of its cathodic charge, and the sixteen-fold sink let SNK start each phase from 0 V. The design kept 200/4 and 200/8 and added the idle unit in the DAC and the dummy path into the sink (doc/layout.rst). With both, the same runs read:

| Corner | Loads (kOhm) | Mean and 3 sigma, worst side |
|---|---|---|
| tt | 2.25, 2.5 | -0.88 % |
| fast_hot | 2.5, 2.75 | -0.92 % |
| slow_cold | 2.25 | -0.87 % |

Figure: -0.92 % at worst on the schematic. Met. The stretch row (±0.5 %) is still missed in the band.
