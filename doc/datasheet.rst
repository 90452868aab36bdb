Cuastim channel datasheet
=========================

Cuastim is one biphasic current-stimulator channel on the SKY130 5 V devices.
A 5-bit DAC sets a reference current of code x 1 uA. A cascoded PMOS mirror
multiplies it by ten into the electrode, so the stimulus is code x 10 uA, up
to 310 uA. The driver rail V_INT is set by a regulator with two feedback
paths into one node, the divider and the monitor error dI, which the error
mirror draws out of the feedback node with a gain k_e, so that

    V_INT = V_REF (1 + R1/R2) + k_e R1 dI

with R1 = 1.15 MOhm and R2 = 1.53 MOhm at tt and k_e = 0.75 (NM2 of three
units against NM1 of four). V_INT rests at 2.1 V and rises only when the
source starts to lose current into a high-impedance electrode.

The gain is held below one because at light load dI is mostly the random
error of one PM7 unit against PM9 and of one monitor unit against the
sink, and the mirror turns it into V_INT. At k_e = 0.75, V_INT into 1 kOhm
stays under 2.6 V at mean plus three sigma at every corner
(vint_1k_spread). A gain of 1 or more would hold the current more tightly
over load but fails that row, and at 0.75 both stretch rows of the
specification are missed (Electrical characteristics). The trade is set
out in doc/design_notes.rst, section Margin.

Both phases share one source reference (PM2), one reference monitor (PM7),
one sink diode and one stimulus monitor, so their ratio errors cancel
between the phases. Only the source pair PM5 and PM9 differs between them.
The H-bridge, its monitors and the error mirror form the core
(``cuastim_core``). Every block is drawn, and the channel is one macro
with its LEF (doc/layout.rst). Every figure below that involves the channel
comes from the blocks' extracted netlists, joined by the channel's
schematic with estimated wire loads between them.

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
pair whose tail is boosted by twice dI for slew. The error current reaches
the feedback node through a mirror of gain 0.75 (k_e).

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
   * - SHORTC, SHORTR
     - input
     - 1.8 V logic
     - BALEN, CH to VSS and REF to VSS. SHORTR also keeps the DAC's idle
       unit on and clears the H-bridge's phase memory
   * - SLEEP
     - input
     - 1.8 V logic
     - standby: reference branch open, bias off, V_INT discharged to VSS.
       SHORTC and SHORTR must be asserted and D[4:0] zero while it is high
   * - SENSE
     - input
     - 1.8 V logic
     - enables the residual comparator and its bias
   * - HI, LO
     - output
     - 1.8 V logic
     - CH above +20 mV, CH below -20 mV, both low while SENSE is low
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
     - SHORTC, SHORTR
     - D[4:0]
     - CATH
     - ANOD
   * - release
     - 1
     - 0, 0
     - 0
     - 0
     - 0
   * - lead, source into the dummy path
     - 4
     - 0, 0
     - code
     - 0
     - 0
   * - cathodic
     - width_cath
     - 0, 0
     - code
     - 1
     - 0
   * - gap
     - width_gap, at least 1
     - 0, 0
     - code
     - 0
     - 0
   * - anodic
     - width_anod
     - 0, 0
     - code
     - 0
     - 1
   * - trail, source into the dummy path
     - 1
     - 0, 0
     - code
     - 0
     - 0
   * - dead cycle
     - 1
     - 0, 0
     - 0
     - 0
     - 0
   * - short
     - width_short
     - 1, 1
     - 0
     - 0
     - 0
   * - sense, SENSE high
     - 2, then idle or a correction
     - 0, 1
     - 0
     - 0
     - 0

A zero cathodic or anodic width refuses the pulse. SHORTC and SHORTR are
asserted while idle and under reset. The reset is asynchronous, and no clock
is guaranteed while it is low, so a reset during a phase clears dac, cath
and anod and asserts SHORTC and SHORTR at the same instant, with no dead
cycle between them. The electrode is then shorted while the sink and the
source are still turning off, for the few nanoseconds of the switches'
edges.

In the lead, the gap and the trail the source runs into the dummy path,
which ends in the sink diode, so the rail's load and the sink's bias are
already those of the phase when it starts. While SHORTR is asserted, one DAC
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
     - starts one pulse on a rising edge, through a two-flop synchroniser
   * - code
     - in
     - 5
     - amplitude, sampled when busy rises
   * - width_cath, width_gap, width_anod, width_short
     - in
     - 8 each
     - step widths in clock cycles, sampled when busy rises
   * - cath, anod
     - out
     - 1 each
     - phase controls
   * - shortc, shortr
     - out
     - 1 each
     - BALEN, CH side and REF side
   * - dac
     - out
     - 5
     - latched code while a source runs, zero otherwise
   * - busy
     - out
     - 1
     - a pulse, or the wake before it, is in progress
   * - standby_en
     - in
     - 1
     - standby between pulses, read each time the sequencer returns to idle
   * - sleep
     - out
     - 1
     - drives SLEEP
   * - balance_en
     - in
     - 1
     - corrections after an out-of-window sense, sampled when busy rises
   * - code_fix, width_fix
     - in
     - 5, 8
     - amplitude and width of each correction, sampled when busy rises
   * - res_hi, res_lo
     - in
     - 1 each
     - from HI and LO, sampled at the edge that ends the sense
   * - sense
     - out
     - 1
     - drives SENSE
   * - status_hi, status_lo
     - out
     - 1 each
     - result of the last sense, held until the next one, 0 after reset

