Cuastim channel datasheet
=========================

Cuastim is one biphasic current-stimulator channel on the SKY130 5 V devices.
A 5-bit DAC sets a reference current of code x 1 uA. A cascoded PMOS mirror
multiplies it by ten into the electrode, so the stimulus is code x 10 uA, up
to 310 uA. The driver rail V_INT is set by a regulator with two feedback
paths into one node, the divider and the monitor error dI, so that

    V_INT = V_REF (1 + R1/R2) + R1 dI

with R1 = 1.15 MOhm and R2 = 1.53 MOhm. V_INT rests at 2.1 V and rises only
when the source starts to lose current into a high-impedance electrode.

Both phases share one source reference (PM2), one reference monitor (PM7),
one sink diode and one stimulus monitor, so their ratio errors cancel
between the phases. Only the source pair PM5 and PM9 differs between them.
The H-bridge, its monitors and the error mirror form the drawn core
(``cuastim_core``, doc/layout.rst), and every figure below that involves the
core comes from its extracted netlist.

Changes from the reference design
---------------------------------

The technique is that of "Current Stimulator with Adaptive Supply Regulator
for Artificial Retina Prosthesis" (section 2.2), built in a 0.35 um BCD
process with rails up to 15 V. On SKY130 the rail is 5 V, so the load range
is 0 to 7 kOhm in place of 0 to 20 kOhm, and the step is 10 uA in place of
20 uA to keep 310 uA within the compliance of a 5 V rail. The 10:1 source
mirror and the 1/10 monitor mirrors are kept. The design adds cascodes on
every mirror, a sink and monitor shared by both phases, a dummy path that
keeps the rail's load constant around the phases, and a native OTA input
pair with a tail boost of k dI for slew.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDDH
     - supply
     - 4.5 to 5.5 V
     - main supply
   * - VDD18
     - supply
     - 1.62 to 1.98 V
     - logic supply of the level shifters
   * - VSS
     - supply
     - 0 V
     - ground, also the electrode return through BALEN
   * - VREF
     - input
     - 1.2 V
     - regulator reference
   * - IREF
     - input
     - 10 uA
     - DAC reference current, sunk by the DAC's diode
   * - D0 to D4
     - input
     - 1.8 V logic
     - amplitude code, D4 is the MSB
   * - CATH, ANOD
     - input
     - 1.8 V logic
     - source to the electrode for the cathodic or anodic phase, into the
       dummy path otherwise
   * - SHORT
     - input
     - 1.8 V logic
     - BALEN, both electrodes to VSS
   * - CH, REF
     - output
     - 0 to V_INT
     - electrode terminals
   * - VINT
     - output
     - 2.1 V to VDDH
     - regulated driver rail, for observation only

Operation
---------

A pulse is run by the sequencer (rtl/cuastim_sequencer.sv) from a 1 MHz
clock, so widths are counted in 1 us steps.

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles
     - SHORT
     - D[4:0]
     - CATH
     - ANOD
   * - release
     - 1
     - 0
     - 0
     - 0
     - 0
   * - lead, source into the dummy path
     - 4
     - 0
     - code
     - 0
     - 0
   * - cathodic
     - width_cath
     - 0
     - code
     - 1
     - 0
   * - gap
     - width_gap, at least 1
     - 0
     - code
     - 0
     - 0
   * - anodic
     - width_anod
     - 0
     - code
     - 0
     - 1
   * - trail, source into the dummy path
     - 1
     - 0
     - code
     - 0
     - 0
   * - dead cycle
     - 1
     - 0
     - 0
     - 0
     - 0
   * - short
     - width_short, then idle
     - 1
     - 0
     - 0
     - 0

Code and the four widths are latched together when a trigger is accepted.
A zero cathodic or anodic width refuses the pulse, and a trigger during a
pulse is ignored. SHORT is asserted while idle and under reset.

