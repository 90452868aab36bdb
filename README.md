# Cuastim

Cuastim is one biphasic current-stimulator channel for a retinal or neural
implant SoC, built on the SKY130 5 V devices (g5v0d10v5). It drives 10 to
310 uA in 10 uA steps into an electrode of 0 to 7 kOhm in series with 100 nF,
with 50 us phases. A regulator raises the driver rail V_INT only as far as
the electrode needs: the current lost by the source at high load is mirrored
out of the regulator's feedback node through the error mirror's gain k_e, so

    V_INT = V_REF (1 + R1/R2) + k_e R1 dI

with k_e = 0.75, and V_INT rests at 2.1 V between pulses. The technique follows "Current
Stimulator with Adaptive Supply Regulator for Artificial Retina Prosthesis"
(section 2.2), carried from a 0.35 um BCD process at up to 15 V onto a 5 V
rail. The rail is 5 V, the step is 10 uA instead of 20 uA, and the load
range is narrower. The 10:1 source mirror and the 1/10 monitor mirrors are
kept.

## Block diagram

```
 VDDH ------+-----------------------------------------------+
            |                                               |
 VREF --> [ cuastim_regulator: native 5T OTA, PMOS pass, ] --> V_INT ---------+
            [ R1, R2, C_OUT, C_C                          ]                   |
            ^ FB              ^ TAIL (k dI)                                   v
            |                 |                      [ cuastim_hbridge: cascoded PMOS  ]--> CH
      [ cuastim_error_mirror ] <---- IFEED --------- [ sources x10 (PM5, PM9), PM2 and ]--> REF
                                                     [ PM7 x1, dummy path into the     ]
 IREF --> [ cuastim_dac ] ---- IDAC ---------------> [ shared sink with its x1/10      ]
 D[4:0]        | NBIAS (OTA tail)                    [ monitor, steering and BALEN     ]
 SHORT (idle)  +--> regulator                                 ^ V_INT-level controls
 CATH, ANOD --> [ cuastim_level_shifter x2 ] -----------------+
 SHORTC, SHORTR ------------------------------------------------> BALEN (CH side, REF side)
 SENSE --> [ cuastim_residual: CH against +-20 mV ] --> HI, LO
 SLEEP --> [ cuastim_level_shifter on VDDH ] --> DAC (reference branch, NBIAS, IDAC park),
                                                 regulator (pass gate off, V_INT to VSS)

 [ cuastim_sequencer, SystemVerilog on sky130_fd_sc_hd ] drives CATH, ANOD, SHORTC, SHORTR, D[4:0],
   SLEEP and SENSE, and reads HI and LO
```

With standby_en high the sequencer puts the channel to sleep between
pulses: SLEEP opens the reference branch, turns every bias off and
discharges V_INT, and a trigger runs a 22-cycle wake before the pulse. A
100 Hz train of full-scale pulses then draws under 5 uA from VDDH, against
about 48 uA awake (doc/datasheet.rst, Standby).

After the short of every pulse the sequencer releases SHORTC for two
cycles while SHORTR holds REF, so that CH shows the charge left on the
electrode, and the comparator cuastim_residual tells it whether CH lies
above +20 mV or below -20 mV. The result is held on two status outputs.
With balance_en high an out-of-window result starts a correction of the
opposite sign at code_fix for width_fix cycles, at most four times a
pulse, and a pulse whose packet lies outside 0.25 to 4 nC is refused
(doc/datasheet.rst, Residual-voltage monitor).

The H-bridge and the error mirror form `cuastim_core`. Every block is
drawn by a short gdstk script of its own, and the scripts share only
tools/kit.py, the kit's layers, rules, unit finger, resistor and MIM
capacitor. tools/layout_channel.py places the drawn blocks and wires them
with straight tracks into one macro with its LEF (doc/layout.rst). Each
drawn block has a configuration of its own under signoff/ with one bench on
the block alone, and signoff/macro.toml checks the macro. Every channel
bench simulates the extracted netlists of the blocks (Magic, capacitance
only), joined by the channel's schematic with estimated wire loads between
them (benches/wire_load.inc); the channel benches do not yet simulate the
extracted macro (signoff/pending).