Code, the four widths, balance_en, code_fix and width_fix pass through no synchroniser. They are sampled
together at the third rising clock edge after the trigger rises, the edge
at which busy rises, or at the fourth if the rise falls within the setup or
hold window of the first synchronising flop. They must therefore be stable
from the rise of the trigger until busy rises, at most 4 clock cycles
(4 us at 1 MHz). A trigger during a pulse is ignored and does not sample
them again. The synchroniser resets to 1, so a trigger that is held high
through reset or power-up starts nothing, and the next pulse needs a new
rising edge.

Standby
~~~~~~~

With standby_en high the sequencer raises sleep on the edge at which it
returns to idle, once the short's minimum width has passed, so the channel
sleeps between pulses. SLEEP opens the DAC's reference branch with a series
switch, so the shared reference's copy for the channel stops, and it pulls
NBIAS to VSS, which turns off the DAC, the OTA's tail, the minimum load and
the idle unit. A switch driven at the VDDH level pulls the pass device's
gate to VDDH, the DAC's output and with it the mirror gate line PG are
parked at V_INT, and a weak pull-down then discharges V_INT to VSS in 18 to
36 us. PG is parked within about 1 us, long before V_INT has fallen, so it
follows V_INT down and is never driven below VSS. SHORTC and SHORTR stay asserted
throughout.

A trigger while asleep lowers sleep and runs the wake before the pulse's
own release and lead:

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles
     - SHORTC, SHORTR
     - D[4:0]
     - CATH, ANOD
   * - wake, the regulator restarts from V_INT at 0 V
     - 10
     - 1
     - 0
     - 0
   * - wake release
     - 1
     - 0
     - 0
     - 0
   * - fill, full scale into PM9's dummy path
     - 2
     - 0
     - 31
     - 0
   * - fill dead cycle
     - 1
     - 0
     - 0
     - 0
   * - settling short, PG back to the idle unit's bias
     - 8
     - 1
     - 0
     - 0

The pulse then runs as above, so a pulse from standby reaches its cathodic
phase 22 cycles later than one from an awake channel (27 cycles after sleep
falls, against 5). The fill charges PG, VBC and SNK, which sleep emptied,
and the settling short lets PG come back from the full-scale bias to the
bias at which an awake channel rests, so that the first pulse after a wake
carries the charge of an awake one. A trigger during the wake is ignored,
and a reset during it returns to idle with sleep low, after which sleep
rises on the first edge if standby_en is high. Once asleep the channel
stays asleep until the next trigger, even if standby_en falls, and it stays
awake after that pulse. With standby_en low the sequencer runs exactly as
without the mode.

Residual-voltage monitor
~~~~~~~~~~~~~~~~~~~~~~~~

BALEN clears a pulse's imbalance in the short and between pulses, so the
monitor matters where the short cannot: at high pulse rates, with a short
that has weakened or failed, or with an electrode that leaks. After the
short of every pulse the sequencer releases SHORTC for two cycles while
SHORTR holds REF at VSS. No current then flows in the electrode, so CH
shows the voltage left on its capacitor. SENSE enables the comparator
(cuastim_residual), which compares CH with +20 mV (HI) and -20 mV (LO).
The sequencer samples HI and LO at the clock edge that ends the second
sense cycle and holds the result on status_hi and status_lo until the next
sense. Enabling the comparator disturbs CH through the electrode's
resistance, and at slow_cold with 3.5 kOhm or more a residual several
millivolts beyond the lower trip is read as inside the window. On the same
edge SHORTC is asserted again, unless a correction follows, whose release
opens both switches. The comparator draws no current from CH,
and its bias, four units off the DAC's NBIAS line, runs only while SENSE is
high. CH reaches the comparator's input pairs only through a switch closed
while SENSE is high, so that in a phase CH carries a few femtofarads of the
comparator instead of its 24 pF of gate.

With balance_en high, a result with exactly one of HI and LO set starts a
correction of the opposite sign: release, lead, one phase of width_fix
cycles at code_fix (cathodic after HI, anodic after LO), trail, dead cycle,
short and a new sense. A cathodic phase lowers the voltage that CH shows in
the sense. At most four corrections follow one pulse, and the status
outputs keep the last result, so a status still set after a pulse with
balancing means that four corrections did not bring the electrode into the
window. With balance_en low every pulse still senses and reports, and
nothing is corrected. With standby, sleep follows the last sense.

