# Stretch rows, attempt 1: error mirror at 3:2

## What was tried

The error mirror's output NM2 made 1.5 times its diode NM1 (three units of
2/4 against two), so that V_INT = V_REF (1 + R1/R2) + 1.5 R1 dI and each volt
of rise costs two thirds of the current it did at 1:1. PM7 and the stimulus
monitor stayed one unit each. C_C stayed 9.8 pF.

## Runs

Extracted core (capacitance only), the other blocks as schematics.

- `signoff sim signoff/channel.toml load --corner C --samples 0` and
  `stability` at tt, slow_cold and fast_hot, on the core as first drawn
  (one-end V_INT track) with the 3:2 mirror.
- `signoff sim signoff/channel.toml mismatch --corner tt -j 3` on the core
  with the centre-fed straps and the 3:2 mirror, 30 seeds at the seven
  loads of phase_mismatch and at 1 kOhm for vint_1k_spread.

## Figures

| Row | tt | slow_cold | fast_hot |
|---|---|---|---|
| current_error_stretch (±2 %) | -1.41 %, met | -1.25 %, met | -1.62 %, met |
| phase_margin (the project keeps 60 deg) | 80.8 deg | 80.9 deg | 76.4 deg |
| phase_mismatch_stretch (±0.5 %) | -0.63 % at 2.5 kOhm, missed | not run | not run |
| vint_1k_spread (2.6 V) | 2.95 V, missed | not run | not run |

At 1 kOhm V_INT read 2.07 to 2.93 V over the 30 seeds (mean 2.28 V, sigma
0.22 V). The light-load dI is the random error of one PM7 unit against PM9
and one monitor unit against the sink, about 0.19 uA in sigma, and the
mirror gain multiplies it. The design was not kept, because
vint_1k_spread bounds that spread.