In the lead, the gap and the trail the source runs into the dummy path,
which ends in the sink diode, so the rail's load and the sink's bias are
already those of the phase when it starts. While SHORT is asserted, one DAC
unit (the idle unit) keeps 1 uA in PM2, so the source gate PG rests at its
code-1 bias. This costs about 11 uA between pulses (1 uA in PM2 and 10 uA
in PM9's dummy path).

.. list-table:: Sequencer ports
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - in
     - 1
     - 1 MHz clock
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - trigger
     - in
     - 1
     - starts one pulse on a rising edge, synchronised inside
   * - code
     - in
     - 5
     - amplitude
   * - width_cath, width_gap, width_anod, width_short
     - in
     - 8 each
     - step widths in clock cycles
   * - cath, anod, short
     - out
     - 1 each
     - phase controls and BALEN
   * - dac
     - out
     - 5
     - latched code while a source runs, zero otherwise
   * - busy
     - out
     - 1
     - a pulse is in progress

Electrical characteristics
--------------------------

The figures come from the whole ``signoff run`` of signoff/channel.toml and
signoff/core.toml in the last clean-clone run of ``.ci/run``. Every bench
simulates the drawn core's extracted netlist (Magic, capacitance only) with
the schematic netlists of the DAC, the regulator and the level shifters,
which keep their estimated wire loads. The model rows compare the
Verilog-A model with that transistor channel (Behavioural model, below).
Each cell is the worst value at its corner: tt (5.0 V, 27 C), slow_cold (ss, 4.5 V,
0 C, passives high) and fast_hot (ff, 5.5 V, 70 C, passives low).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - tt
     - slow_cold
     - fast_hot
     - Limit
   * - Phase current change over load
     - code 31, 0 to 7 kOhm, against 3.5 kOhm
     - -2.25 to +0.60 %
     - -2.02 to +0.43 %
     - -2.53 to +0.68 %
     - ±5 %
   * - V_INT in a phase
     - code 31, 1 kOhm
     - 2.13 V
     - 2.13 V
     - 2.13 V
     - 2.6 V max
   * - Settling to 5 %
     - code 31, 7 kOhm, from rest
     - 1.06 us
     - 1.12 us
     - 0.99 us
     - 10 us max
   * - Phase mismatch
     - code 31, 0 to 7 kOhm (seven loads), mean ± 3 sigma, 30 samples
     - -0.64 to +0.58 %
     - -0.64 to +0.54 %
     - -0.70 to +0.58 %
     - ±1.5 %
   * - DNL, INL
     - codes 1 to 31, 3.5 kOhm, end-point fit
     - 0.019, 0.14 LSB
     - 0.017, 0.13 LSB
     - 0.023, 0.14 LSB
     - 0.5, 1 LSB max
   * - Loop phase margin
     - code 31, 0 and 7 kOhm
     - 80.5 deg
     - 84.3 deg
     - 75.7 deg
     - 50 deg min
   * - Start-up time
     - 5 V ramp in 10 us, V_INT to 2 % of rest
     - 14.1 us
     - 14.3 us
     - 13.8 us
     - 50 us max
   * - Stray charge at power-up
     - sequencer in reset, 1 kOhm
     - 0.60 pC
     - 0.92 pC
     - 0.17 pC
     - 10 pC max
   * - Supply current, stimulus excluded
     - code 31, 3.5 kOhm, in a phase
     - 91.8 uA
     - -
     - -
     - 250 uA max
   * - Charge per phase
     - codes 31 and 16, 3.5 kOhm, 50 us, sequencer in the loop
     - -1.21 to -0.52 %
     - -1.36 to -0.67 %
     - -1.06 to -0.37 %
     - ±3 % (tt), ±10 %
   * - Core current alone
     - 31 uA from IDAC, V_INT held high, 3.5 kOhm
     - +0.036 %
     - +0.013 %
     - +0.066 %
     - ±3 %
   * - Light-load monitor difference (PM7 over the stimulus monitor)
     - code 31, 1 kOhm, V_INT at rest
     - +0.023 uA
     - +0.020 uA
     - +0.030 uA
     - ±0.1 uA (own row)
   * - DAC output at code 31
     - DAC into the core, V_INT at rest
     - 30.87 uA
     - 30.78 uA
     - 30.94 uA
     - 30.38 to 31.62 uA (own row)
   * - Model against transistors
     - code 31, 0 to 7 kOhm, each phase
     - 0.17 %
     - 0.29 %
     - 0.27 %
     - 2 % max

The phase mismatch is worst where the cathodic phase runs on the loop and
the anodic phase still on its own source, between about 2 and 2.5 kOhm. The
same 30 seeds at every 250 Ohm from 0 to 7 kOhm (``make sweep``,
runs/mismatch_sweep.md, extracted core) find no load worse than the row's
points: -0.68 % at 2.25 kOhm (tt), -0.64 % at 2 kOhm (slow_cold) and -0.70 %
at 2.5 kOhm (fast_hot). The kit models mismatch mostly through voff and
nfactor, so these figures understate the mismatch of strongly inverted
devices.

Low codes and idle current
~~~~~~~~~~~~~~~~~~~~~~~~~~

One pulse at each code into 3.5 kOhm (``make low-codes``,
runs/low_codes.md, extracted core) gives these charge errors per phase,
cathodic and anodic. The low codes lose charge at the phase start, while the
cascode gates swing and the DAC's current recharges IDAC.

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - slow_cold
     - fast_hot
   * - 1
     - -4.03, -3.05 %
     - -4.95, -4.16 %
     - -3.31, -2.53 %
   * - 2
     - -2.05, -1.58 %
     - -2.76, -2.32 %
     - -1.53, -1.14 %
   * - 3
     - -1.50, -1.17 %
     - -1.99, -1.72 %
     - -1.09, -0.77 %
   * - 31
     - -1.22, -0.95 %
     - -1.37, -1.12 %
     - -1.07, -0.76 %

V_INT peaks at 2.13 to 2.16 V in a code-1 pulse. Between pulses the channel
draws 33.4 uA from VDDH at tt (the same run). By design about 11 uA of it
is the idle unit's: 1 uA in PM2 and 10 uA in PM9's dummy path.

Crossings
~~~~~~~~~

The core, sinkdc, stability, startup, settle, load and linearity benches
were run once at six crossings of the specification's ranges (``make
crossings``, runs/crossings.md, extracted core): ss at 0 C and 4.5 V with
nominal passives, ff at 70 C and 4.5 V, ss with passives low and ff with
passives high, each at 4.5 and 5.5 V. Every row is met there. The worst
current error is -2.85 % (ss, passives low), the lowest phase margin
75.2 deg (ff, 4.5 V) and the largest stray charge 1.06 pC.