One correction moves the electrode by code_fix x 10 uA x width_fix / C.
A packet above 4 nC (40 mV on 100 nF, twice the window's half-width) could
jump the whole window and overshoot, and one below 0.25 nC would not
return the worst imbalance of one pulse at the mismatch limit (233 pC). With
balance_en high the sequencer therefore refuses a pulse whose code_fix x
width_fix lies outside 25 to 400 (at 1 us a cycle), as it refuses a pulse
with a zero width. Code 4 for 8 us (320 pC, 3.2 mV) suits a small steady
imbalance, and code 16 for 20 us (3.2 nC) a residual of tens of millivolts.

Electrical characteristics
--------------------------

The figures come from the whole ``signoff run`` of signoff/channel.toml and
signoff/core.toml in the clean-clone run of ``.ci/run`` on commit 863936c
(1242 s), in which every configuration signs off. Every channel bench
simulates the extracted netlists of the blocks (Magic, capacitance only),
joined by the channel's schematic with the estimated wire loads of
benches/wire_load.inc, and the comparator's trip rows simulate the
comparator extracted alone. The model rows compare the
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
     - -3.02 to +0.84 %
     - -2.73 to +0.67 %
     - -3.37 to +0.89 %
     - ±5 %
   * - Phase current change over load, stretch goal
     - as above
     - -3.02 %, missed
     - -2.73 %, missed
     - -3.37 %, missed
     - ±2 % (stretch)
   * - V_INT in a phase
     - code 31, 1 kOhm
     - 2.12 V
     - 2.12 V
     - 2.13 V
     - 2.6 V max
   * - V_INT in a phase, spread
     - code 31, 1 kOhm, higher phase, mean + 3 sigma, 30 samples
     - 2.47 V
     - 2.51 V
     - 2.41 V
     - 2.6 V max (own row)
   * - Settling to 5 %
     - code 31, 7 kOhm, from rest
     - 1.18 us
     - 1.26 us
     - 1.12 us
     - 10 us max
   * - Phase mismatch
     - code 31, 0 to 7 kOhm (seven loads), mean ± 3 sigma, 30 samples
     - -1.00 to +0.65 %
     - -0.97 to +0.69 %
     - -1.03 to +0.63 %
     - ±1.5 %
   * - Phase mismatch, stretch goal
     - as above
     - -1.00 %, missed
     - -0.97 %, missed
     - -1.03 %, missed
     - ±0.5 % (stretch)
   * - DNL, INL
     - codes 1 to 31, 3.5 kOhm, end-point fit
     - 0.026, 0.19 LSB
     - 0.024, 0.19 LSB
     - 0.031, 0.19 LSB
     - 0.5, 1 LSB max
   * - Loop phase margin
     - code 31, 0 and 7 kOhm, each phase
     - 59.7 deg
     - 62.4 deg
     - 57.3 deg
     - 50 deg min
   * - Start-up time
     - 5 V ramp in 10 us, V_INT to 2 % of rest
     - 14.4 us
     - 14.8 us
     - 14.0 us
     - 50 us max
   * - Stray charge at power-up
     - sequencer in reset, 1 kOhm
     - 0.60 pC
     - 0.74 pC
     - 0.16 pC
     - 10 pC max
   * - Supply current, stimulus excluded
     - code 31, 3.5 kOhm, in a phase, reference copy included
     - 101.8 uA
     - -
     - -
     - 250 uA max
   * - Charge per phase
     - codes 31 and 16, 3.5 kOhm, 50 us, sequencer in the loop
     - -1.46 to -0.55 %
     - -1.63 to -0.72 %
     - -1.29 to -0.40 %
     - ±3 % (tt), ±10 %
   * - Core current alone
     - 31 uA from IDAC, V_INT held high, 3.5 kOhm
     - +0.032 %
     - +0.015 %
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
     - 30.86 uA
     - 30.76 uA
     - 30.93 uA
     - 30.38 to 31.62 uA (own row)
   * - Model against transistors
     - code 31, 0 to 7 kOhm, each phase
     - 0.25 %
     - 0.42 %
     - 0.17 %
     - 2 % max
   * - Model V_INT against transistors
     - code 31, 0 to 7 kOhm, each phase
     - 4.5 mV
     - 8.3 mV
     - 6.1 mV
     - 50 mV max (own row)
   * - Model full-scale current
     - code 31, 3.5 kOhm, mean of the two phases
     - 306.1 uA
     - 305.1 uA
     - 306.9 uA
     - 303.8 to 316.2 uA (own row)
   * - Model against transistors at low codes
     - codes 1 and 16, 3.5 kOhm, each phase, signed
     - -1.16 %
     - -1.20 %
     - -1.16 %
     - ±2 % (own row)
   * - Residual comparator, upper trip
     - comparator alone, CH driven without series resistance, ramp of CH at 2 mV/us, mean ± 3 sigma, 30 samples
     - +19.02 to +21.23 mV
     - +21.37 to +23.68 mV
     - +16.56 to +18.70 mV
     - +15 to +25 mV (own row)
   * - Residual comparator, lower trip
     - as above
     - -21.49 to -18.79 mV
     - -23.95 to -21.16 mV
     - -19.01 to -16.28 mV
     - -25 to -15 mV (own row)
   * - Residual comparator, current while off
     - SENSE low, VDDH and VDD18 together
     - 0.49 nA
     - 0.43 nA
     - 1.78 nA
     - 10 nA max (own row)
   * - Residual after balancing
     - one pulse at code 31, 3.5 kOhm, code_fix 16, width_fix 20, electrode pre-charged to +60 and -60 mV
     - -5.49, +7.13 mV
     - -
     - -
     - ±25 mV (own row)
   * - Wrong status readings and corrections
     - as above
     - 0
     - -
     - -
     - 0 (own row)


With the error mirror at k_e = 0.75 the full-scale current stays within
±5 % of its 3.5 kOhm value from 0 to 9.0 kOhm at tt and to 9.5 kOhm at
slow_cold, at 4.5 V and at 5 V, and it is 5.8 % low at 10 kOhm at tt
(``make load-range``, runs/load_range.md, the core from its schematic, no
mismatch).

Two rows are missed at every corner, and both are stretch goals of the
specification, the phase current change over load within ±2 % and the
phase mismatch within ±0.5 %. A stretch row gates nothing, so both
configurations sign off with them missed. Three recorded attempts at them
(runs/attempts, stretch_1_mirror_gain.md, stretch_2_four_unit_monitors.md
and stretch_3_series_monitors.md) either failed the V_INT spread row or
gave up the 1/10 monitor mirrors that the specification keeps.

The phase mismatch is worst where the cathodic phase runs on the loop and
the anodic phase still on its own source, between about 2 and 3 kOhm. The
fixed seeds fall differently on the channel's devices whenever devices are
added to the netlist, so the row's worst has moved between builds, from
-0.85 % (tt) before the bench's reference copy to -0.71 % with it and to
-0.72 % (fast_hot, 2.75 kOhm) with the split short, and vint_1k_spread's
from 2.41 V to 2.47 V and 2.40 V (slow_cold). The sweep below was recorded
before the reference copy.

The same 30 seeds at every 250 Ohm from 0 to 7 kOhm (``make sweep``,
runs/mismatch_sweep.md, extracted core) give -0.85 % at 2.5 kOhm (tt),
-0.81 % at 2.25 kOhm (slow_cold) and -0.83 % at 2.75 kOhm (fast_hot). Only
at slow_cold is a point between the row's loads worse than the row's own
-0.72 %, and it is still inside ±1.5 %. The kit models
mismatch mostly through voff and nfactor, so these figures understate the
mismatch of strongly inverted devices.

With resistance extracted as well (``make rc``, runs/rc.md, outside CI,
extracted core with the other blocks as schematics), core_current reads
-0.026, -0.043 and +0.002 % at tt, slow_cold and fast_hot. At tt the
channel bench's pulses are -1.82 % at worst (charge per phase, ±3 %), and
at slow_cold the load bench's phase current changes by -2.86 % at worst
over load (±5 %).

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
     - -4.09, -3.09 %
     - -5.00, -4.16 %
     - -3.27, -2.56 %
   * - 2
     - -2.12, -1.58 %
     - -2.85, -2.33 %
     - -1.65, -1.16 %
   * - 3
     - -1.50, -1.17 %
     - -2.03, -1.74 %
     - -1.10, -0.78 %
   * - 31
     - -1.47, -1.10 %
     - -1.63, -1.30 %
     - -1.30, -0.89 %

The peak of V_INT in a code-1 pulse and the current that the channel draws
from VDDH between pulses at tt (the same run) are 2.13 V and 33.4 uA. By design
about 11 uA of the idle current is the idle unit's, 1 uA in PM2 and 10 uA
in PM9's dummy path.

Standby figures
~~~~~~~~~~~~~~~

The standby bench runs the transistor channel (extracted core) with the
sequencer in d_cosim and standby_en high: the channel falls asleep when
reset ends, wakes on a trigger, runs one full-scale pulse of widths 50, 10,
50 and 20 us into 3.5 kOhm and 100 nF and falls asleep again. IREF comes
from a cascoded transistor copy on VDDH (benches/reference.inc), so the
reference branch's current is counted. The cycle's charge is taken from
VDDH from the falling edge of sleep until V_INT has fallen below 10 mV
after the pulse's sleep entry, and the mean current of a train at a given
rate is that charge times the rate plus the standby current. The wake bench
runs codes 1 and 31 with standby_en high and low from the same trigger and
compares the first pulse after a wake with the awake one, phase by phase.
The figures come from the same clean-clone run as the table above.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - tt
     - slow_cold
     - fast_hot
     - Limit
   * - Standby current from VDDH
     - asleep, V_INT below 10 mV, reference copy included
     - 0.8 nA
     - 0.7 nA
     - 3.2 nA
     - 1 uA max (own row)
   * - First pulse after a wake
     - codes 1 and 31, 3.5 kOhm, charge per phase against standby_en low
     - +0.74 %
     - +0.77 %
     - +0.62 %
     - ±1 % (own row)
   * - Electrode charge
     - sleep entry and wake, magnitudes added
     - 0.040 pC
     - 0.033 pC
     - 0.047 pC
     - 10 pC max (own row)
   * - Charge of one cycle from VDDH
     - wake, pulse at code 31, short and sleep entry
     - 49.18 nC
     - 49.06 nC
     - 49.38 nC
     - -
   * - Mean current, 50 Hz train
     - code 31, 3.5 kOhm, widths 50, 10, 50 and 20 us
     - 2.46 uA
     - 2.45 uA
     - 2.47 uA
     - -
   * - Mean current, 100 Hz train
     - as above
     - 4.92 uA
     - 4.91 uA
     - 4.94 uA
     - 5 uA max at tt (own row), printed elsewhere
   * - Mean current, 200 Hz train
     - as above
     - 9.84 uA
     - 9.81 uA
     - 9.88 uA
     - -
   * - Mean current, 100 Hz train, standby_en low
     - as above
     - 47.5 uA
     - 47.5 uA
     - 47.7 uA
     - -
   * - Charge per phase with standby
     - channel bench, codes 31 and 16, standby_en high
     - -1.46 %
     - -
     - -
     - ±3 % (own row)
   * - Wake latency
     - sleep falling to the cathodic phase
     - 27 cycles
     - 27 cycles
     - 27 cycles
     - -

Of the 49.1 nC that one cycle drew at tt before the sense was added, the
phases drew 40.8 nC (310 uA into the electrode and about 100 uA of overhead
for 100 us), the release and lead 1.5 nC, the gap in the dummy path 4.0 nC,
the trail, dead cycle and short 1.3 nC, and the wake with its fill and
settling short 1.5 nC. With the split short, the sense and the comparator
the cycle draws about 0.05 nC more (run on 863936c), which was not split further. The 100 Hz budget is therefore met by about 2 % only, and it holds at the stated
widths: each further microsecond of gap adds about 0.04 uA at 100 Hz. Asleep, the
channel draws only leakage, most of it at fast_hot in the pass device and
the VDDH-level translators.

Crossings
~~~~~~~~~

The core, sinkdc, stability, startup, settle, load, linearity and residual
benches were run once, without mismatch, at six crossings of the
specification's ranges (``make crossings``, runs/crossings.md, every block
extracted): ss at 0 C and 4.5 V with nominal passives, ff at 70 C and
4.5 V, ss with passives low and ff with passives high, each at 4.5 and
5.5 V. The residual bench also ran at ss and 70 C with passives high, at
4.5 and 5.5 V, and its ramp spans ±200 mV there at the same 2 mV/us. Every
binding row is met at these crossings, and the current-error stretch row is
missed at each of them. The worst current error is -3.78 % (ss, passives
low, 5.5 V), the lowest phase margin 57.0 deg (ff, 4.5 V, passives low) and
the largest stray charge 0.74 pC.