| Cell | Source | Layout | Configuration |
|---|---|---|---|
| cuastim_dac | spice/cuastim_dac.spice | tools/layout_dac.py, 247 x 89 um | signoff/dac.toml |
| cuastim_hbridge | spice/cuastim_hbridge.spice | in cuastim_core | |
| cuastim_error_mirror | spice/cuastim_error_mirror.spice | in cuastim_core | |
| cuastim_core | spice/cuastim_core.spice | tools/layout_core.py, 207 x 704 um | signoff/core.toml |
| cuastim_regulator | spice/cuastim_regulator.spice | tools/layout_regulator.py, 160 x 236 um | signoff/regulator.toml |
| cuastim_level_shifter | spice/cuastim_level_shifter.spice | tools/layout_level_shifter.py, 29 x 19 um | signoff/level_shifter.toml |
| cuastim_residual | spice/cuastim_residual.spice | tools/layout_residual.py, 230 x 229 um | signoff/residual.toml |
| cuastim_channel | spice/cuastim_channel.spice | tools/layout_channel.py, the blocks placed and wired as one macro, 469 x 704 um (0.330 mm2), with its LEF from `make lef` | signoff/macro.toml, signoff/channel.toml |
| cuastim_sequencer | rtl/cuastim_sequencer.sv | placed and routed by the stock OpenROAD flow in its bench (flow/) | in signoff/channel.toml |
| behavioural model | model/cuastim_channel.va (Verilog-A, OpenVAF) | none | in signoff/channel.toml |

![cuastim_channel, the macro as drawn](doc/plots/channel_layout.png)

## Results

The figures come from the whole `signoff run` of each configuration in the
last clean-clone run of `.ci/run`, whose wall time is given under Use. Rows
marked extracted blocks simulate the channel with the extracted netlists of
every block, joined by the channel's schematic with estimated wire loads
between them. signoff prints such rows as met "on the schematic" where a
bench also holds a kit cell from its schematic (the sequencer's output
buffer). Each value is the worst at its corner. The model bench extracts
the Verilog-A model's parameters from block simulations at each corner and
compares the model with the transistor channel. The sequencer's rows are
logic and run once.

