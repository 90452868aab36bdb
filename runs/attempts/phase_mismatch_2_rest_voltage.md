# phase_mismatch, attempt 2: V_INT at rest lowered to 2.1 V

Row: phase_mismatch, mean and 3 sigma of 30 fixed-seed samples within ±1.5 % (schematic, tt, 3.5 kOhm, full scale).

Tried: R2 from 1.25 to 1.53 MOhm (res_high_po, W = 0.35 um, L from 1255 to 1540 um), so V_INT rests at 2.1 V in place of 2.3 V. Both phases at 3.5 kOhm then need the loop (V_INT about 2.4 V in the cathodic phase and 2.3 V in the anodic one), and the current of both is set by the shared reference monitor and sink monitor. The sources are as before, without the trim of attempt 1.

Check of the cause first: sample 18 of the whole run, rerun alone with R2 at 1.56 MOhm, went from -1.85 % to -0.20 %.

Run: `signoff sim signoff/channel.toml mismatch --corner tt -j 6` (schematic, 30 samples).

Figure: -0.652 % to +0.346 %, mean -0.15 %, sigma 0.17 %. Met. The stretch row (±0.5 %) is still missed on its negative side.