At ss with passives low and 4.5 V the source holds 293.6 uA at 7 kOhm, and
the stability bench first refused that operating point, because it checked
the current against 5 % of a fixed 310 uA. The bench now judges each
phase's 7 kOhm point against the same phase's current at 0 Ohm, within
5 %, and the 0 Ohm point against 310 uA, within 10 %. At that crossing the
cathodic phase holds 308.6 uA at 0 Ohm, so its 7 kOhm point lies 4.84 %
below (``signoff sim``, both phases, not recorded).

The comparator's trip rows are missed at 70 C with passives high, and the
monitor's window is then much wider than ±20 mV (signoff/pending). There the
200 kOhm loads drop nearly as much as TH stands above CH, so the input
pairs leave saturation and the first stage's gain collapses. The trips at
70 C with passives high:

.. list-table::
   :header-rows: 1

   * - Process, supply
     - Upper trip
     - Lower trip
   * - ss, 4.5 V
     - +28.55 mV
     - -36.06 mV
   * - ss, 5.5 V
     - +29.39 mV
     - -37.88 mV
   * - ff, 4.5 V
     - +58.17 mV
     - -145.44 mV
   * - ff, 5.5 V
     - +60.42 mV
     - -159.66 mV

At the other crossings the trips lie between ±17.0 and ±19.9 mV.