Behavioural model
-----------------

model/cuastim_channel.va is a Verilog-A model of the channel, compiled by
OpenVAF (``make model``, build/model/cuastim_channel.osdi). It takes the
channel's pins VDDH, VINT, CH, REF, D0 to D4, CATH, ANOD and VSS. The
electrode and BALEN are not part of it and sit in the deck. It is a
continuous-time model, with no cross, timer, transition, idtmod or
absdelay. Its equations follow the blocks:

.. list-table::
   :header-rows: 1

   * - Block
     - Equation
   * - DAC
     - I_DAC = i_lsb x code x (1 + lambda_dac (V_INT - v_int0))
   * - Source (PM9 into REF, PM5 into CH)
     - I = k x I_DAC x t(V_SD) x (1 + lambda (V_SD - v_sd0)), with
       t = x (2 - x) for x = V_SD / v_knee below 1 and t = 1 above
   * - Error current
     - dI = max(0, k_ref x I_DAC - I / k_mon) during a phase, zero otherwise
   * - Regulator
     - V_INT = min(V_REF (1 + r1/r2) + r1 dI, VDDH - v_drop), reached
       through a lag of t_loop
   * - Sink, through its steering switch
     - I = beta/2 (V - v_t)^2 on CH in the cathodic phase and on REF in
       the anodic phase

The model bench (benches/model.py) extracts every parameter at the corner
that it runs, from block simulations of the transistor netlists that the
channel benches use (the core extracted, the other blocks as schematics).
Nothing is carried from one run to another.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block simulation
     - tt
     - slow_cold
     - fast_hot
   * - i_lsb
     - DAC at code 31 into the core, V_INT at rest, over 31
     - 0.9959 uA
     - 0.9928 uA
     - 0.9979 uA
   * - lambda_dac
     - DAC output against its voltage, over 2 V
     - 0.38 %/V
     - 0.44 %/V
     - 0.31 %/V
   * - v_int0
     - regulator, no current out of FB
     - 2.1015 V
     - 2.1018 V
     - 2.1021 V
   * - k_cath, k_anod
     - PM9 and PM5 over the DAC current at V_SD = 1 V (v_sd0)
     - 9.9993
     - 9.9990
     - 9.9997
   * - lambda
     - source current against V_SD from 1 to 2 V
     - 0.038 %/V
     - 0.032 %/V
     - 0.048 %/V
   * - v_knee
     - source current below 1 V, where it keeps half its value or more
     - 0.229 V
     - 0.214 V
     - 0.251 V
   * - k_ref
     - PM7 over the DAC current
     - 1.0003
     - 1.0002
     - 1.0005
   * - k_mon
     - sink current over the stimulus monitor's, 0 to 400 uA
     - 10.003
     - 10.004
     - 10.002
   * - r1, r2
     - V_INT against current drawn out of FB, 0 to 1 uA
     - 1.150, 1.531 MOhm
     - 1.250, 1.664 MOhm
     - 1.039, 1.382 MOhm
   * - v_drop
     - V_INT at the end of that sweep, 372 uA load
     - 18.6 mV
     - 18.8 mV
     - 19.2 mV
   * - v_t, beta
     - V(CH) against current into CH, 100 to 400 uA, cathodic steering
     - 0.720 V, 11.1 mA/V2
     - 0.780 V, 12.5 mA/V2
     - 0.633 V, 9.06 mA/V2
   * - BALEN
     - CH and REF at 0.1 V with SHORT asserted, mean of the two
     - 413 Ohm
     - 500 Ohm
     - 384 Ohm

The lag of V_INT (t_loop, 0.5 us), the 20 ns edge of the phase bits
(t_edge), the 1 nS that holds CH and REF to VSS and the smoothing widths of
the max and min functions are numerical and are not extracted. The
transistor loop settles in about 1 us, and the figures below are means over
the last 40 us of each phase.

