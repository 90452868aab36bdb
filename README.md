# Cuastim

Cuastim is one biphasic current-stimulator channel for a retinal or neural
implant SoC, built on the SKY130 5 V devices (g5v0d10v5). It drives 10 to
310 uA in 10 uA steps into an electrode of 0 to 7 kOhm in series with 100 nF,
with 50 us phases. A regulator raises the driver rail V_INT only as far as
the electrode needs: the current lost by the source at high load is mirrored
out of the regulator's feedback node, so

    V_INT = V_REF (1 + R1/R2) + R1 dI

and V_INT rests at 2.1 V between pulses. The technique follows "Current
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
                                                     [ PM7 x1, dummy path, shared sink ]
 IREF --> [ cuastim_dac ] ---- IDAC ---------------> [ with its x1/10 monitor, steering ]
 D[4:0]        | NBIAS (OTA tail)                    [ and BALEN switches              ]
               +--> regulator                                 ^ V_INT-level controls
 CATH, ANOD --> [ cuastim_level_shifter x2 ] -----------------+
 SHORT ---------------------------------------------------------> BALEN

 [ cuastim_sequencer, SystemVerilog on sky130_fd_sc_hd ] drives CATH, ANOD, SHORT and D[4:0]
```

The H-bridge and the error mirror form `cuastim_core`, the part that will be
drawn. `cuastim_channel` joins the five blocks with estimated wire loads.

| Cell | File |
|---|---|
| cuastim_dac | spice/cuastim_dac.spice |
| cuastim_hbridge | spice/cuastim_hbridge.spice |
| cuastim_error_mirror | spice/cuastim_error_mirror.spice |
| cuastim_regulator | spice/cuastim_regulator.spice |
| cuastim_level_shifter | spice/cuastim_level_shifter.spice |
| cuastim_core | spice/cuastim_core.spice |
| cuastim_channel | spice/cuastim_channel.spice |
| cuastim_sequencer | rtl/cuastim_sequencer.sv |

## Results

All figures come from one whole run of `signoff run signoff/channel.toml`
on the schematic netlists, with estimated wire loads and no extracted layout
(SIGNOFF OPEN, every failure on the pending list). Each value is the worst
at its corner. No figure comes from the model yet, and no row is judged on an
extracted layout yet, although the specification asks for that on
current_error, vint_1k and settling.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| current_error | ±5 % | -2.20 % | -1.97 % | -2.49 % | load |
| current_error_stretch | ±2 % (stretch) | -2.20 %, missed | -1.97 % | -2.49 %, missed | load |
| vint_1k | ≤ 2.6 V | 2.14 V | 2.14 V | 2.14 V | load |
| settling | ≤ 10 us | 0.87 us | 0.96 us | 0.80 us | settle |
| phase_mismatch | ±1.5 %, mean ± 3 sigma of 30 samples | -0.65 % to +0.35 % | | | mismatch |
| phase_mismatch_stretch | ±0.5 % (stretch) | -0.65 %, missed | | | mismatch |
| dnl | ≤ 0.5 LSB | 0.021 LSB | 0.018 LSB | 0.023 LSB | linearity |
| inl | ≤ 1 LSB | 0.14 LSB | 0.14 LSB | 0.14 LSB | linearity |
| phase_margin | ≥ 50 deg | 64.7 deg | 67.6 deg | 62.5 deg | stability |
| startup_time | ≤ 50 us | 14.1 us | 14.3 us | 13.6 us | startup |
| startup_charge | ≤ 10 pC | 0.15 pC | 0.05 pC | 0.14 pC | startup |
| supply_current | ≤ 250 uA, tt | 91.9 uA | | | supply |
| pulse_typical | ±3 %, tt | -1.20 % | | | channel |
| pulse | ±10 % | -1.20 % | -1.36 % | -1.02 % | channel |
| sink_monitor_di | ≤ 0.1 uA (own row) | 0.031 uA | 0.030 uA | 0.036 uA | sinkdc |
| model_agreement | ≤ 2 % | not built | | | |
| sequencer_bench, sequencer_reset, flow_* | see signoff/channel.limits.toml | not built | | | |

The phase margin is the lower of 0 and 7 kOhm, which is 7 kOhm at every
corner. The planted fault (tests/faults/dI_to_tail.patch) was caught by
current_error in the same run. The whole run took 698 s of wall time on
8 cores.

## Use

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make` | builds the sequencer for ngspice's d_cosim and runs the channel bench at typical with the sequencer in the loop, printing its figures |
| `make check` | builds the gm/ID tables, runs the tests (pytest), then `signoff run` on each configuration in signoff/, then prints the open items of signoff/pending |

`.ci/run` installs the Python packages that the tests use and calls
`make check`. Its last full run, on a clean clone with an empty HOME, took
671 s of wall time on 8 cores and ended SIGNOFF OPEN with exit 0.

## Tools

The project needs ngspice 45 with XSPICE and the Icarus shim (ivlng),
Icarus Verilog, Python 3 with numpy and pytest, the SKY130 PDK under
$PDK_ROOT, and `signoff`, the sign-off command installed on the machine.
`signoff` runs the benches at the corners of signoff/channel.limits.toml and
holds each figure to its row. Only SIGNOFF PASS on its last line is signed
off. SIGNOFF OPEN means that everything that failed stands in signoff/pending
with its reason.