Behavioural model
-----------------

model/cuastim_channel.va is a Verilog-A model of the channel, compiled by
OpenVAF (``make model``, build/model/cuastim_channel.osdi). It takes the
channel's pins VDDH, VINT, CH, REF, D0 to D4, CATH, ANOD, SLEEP and VSS. The
electrode and BALEN are not part of it and sit in the deck. It is a
continuous-time model, with no cross, timer, transition, idtmod or
absdelay. Its equations follow the blocks:

.. list-table::
   :header-rows: 1

   * - Block
     - Equation
   * - DAC
     - I_DAC = i_lsb x code x (1 + lambda_dac (V_INT - v_int0)), and zero
       while SLEEP is high
   * - Source (PM9 into REF, PM5 into CH)
     - I = k x I_DAC x t(V_SD) x (1 + lambda (V_SD - v_sd0)), with
       t = 1 - exp(-(V_SD / v_knee)^m_knee), and g_anod x I into CH in the
       anodic phase
   * - Error current
     - dI = max(0, k_ref x I_DAC - I / k_mon) during a phase, zero
       otherwise, with I taken before g_anod
   * - Regulator
     - V_INT = min(V_REF (1 + r1/r2) + k_e r1 dI, VDDH - v_drop), reached
       through a lag of t_loop, and zero, through the same lag, while SLEEP
       is high
   * - Sink, through its steering switch
     - I = beta/2 (V - v_t)^2 on CH in the cathodic phase and on REF in
       the anodic phase