The same bench runs the model and the transistor channel at full scale
into 0, 1, 2, 3.5, 5 and 7 kOhm with the load bench's timing and compares
the mean current of each phase. The model stays within 0.29 % of the
transistors at every corner, against the 2 % of model_agreement.

The model does not show what happens at the phase edges (the first
microseconds of a phase, where low codes lose charge), the idle DAC unit,
noise or mismatch. It is meant for system simulations of many pulses, where
the transistor channel is too slow.

Pulse train
~~~~~~~~~~~

``make train`` runs the model bench at tt, the phase_mismatch row at tt
(30 samples at each of its seven loads), and then 1000 pulses on the model
with the sequencer in d_cosim (tools/pulse_train.py). The pulses are code
31 with 50 us phases, a 10 us gap and a 20 us short, triggered every
150 us into 3.5 kOhm and 100 nF. BALEN closes after each pulse until the
next one starts. The anodic source ratio is scaled so that one pulse of the
model has the worst mean ± 3 sigma of the row at tt (-0.638 %, from 30
samples at each of the row's seven loads). The residual electrode voltage
at the end of each short (runs/pulse_train.md):

.. list-table::
   :header-rows: 1

   * - After pulse
     - Residual
   * - 1
     - -0.52 mV
   * - 10
     - -3.69 mV
   * - 1000 (the worst)
     - -6.55 mV

The row's figure is a mean over the last 40 us of each phase, while the
residual follows the charge of whole phases. The first pulse leaves 56 pC,
0.37 % of a 15.4 nC phase (the same run's log,
build/train/run/train.txt). SHORT stays asserted for 33 us between
pulses, and BALEN discharges the electrode through R_E and both switches
with a time constant of 0.43 ms, so each short removes about 7 % of the
residual. The residual settles where that equals the charge of one pulse.
It is a model figure at tt, and it grows in proportion to the phase
mismatch.

Sequencer verification
----------------------

The sequencer is checked by three command benches of signoff/channel.toml,
each run once (no analog corner bears on it).

.. list-table::
   :header-rows: 1

   * - Bench
     - What runs
     - Result
   * - seqbench
     - benches/seqbench.py: the RTL in ngspice's d_cosim on Icarus, driving
       the model, the electrode (1 kOhm and 100 nF) and BALEN. A Python
       reference written from the table under Operation gives the expected
       pins of every cycle.
     - 0 failures in 226 checks
   * - seqreset
     - benches/seqreset_tb.sv in Icarus: an asynchronous reset in each of
       the nine states, and at power-up, with every output counted that is
       x or z under reset and for three cycles after it
     - 0 unknown outputs
   * - flow
     - benches/flow.py: the stock OpenROAD flow on sky130hd (flow/config.mk,
       flow/constraint.sdc), with the slow (ss, 100 C, 1.60 V) and fast (ff,
       -40 C, 1.95 V) Liberty, a 1 us clock with 0.25 ns uncertainty, a 5 %
       derate and a hold margin of 0.25 ns
     - 0 routing violations, setup slack 795.75 ns, hold slack
       0.24 ns, 308 cells (3216 um2) after synthesis

The sequencer bench checks the pins of each phase (order, width, code and
busy) for width sets from 1/0/1/0 to 255/255/255/255, the separating gap
and the dead cycle, that cath and anod are never asserted together and
short never with a non-zero dac, that a zero cathodic or anodic width is
refused and a trigger during a pulse is ignored, that code and widths are
latched at the trigger, that a reset in every phase returns to short with
no electrode current, and the charge of each phase against code x 10 uA x
width within a tenth of one cycle's charge.

Curves
------

The curves come from the same clean-clone run (extracted core, corners tt,
slow_cold and fast_hot) and are made by ``python3 tools/plots.py
build/signoff/channel/spec doc/plots``. The layout plot is made from the
GDS by ``make plots``.

.. image:: plots/channel.png

Two sequenced pulses, code 31 and code 16, into 3.5 kOhm and 100 nF
(channel bench).

.. image:: plots/load.png

Phase current and V_INT against electrode resistance at code 31 (load
bench).

.. image:: plots/loop.png

Loop gain of the regulator with the dI path closed, at 0 and 7 kOhm
(stability bench).

.. image:: plots/linearity.png

DNL and INL of the delivered current against code at 3.5 kOhm (linearity
bench).

.. image:: plots/model.png

Phase current of the Verilog-A model and of the transistors against
electrode resistance at code 31, and their difference (model bench, the
model's parameters extracted at each corner).

.. image:: plots/residual.png

Residual electrode voltage at the end of each short over 1000 pulses, model
at tt (``make train``, runs/pulse_train.md).

.. image:: plots/core_layout.png

The drawn core, 203 x 678 um, turned a quarter turn (doc/layout.rst).