| Row | Limit | tt | slow_cold | fast_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| current_error | ±5 % | -3.02 % | -2.73 % | -3.37 % | load | extracted blocks |
| current_error_stretch | ±2 % (stretch) | -3.02 %, missed | -2.73 %, missed | -3.37 %, missed | load | extracted blocks |
| vint_1k | ≤ 2.6 V | 2.12 V | 2.12 V | 2.13 V | load | extracted blocks |
| vint_1k_spread | ≤ 2.6 V at mean + 3 sigma of 30 samples, 1 kOhm (own row) | 2.47 V | 2.51 V | 2.41 V | mismatch | extracted blocks |
| settling | ≤ 10 us | 1.18 us | 1.26 us | 1.12 us | settle | extracted blocks |
| phase_mismatch | ±1.5 %, mean ± 3 sigma of 30 samples, 0 to 7 kOhm | -1.00 % to +0.65 % | -0.97 % to +0.69 % | -1.03 % to +0.63 % | mismatch | extracted blocks |
| phase_mismatch_stretch | ±0.5 % (stretch) | missed | missed | missed | mismatch | extracted blocks |
| dnl | ≤ 0.5 LSB | 0.026 LSB | 0.024 LSB | 0.031 LSB | linearity | extracted blocks |
| inl | ≤ 1 LSB | 0.19 LSB | 0.19 LSB | 0.19 LSB | linearity | extracted blocks |
| phase_margin | ≥ 50 deg, both phases, 0 and 7 kOhm | 59.7 deg | 62.4 deg | 57.3 deg | stability | extracted blocks |
| startup_time | ≤ 50 us | 14.4 us | 14.8 us | 14.0 us | startup | extracted blocks |
| startup_charge | ≤ 10 pC | 0.60 pC | 0.74 pC | 0.16 pC | startup | extracted blocks |
| supply_current | ≤ 250 uA, tt, reference copy included | 101.8 uA |  |  | supply | extracted blocks |
| pulse_typical | ±3 %, tt | -1.46 % |  |  | channel | extracted blocks |
| pulse | ±10 % | -1.46 % | -1.63 % | -1.29 % | channel | extracted blocks |
| sink_monitor_di | ±0.1 uA (own row) | +0.023 uA | +0.020 uA | +0.030 uA | sinkdc | extracted blocks |
| core_current | ±3 % (signoff/core.toml) | +0.032 % | +0.015 % | +0.066 % | core | extracted core alone |
| model_agreement | ≤ 2 % | 0.25 % | 0.42 % | 0.17 % | model | extracted blocks and the model |
| model_vint | ≤ 50 mV (own row) | 4.5 mV | 8.3 mV | 6.1 mV | model | extracted blocks and the model |
| model_full_scale | 303.8 to 316.2 uA (own row) | 306.1 uA | 305.1 uA | 306.9 uA | model | the model |
| model_low_codes | ±2 %, codes 1 and 16, 3.5 kOhm (own row) | -1.16 % | -1.20 % | -1.16 % | model | extracted blocks and the model |
| dac_full_scale | 30.38 to 31.62 uA (own row) | 30.86 uA | 30.76 uA | 30.93 uA | model | extracted DAC into the extracted core |
| sequencer_bench | 0 failures | 0 of 1022 |  |  | seqbench | RTL in d_cosim around the model |
| sequencer_reset | 0 unknown outputs | 0 |  |  | seqreset | RTL in Icarus |
| flow_violations | 0 | 0 |  |  | flow | sky130hd, stock flow |
| flow_setup | ≥ 0 ns, slow and fast Liberty, 5 % derate | 787.95 ns |  |  | flow | sky130hd, stock flow |
| flow_hold | ≥ 0 ns, slow and fast Liberty, 5 % derate | 0.24 ns |  |  | flow | sky130hd, stock flow |
| flow_unregistered_outputs | 0 (own row) | 0 |  |  | flow | routed netlist |
| standby_current | ≤ 1 uA asleep, reference copy included (own row) | 0.8 nA | 0.7 nA | 3.2 nA | standby | extracted blocks |
| wake_pulse | ±1 %, first pulse after a wake against awake, codes 1 and 31 (own row) | +0.74 % | +0.77 % | +0.62 % | wake | extracted blocks |
| wake_charge | ≤ 10 pC through the electrode, sleep entry and wake (own row) | 0.040 pC | 0.033 pC | 0.047 pC | standby | extracted blocks |
| standby_average | ≤ 5 uA, 100 Hz train of full-scale pulses, tt (own row; printed at the other corners) | 4.92 uA | 4.91 uA | 4.94 uA | standby | extracted blocks |
| pulse_standby | ±3 %, channel bench with standby_en high, tt (own row) | -1.48 % |  |  | channel | extracted blocks |
| precharge_residual | ±25 mV after one full-scale pulse with balancing, electrode pre-charged to +60 and -60 mV, tt (own row) | -5.49 and +7.13 mV |  |  | precharge | extracted blocks, sequencer in d_cosim |
| precharge_status | 0 wrong readings or corrections (own row) | 0 |  |  | precharge | extracted blocks, sequencer in d_cosim |
| residual_trip_hi | +15 to +25 mV, mean ± 3 sigma of 30 samples, CH driven without series resistance (own row) | +19.02 to +21.23 mV | +21.37 to +23.68 mV | +16.56 to +18.70 mV | residual | extracted comparator |
| residual_trip_lo | -25 to -15 mV, mean ± 3 sigma of 30 samples, CH driven without series resistance (own row) | -21.49 to -18.79 mV | -23.95 to -21.16 mV | -19.01 to -16.28 mV | residual | extracted comparator |
| residual_off_current | ≤ 10 nA from VDDH and VDD18 with SENSE low (own row) | 0.49 nA | 0.43 nA | 1.78 nA | residual | extracted comparator |

The drawn blocks' own configurations run the extracted block alone. Each
also has zero DRC errors in the kit's KLayout deck and in Magic's full
rules, and an LVS match; signoff/macro.toml also checks the LEF.

| Configuration | Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| signoff/dac.toml | dac_inl | ±0.25 LSB, end-point, codes 1 to 31 into 1 V (own row) | 0.006 LSB | 0.006 LSB | 0.005 LSB |
| signoff/regulator.toml | regulator_rest | ±2 % of V_REF (1 + R1/R2), 100 uA load (own row) | +0.18 % | +0.22 % | +0.24 % |
| signoff/level_shifter.toml | level_shifter_delay | ≤ 50 ns, V_INT at 2.1 V, 0.5 pF (own row) | | 9.2 ns | |
| signoff/level_shifter.toml | level_shifter_static | ≤ 10 nA, VHI at 5.5 V (own row) | | | 1.1 nA |
| signoff/residual.toml | residual_trip_hi, residual_trip_lo, residual_off_current | as in the table above | the figures of the table above, from the same bench on the same extracted comparator | | |
| signoff/macro.toml | macro_supply_current | ≤ 250 uA, tt, the whole macro extracted (own row) | 101.8 uA | | |