The model bench (benches/model.py) extracts every parameter at the corner
that it runs, from block simulations of the transistor netlists that the
channel benches use (the core extracted, the other blocks as schematics).
Nothing is carried from one run to another. The values below are those of
the model bench in the clean-clone run on commit 863936c.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block simulation
     - tt
     - slow_cold
     - fast_hot
   * - i_lsb
     - DAC at code 31 into the core, V_INT at rest, over 31
     - 0.9956 uA
     - 0.9924 uA
     - 0.9976 uA
   * - lambda_dac
     - DAC output against its voltage, over 2 V
     - 0.37 %/V
     - 0.44 %/V
     - 0.32 %/V
   * - v_int0
     - regulator, no current out of FB
     - 2.1014 V
     - 2.1018 V
     - 2.1020 V
   * - k_cath, k_anod
     - PM9 and PM5 over the DAC current at V_SD = 1 V (v_sd0)
     - 9.9993
     - 9.9991
     - 9.9997
   * - lambda
     - source current against V_SD from 1 to 2 V
     - 0.037 %/V
     - 0.032 %/V
     - 0.048 %/V
   * - v_knee
     - source current below 1 V, fitted as t(V_SD) where it keeps 90 to
       99.5 % of its saturated current, mean of PM9 and PM5
     - 65.0 mV
     - 55.1 mV
     - 78.6 mV
   * - m_knee
     - exponent of the same fit
     - 0.983
     - 0.893
     - 1.086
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
     - 1.161, 1.545 MOhm
     - 1.262, 1.679 MOhm
     - 1.048, 1.395 MOhm
   * - k_e
     - error mirror of the core, current out of FB against 0.1 to 1 uA
       forced into IFEED, both phases off
     - 0.754
     - 0.753
     - 0.755
   * - v_drop
     - V_INT at the end of that sweep, 372 uA load
     - 18.8 mV
     - 19.1 mV
     - 19.2 mV
   * - v_t, beta
     - V(CH) against current into CH, 100 to 400 uA, cathodic steering
     - 0.720 V, 11.1 mA/V2
     - 0.780 V, 12.5 mA/V2
     - 0.633 V, 9.06 mA/V2
   * - BALEN
     - CH and REF at 0.1 V with SHORTC and SHORTR asserted, mean of the two
     - 413 Ohm
     - 500 Ohm
     - 384 Ohm

The source is swept by a ramp of 1 V a millisecond in a transient, up and
back down, and the two currents at each V_SD are averaged, so that the
drain capacitance's C dV/dt cancels.

The lag of V_INT (t_loop, 0.5 us), the 20 ns edge of the phase bits
(t_edge), the 1 nS that holds CH and REF to VSS and the smoothing widths of
the max and min functions are numerical and are not extracted. g_anod is 1
in the channel and is set only by the pulse train (below). The transistor
loop settles in about 1 us, and the figures below are means over the last
40 us of each phase.

The same bench runs the model (SLEEP low) and the transistor channel at full
scale into 0, 1, 2, 3.5, 5 and 7 kOhm with the load bench's timing and compares
the mean current and the mean V_INT of each phase (the model rows under
Electrical characteristics). The triode edge is fitted where the loop holds
the source, so V_INT follows the transistors once the loop is active. The
model's own full-scale current at 3.5 kOhm is computed by the model from
the extracted parameters. A block fault reaches the model only through
those parameters, so model_full_scale is the row that catches a DAC with a
missing MSB unit. In the fault run of the same clean-clone run it read
295.75 to 297.42 uA over the corners.

