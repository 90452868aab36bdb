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
code-1 bias. Between pulses the channel therefore draws about 11 uA from
V_INT beyond the regulator's own bias (1 uA in PM2 and 10 uA in PM9's dummy
path).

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

The figures come from one whole run of ``signoff run signoff/channel.toml``
on the schematic netlists with estimated wire loads. None comes from an
extracted layout or from the model. Each cell is the worst value at its
corner: tt (5.0 V, 27 C), slow_cold (ss, 4.5 V, 0 C, passives high) and
fast_hot (ff, 5.5 V, 70 C, passives low).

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
     - -2.20 to +0.67 %
     - -1.97 to +0.52 %
     - -2.49 to +0.73 %
     - ±5 %
   * - V_INT in a phase
     - code 31, 1 kOhm
     - 2.14 V
     - 2.14 V
     - 2.14 V
     - 2.6 V max
   * - Settling to 5 %
     - code 31, 7 kOhm, from rest
     - 0.87 us
     - 0.96 us
     - 0.80 us
     - 10 us max
   * - Phase mismatch
     - code 31, 3.5 kOhm, mean ± 3 sigma, 30 samples
     - -0.65 to +0.35 %
     -
     -
     - ±1.5 %
   * - DNL, INL
     - codes 1 to 31, 3.5 kOhm, end-point fit
     - 0.021, 0.14 LSB
     - 0.018, 0.14 LSB
     - 0.023, 0.14 LSB
     - 0.5, 1 LSB max
   * - Loop phase margin
     - code 31, 0 and 7 kOhm
     - 64.7 deg
     - 67.6 deg
     - 62.5 deg
     - 50 deg min
   * - Start-up time
     - 5 V ramp in 10 us, V_INT to 2 % of rest
     - 14.1 us
     - 14.3 us
     - 13.6 us
     - 50 us max
   * - Stray charge at power-up
     - sequencer in reset, 1 kOhm
     - 0.15 pC
     - 0.05 pC
     - 0.14 pC
     - 10 pC max
   * - Supply current, stimulus excluded
     - code 31, 3.5 kOhm, in a phase
     - 91.9 uA
     - -
     - -
     - 250 uA max
   * - Charge per phase
     - codes 31 and 16, 3.5 kOhm, 50 us, sequencer in the loop
     - -1.20 to -0.44 %
     - -1.36 to -0.59 %
     - -1.02 to -0.29 %
     - ±3 % (tt), ±10 %

V_INT rests at 2.1 V between pulses and reaches about 3.4 V in a phase
into 7 kOhm. Transients of V_INT of a few hundred mV, lasting about 1 us,
follow the phase edges (up to 0.25 V above the settled value at the anodic
start, slow_cold), while the sink and its monitor turn on after the
reference monitor. They cost no headroom, because the source is a current
source, and their charge error is part of the charge-per-phase figures.

Curves
------

The curves come from the same run (schematic, corners tt, slow_cold and
fast_hot) and are made by ``python3 tools/plots.py build/signoff/channel/spec
doc/plots``.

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