The phase mismatch row runs its 30 seeds at 0, 2, 2.5, 2.75, 3, 3.5 and
7 kOhm at every corner (630 runs), and vint_1k_spread the same seeds at
1 kOhm. The phase margin is the lowest of 0 and 7 kOhm in each phase. The error mirror's
gain is k_e = 0.75 because vint_1k_spread bounds it: at light load dI is
mostly the random error of one PM7 unit and one monitor unit, and on the
same draws with 300 seeds V_INT at slow_cold and 1 kOhm reads 2.49 V at
mean plus three sigma at k_e = 0.75 and 2.61 V at k_e = 1
(runs/gain_sweep.md). Both stretch
rows stay missed, after three recorded attempts (runs/attempts/stretch_1 to
stretch_3, doc/design_notes.rst). The core configuration also has zero DRC
errors in the kit's KLayout deck and in Magic's full rules, and an LVS
match. The planted faults are caught: tests/faults/dI_to_tail.patch (the
error mirror's output on the OTA tail) by current_error, at -42.4 %;
tests/faults/pm5_drain_on_pm9.patch (one PM5 unit's drain on PM9's node in
the layout script) by LVS and by core_current, which reads -9.96 % to
+10.01 % with it; tests/faults/dac_msb_unit_missing.patch (one of the
sixteen units of the DAC's MSB bank left out, in the schematic and in the
DAC's layout script) by model_full_scale, the model's own full-scale
current, which reads 295.7 to 297.4 uA with it over the three corners;
tests/faults/dac_bank4_unit_open.patch (one bank-4 unit's drain riser left
off the IOUT track in the DAC's layout script) by LVS and by dac_inl, at
-0.51 LSB; tests/faults/dead_cycle_dropped.patch (the sequencer's dead
cycle left out, so that short rises with the last dac cycle) by
sequencer_bench, with 250 failed checks, among them the rule that short
rises only after a whole cycle with dac at zero;
tests/faults/reference_diverted.patch (the DAC's sleep line tied to VDDH,
so that the reference branch stays closed and the NBIAS pull-down sinks the
reference's 10 uA in sleep) by standby_current, which reads 10.0 uA at every
corner with it; tests/faults/sleep_before_short.patch (sleep raised as
soon as the short begins) by sequencer_bench, with 20 failed checks;
tests/faults/correction_wrong_sign.patch (a correction after HI made
anodic) by sequencer_bench, with 36 failed checks;
tests/faults/residual_threshold_half.patch (the comparator's upper
threshold resistor drawn at half its length) by residual_trip_hi, which
reads +8.4 to +12.9 mV with it; and
tests/faults/residual_input_unswitched.patch (the comparator's input pairs
wired straight to CH, without the input switch) by phase_margin, at
-20.3 deg in the anodic phase at 7 kOhm, slow_cold. A fault in a drawn
block's schematic rebuilds its layout, which the scripts draw from the
schematic, so that the extracted block carries it.

The standby figures come from the standby and wake benches
(benches/standby.py) on the transistor channel with the sequencer in
d_cosim, and IREF fed from a cascoded transistor copy on VDDH
(benches/reference.inc), so that the reference branch is counted. One
whole cycle at code 31 (wake, pulse at widths 50, 10, 50 and 20 us, short,
sleep entry) draws 49.2 nC at tt, so a train draws 2.46, 4.92 and 9.84 uA
at 50, 100 and 200 Hz, against 47.5 uA at 100 Hz with standby_en low. A
pulse from standby reaches its cathodic phase 22 cycles later than one from
an awake channel.

The core extracted with resistance, outside CI (`make rc`, runs/rc.md):
core_current reads -0.026, -0.043 and +0.002 % (rc/core.toml holds it to
±0.5 %), the channel's pulses -1.82 % at worst at tt, and the load bench
-2.86 % at worst at slow_cold.

Outside CI, make targets record longer runs under runs/, each from its own
logs (tools/record_runs.py), failures included:

| Target | Record | What it runs |
|---|---|---|
| `make sweep` | runs/mismatch_sweep.md | the mismatch row's 30 seeds at every 250 Ohm from 0 to 7 kOhm at each corner (2610 runs); worst -0.85 % (tt, 2.5 kOhm), and -0.81 % at 2.25 kOhm at slow_cold, between the row's loads |
| `make crossings` | runs/crossings.md | the core, sinkdc, stability, startup, settle, load, linearity and residual benches at six crossings of process, supply, temperature and passives (crossings/), every block extracted, and the residual bench also at ss and 70 C with passives high; every binding row met, current error -3.78 % at worst (ss, passives low), phase margin 57.0 deg at least. The comparator's trip rows are missed at 70 C with passives high (doc/datasheet.rst, Crossings; signoff/pending) |
| `make mismatch-step` | runs/mismatch_step.md | the mismatch bench at 20, 100, 200 and 500 ns steps; 100 ns moves the figure by 0.0005 % against 20 ns (recorded on the core before its straps and the present error mirror, not run again); the bench now runs at 500 ns, from `make bench-step` |
| `make bench-step` | runs/bench_step.md | the long benches at tt at two or three time steps, each with its run time; the steps that CI runs were chosen from it (doc/design_notes.rst, Time steps of the long benches) |
| `make rc` | runs/rc.md | the core extracted with resistance (rc/): the core bench at each corner, the channel bench at tt and the load bench at slow_cold |
| `make low-codes` | runs/low_codes.md | one pulse at codes 1, 2, 3 and 31 at each corner; code 1 is 2.6 to 5.0 % short of charge |
| `make train` | runs/pulse_train.md | the model bench and the mismatch row at tt, then 1000 pulses on the model with the sequencer in d_cosim and the row's worst mismatch (-1.005 %) set after the loop on trains in steady state; the pulses carry -1.005 % measured from their charge, and the residual is -20.88 mV after the last short |
| `make balance-train` | runs/balance_train.md | the model bench at tt, then four trains of 500 pulses every 400 us on the model with the sequencer in d_cosim, 100 kOhm in series with each BALEN switch, +1.5 % and -1.5 % of imbalance set on trains in steady state, balance_en low and high (about 5 minutes); with balancing the residual stays within 22.2 mV at every sense, without it it settles at about 115 mV |
| `make gain-sweep` | runs/gain_sweep.md | the mismatch bench at slow_cold and 1 kOhm, 300 seeds, at k_e = 0.5, 0.75, 1 and 1.25 (gain/channel.toml, the core from its schematic, about 25 minutes on three cores). Every variant holds five NM2 units and ties off those that its gain leaves out, so that each device keeps its draw, and the 315 drawn parameters agree between the gains on the first three seeds. V_INT at mean + 3 sigma reads 2.36, 2.49, 2.61 and 2.74 V |
| `make load-range` | runs/load_range.md | full scale from 0 to 15 kOhm for the same gains at tt and slow_cold, 4.5 and 5 V, no mismatch. At k_e = 0.75 the current stays within ±5 % of its 3.5 kOhm value up to 9.0 kOhm at tt and 9.5 kOhm at slow_cold at both supplies (-5.8 % at 10 kOhm, tt), at k_e = 1 up to 10.5 to 11.5 kOhm |

## Use

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make` | builds the sequencer for ngspice's d_cosim and the core's layout, and runs the channel bench at typical with the sequencer in the loop, printing its figures |
| `make check` | builds the gm/ID tables, runs the tests (pytest), builds the sequencer, the model, the layout and the macro's LEF, then `signoff run` on each configuration in signoff/, then prints the open items of signoff/pending |

The Makefile makes a virtual environment under build/venv from
requirements.txt (pytest, numpy, matplotlib and gdstk, with every version
pinned) and runs every Python step in it, signoff's post commands included.
`.ci/run` checks that the tools are there and calls `make check`. The
figures above come from its run on a clean clone (commit 863936c) in a
fresh virtual environment holding no packages, with an empty HOME, alone
on the machine, which took 1242 s of wall time on 8 cores, within the 30
minutes that CI aims at, and ended SIGNOFF PASS for every configuration
(channel, core, dac, level_shifter, macro, regulator and residual), with
exit 0. In the channel's run the spec check took 833 s and the fault check
245 s. The mismatch runs (720) take most of the spec check, on every core
that the other benches leave. signoff/pending holds the open items of the
macro: its area, the channel benches on the extracted macro, and the macro
with resistance extracted.

## Tools

The project needs ngspice 45 with XSPICE, OSDI and the Icarus shim
(ivlng), Icarus Verilog, OpenVAF, Magic, Netgen, KLayout, Yosys, OpenROAD
with OpenROAD-flow-scripts under $FLOW_HOME (/opt/orfs/flow when unset),
Python 3.11 with its venv module (the Python packages come from PyPI through
requirements.txt), the SKY130 PDK under $PDK_ROOT,
and `signoff`, the sign-off command installed on the machine. `signoff` runs the benches at the corners
of the locked limits files, extracts and checks the drawn core, and holds
each figure to its row. Only SIGNOFF PASS on its last line is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending
with its reason.