The sequencer bench and the pulse trains run the model at every code, so
the bench also runs codes 1 and 16 into 3.5 kOhm on the model and on the
transistors, and model_low_codes holds the signed error of each phase to
±2 %. The model reads 1.05 to 1.18 % low at code 1 and 0.13 to 0.43 % low
at code 16 over the corners. The transistor runs of these two codes use
reltol = 1e-4, because the code 1 current moved by up to 0.4 % with the
time step at the default 1e-3.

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
next one starts, apart from the sense. The anodic current into the
electrode is scaled after the loop (g_anod), where the monitors cannot see
it, so that the pulses carry the worst mean ± 3 sigma of the row at tt in
the same make run once the residual has settled. The gain is set on trains
of 100 pulses from rest, each read over its last 20 pulses, and corrected
after each train until it carries the request within 0.002 %. In the
recorded run (runs/pulse_train.md, every block extracted for the row and
the model bench) the row's worst was -1.005 %, and four trains set g_anod
to 1.00751. The residual electrode voltage at the end of each short, on the
model at tt:

.. list-table::
   :header-rows: 1

   * - After pulse
     - Residual
   * - 1
     - -1.58 mV
   * - 10
     - -11.37 mV
   * - 1000
     - -20.88 mV
   * - the worst (pulse 1000)
     - -20.88 mV

Over the train the pulses carry -1.005 % in the mean, -154.4 pC a pulse
(from the charge of each pulse), and single pulses range from -1.107 % at
the start to -1.004 %, because the anodic phase runs on the loop and the
residual moves its operating point. BALEN of 413 Ohm a side at tt
discharges the electrode through R_E and both switches with a time constant
of 0.43 ms, so the residual settles where each short removes the charge of
one pulse. It is a model figure at tt, and it grows in proportion to the
phase mismatch.

``tools/pulse_train.py --standby`` runs the same train with the sequencer's
standby_en high, so the model's SLEEP rises after every short and each
trigger wakes it before the lead. The wake adds 22 cycles to every pulse,
which then no longer fits in 150 us, so such a train is given a longer
period (``--period 200``, for example). A trigger that comes while the
sequencer is busy starts nothing, and the tool stops when fewer pulses ran
than were triggered.

Balance train
~~~~~~~~~~~~~

``make balance-train`` runs the model bench at tt and then four trains of
500 pulses on the model with the sequencer in d_cosim
(``tools/pulse_train.py --balance``, runs/balance_train.md). The pulses are
those of the pulse train, triggered every 400 us, and each BALEN switch has
100 kOhm in series, so that the short discharges the electrode with a time
constant of 20.4 ms and cannot clear a pulse's imbalance before the next.
The imbalance is set to +1.5 % and to -1.5 % through g_anod, and each sign
runs with balance_en low and high (code_fix 4, width_fix 8, 319 pC a
correction). The model's comparator takes the trip points of
cuastim_residual alone at tt from the same make run (+20.21 and -20.23 mV,
the comparator extracted). The gain is set as for the pulse train, on
trains with balance_en high, where the monitor holds the residual near its
window: g_anod is 0.979926 for +1.5 % (+1.4995 % after four trains) and
1.012549 for -1.5 % (-1.4985 % after three).

.. list-table::
   :header-rows: 1

   * - Imbalance
     - balance_en
     - After pulse 500
     - Worst over the train
     - Corrections
   * - +1.5 %
     - low
     - -116.08 mV
     - -116.08 mV
     - 0
   * - +1.5 %
     - high
     - -18.81 mV
     - -22.21 mV
     - 319
   * - -1.5 %
     - low
     - +115.05 mV
     - +115.05 mV
     - 0
   * - -1.5 %
     - high
     - +19.42 mV
     - +22.20 mV
     - 318

With balancing the residual stays within 22.2 mV at every sense, the
window plus about one pulse's imbalance, and no pulse needed four
corrections. Without it the residual settles at about 115 mV. As the
residual grows it moves the headroom of both sources, and the loop's answer
through k_e R1 dI shrinks the imbalance from 1.59 % at the first pulse to
about 1.03 % at the last without balancing, and to about 1.50 % with it.
These are model figures at tt.

.. image:: plots/balance.png

Residual at each sense over the four trains, with the comparator's window
dashed (``make balance-train``, model at tt).

Sequencer verification
----------------------

