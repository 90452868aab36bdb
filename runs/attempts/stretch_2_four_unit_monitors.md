# Stretch rows, attempt 2: four-unit monitors

## What was tried

PM7 and the stimulus monitor made four units each, so they carry 124 uA
against each other and their random error falls by about half. The error
mirror was 3:8 on the four-unit dI (the same gain per unit of monitor current
as 3:2 on one unit), C_C 14.5 pF to hold the phase margin, and the monitor
cascode 1.5 % wider than four sink-cascode fingers to match the monitor's
V_DS to the sink's.

## Runs

Extracted core with the centre-fed straps (capacitance only), the other
blocks as schematics: load, stability, settle, startup and sinkdc at the
three corners and supply at tt (`--samples 0`), and
`signoff sim signoff/channel.toml mismatch --corner C -j 5` at tt and
slow_cold. The fast_hot mismatch run was stopped unfinished when the design
was dropped.

## Figures

| Row | tt | slow_cold | fast_hot |
|---|---|---|---|
| current_error_stretch (±2 %) | -1.41 %, met | -1.25 %, met | -1.62 %, met |
| phase_mismatch_stretch (±0.5 %) | -0.31 % to +0.31 %, met | -0.25 % to +0.22 %, met | not run |
| vint_1k_spread (2.6 V) | 2.50 V, met | 2.55 V, met | not run |
| phase_margin | 83.6 deg | 86.9 deg | 77.7 deg |
| sink_monitor_di (±0.1 uA) | 0.063 uA | 0.049 uA | 0.093 uA |
| supply_current (250 uA) | 184.7 uA | | |

Every row read was met. The design was not kept, because the specification
keeps the 1/10 monitor mirrors and sizes R1 against a 31 uA monitor current,
and this one runs its monitors at 4/10 and 124 uA.
