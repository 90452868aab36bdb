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
   * - break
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
which keep their estimated wire loads. None comes from the model. Each cell
is the worst value at its corner: tt (5.0 V, 27 C), slow_cold (ss, 4.5 V,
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

.. image:: plots/core_layout.png

The drawn core, 203 x 678 um, turned a quarter turn (doc/layout.rst).
