# Stretch rows, attempt 3: series-parallel monitors at 1/10

## What was tried

PM7 and the stimulus monitor each built from four units as two in series
by two in parallel, so each keeps the unit's W/L and carries 31 uA (the
1/10 ratio) with four times the gate area. The error mirror was 3:2, as in
attempt 1, and C_C 14.5 pF, as in attempt 2.

## Runs

Schematic netlists: `signoff sim signoff/channel.toml sinkdc --corner C
--schematic` at the three corners, `mismatch --corner tt --at rl=1000,2500
--schematic -j 2` and `stability --corner slow_cold --schematic`.

## Figures

| Row | tt | slow_cold | fast_hot |
|---|---|---|---|
| sink_monitor_di (±0.1 uA) | 0.209 uA, missed | 0.423 uA, missed | 0.001 uA |
| phase_mismatch_stretch (±0.5 %), 1 and 2.5 kOhm only | -0.52 %, missed | not run | not run |
| vint_1k_spread (2.6 V) | 2.82 V, missed | not run | not run |
| phase_margin | | 93.6 deg | |

A stack of two L = 4 um units does not match one L = 4 um unit: its
threshold and mobility follow the longer channel, so PM7 and the monitor
carry a systematic error of up to 1.4 % of 31 uA that changes sign over the
corners, and it lifts V_INT more than the random error it removes. The
design was not kept.