The sequencer is checked by three command benches of signoff/channel.toml,
each run once (no analog corner bears on it). The results are those of the
clean-clone run on commit 863936c.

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
     - 0 failures in 1022 checks
   * - seqreset
     - benches/seqreset_tb.sv in Icarus: an asynchronous reset in each of
       the fifteen states, in each state of a correction of either sign and
       in its sense, and at power-up, with every output counted that is
       x or z under reset and for three cycles after it. A trigger held
       high through a reset, in idle and in the cathodic phase, and through
       power-up must start no pulse, and the next rise must start a whole
       one, or the bench fails.
     - 0 unknown outputs
   * - flow
     - benches/flow.py: the stock OpenROAD flow on sky130hd (flow/config.mk,
       flow/constraint.sdc), with the slow (ss, 100 C, 1.60 V) and fast (ff,
       -40 C, 1.95 V) Liberty, a 1 us clock with 0.25 ns uncertainty, a 5 %
       derate and a hold margin of 0.25 ns. Every output port bit of the
       routed netlist (fourteen) is walked back through buffer and delay cells
       to its first driver, which must be a flip-flop, because every output
       drives an analog switch.
     - 0 routing violations, setup slack 787.95 ns, hold slack
       0.24 ns, 0 unregistered outputs (flow_unregistered_outputs),
       570 cells (6047 um2) after synthesis, at 25 % core utilization

The sequencer bench checks the pins of each phase (order, width, code and
busy) for width sets from 1/0/1/0 to 255/255/255/255, the separating gap
and the dead cycle, that cath and anod are never asserted together and
short never with a non-zero dac, that a zero cathodic or anodic width is
refused, that a reset in every phase returns to short with no electrode
current, and the charge of each phase against code x 10 uA x width within
a tenth of one cycle's charge. Triggers are placed in the lead, the
cathodic and anodic phases and the last short cycle, one of them held until
after the pulse, each with code and every width changed one cycle before
it. They must be ignored, and the pulse must keep the settings sampled when
busy rose. Settings changed during a pulse take effect only at the next
trigger. A trigger held high from power-up, and one held through a reset
in the cathodic phase, must start nothing until they fall and rise again.
At the level of the edges, short must rise only after a whole cycle with
dac at zero, and dac only after a whole cycle with short low. With the dead
cycle dropped (tests/faults/dead_cycle_dropped.patch), 250 checks fail in
the fault run of the same clean-clone run.

With standby_en high the bench also runs pulses from standby at several
codes and widths, triggers in every wake state (ignored), resets in every
wake state and in the release and lead after it, standby_en raised while
idle and lowered while asleep, and a refused trigger while asleep. On every
sample sleep must be low whenever dac is non-zero or short is low, and
V_INT (the model's) must have fallen below 0.1 V eight cycles into a sleep.
With sleep raised as soon as the short begins
(tests/faults/sleep_before_short.patch), 20 checks fail.

With the residual monitor the bench checks the sense after every short
(SHORTC released for two cycles with SHORTR held, SENSE high, the status
outputs sampled in the last cycle and held until the next sense), both
polarities of correction with balance_en high, the limit of four
corrections, refused packets (code_fix x width_fix of 24 and 402), pulses
with balance_en low that sense and report without correcting, and resets
during a sense and during a correction. With a correction after HI made
anodic (tests/faults/correction_wrong_sign.patch), 36 checks fail.

Curves
------

The curves come from the same clean-clone run on commit 863936c (extracted
core, corners tt, slow_cold and fast_hot) and are made by ``python3 tools/plots.py
build/signoff/channel/spec doc/plots``. The layout plot is made from the
GDS by ``make plots``.

.. image:: plots/channel.png

Two sequenced pulses, code 31 and code 16, into 3.5 kOhm and 100 nF
(channel bench). The curve marked tt_standby_1 is the same bench at tt with
standby_en high, where V_INT falls to 0 V between the pulses and each
pulse starts 22 cycles later.

.. image:: plots/load.png

Phase current and V_INT against electrode resistance at code 31 (load
bench).

.. image:: plots/loop.png

Loop gain of the regulator with the dI path closed, at 0 and 7 kOhm in the
cathodic phase (stability bench; the bench's anodic runs are not plotted).

.. image:: plots/linearity.png

DNL and INL of the delivered current against code at 3.5 kOhm (linearity
bench, codes 1 to 31 run in four groups side by side and joined).

.. image:: plots/model.png

Phase current of the Verilog-A model and of the transistors against
electrode resistance at code 31, and their difference (model bench, the
model's parameters extracted at each corner).

.. image:: plots/residual.png

Residual electrode voltage at the end of each short over 1000 pulses
carrying -0.776 % of imbalance, model at tt (``make train``,
runs/pulse_train.md).

.. image:: plots/standby.png

Current from VDDH (log scale) and V_INT over one cycle with standby at
code 31 into 3.5 kOhm: asleep from reset, the wake and the pulse, and
asleep again (standby bench). The brief spikes below the axis at the wake
edge are charge returned into VDDH and are not drawn.

.. image:: plots/core_layout.png

The drawn core, 206 x 703 um, turned a quarter turn (doc/layout.rst).

.. image:: plots/channel_layout.png

The channel macro, 469 x 704 um, turned a quarter turn: the core at the
top, the phase and supply trunks below it, and from the left the DAC, the
comparator, the regulator under its two MIM capacitors and the three level
shifters (``make plots``).
