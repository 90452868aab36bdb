Core layout
===========

The drawn leaf is ``cuastim_core``: the H-bridge with its monitor mirrors,
the error mirror and the bridge's own logic (phase memory, cascode gate
drivers and the V_INT-to-VDDH translators). It is drawn by one gdstk script,
``tools/layout_core.py`` (``make layout``), which writes
``build/gds/cuastim_core.gds``. Routing is straight tracks placed by the
script, with no general router and no generator library.

Matched devices
---------------

Both phases share PM2, PM7, the sink and its monitor, so the phase
difference rests on three random terms: PM7 against PM5 (or PM9) while one
phase runs on the loop and the other on its source, and the stimulus monitor
against the sink. The first build used a PMOS unit of 100/2 and an NMOS unit
of 50/2 and read -1.80 % for mean and three sigma at 2.75 kOhm (tt, 30
seeds). The units were scaled by area at an unchanged W/L, so gm/ID, V_SG
and V_GS stay where the headroom budget put them.

.. list-table::
   :header-rows: 1

   * - Unit
     - Devices
     - W/L (um)
     - Gate area
     - Change
   * - PMOS source unit
     - PM2, PM7, ten of PM5, ten of PM9, dummies
     - 200/4
     - 800 um2
     - four times
   * - NMOS sink unit
     - ten of the sink diode, the stimulus monitor, dummies
     - 200/8
     - 1600 um2
     - sixteen times

A trial on the schematic at tt, 2.75 kOhm, gave -1.19 % with the NMOS at
four times, -1.02 % at sixteen times, and -0.46 % with both changes.

The larger units put about 35 pF on PG and about 35 pF on SNK. Two changes
keep both nodes biased between phases, so that the low codes start on time:

- One DAC unit stays on while SHORT is asserted (the idle unit), so PM2
  carries 1 uA between pulses and PG rests at its code-1 bias. Without it, PG
  rests in deep subthreshold and code 1 lost 14 % of its cathodic charge.
- The dummy path of PM5 and PM9 ends in the sink diode, not in VSS, so the
  sink carries the code's current in the lead, the gap and the trail. SNK
  then starts each phase at its operating point, and the stimulus monitor
  conducts from the first moment of a phase. Without it, SNK started from
  0 V and V_INT rose by up to 0.9 V at code 1.

The idle unit costs 11 uA from V_INT while idle (1 uA in PM2 and 10 uA
through PM9's dummy path).

Floorplan
---------

The cell is 203 x 678 um. It is built in six rows, each with its diffusion
tops at one height, a contacted tap before, between and after the islands,
and a channel of metal-3 tracks above it, one track a net. Every source,
drain, gate and tap rises on metal 2 to its net's track. Nets used in more
than one channel, and every port, also run on a metal-2 spine at the left
edge of the rows.

.. list-table::
   :header-rows: 1

   * - Row, bottom to top
     - Well and body
     - Contents, left to right
   * - source array
     - n-well on VINT
     - D 2 5 9 5 9 5 9 5 9 5 9 7 9 5 9 5 9 5 9 5 9 5 D, one finger of
       200/4 each (D dummy, 2 PM2, 7 PM7, 5 and 9 units of PM5 and PM9)
   * - cascode row
     - nine n-wells: one under each group of cascodes on its own source
       (S5, S9, S7, S2, S7, S9, S5), one on VINT for PB and one on SB for
       PCB
     - PC5T PC5D, PC9T PC9D, PC7T, PC2, PC7D, PC9D PC9T, PC5D PC5T, PB,
       PCB; the cascodes of PM5 and PM9 are split into two halves of five
       fingers, mirrored about those of PM2 and PM7
   * - sink array
     - substrate, VSS
     - D S S S S S M S S S S S D, one finger of 200/8 each (S sink, M
       stimulus monitor)
   * - sink cascodes and error mirror
     - substrate, VSS
     - NC1 (ten fingers), NCM, the error mirror D NM3A NM2 NM1 NM3B D, the
       bias diode NB and RB
   * - switches and logic, NMOS
     - substrate, VSS
     - steering and BALEN switches, then the NMOS of the phase memory, the
       cascode gate drivers and the translators
   * - switches and logic, PMOS
     - n-well on VINT, and one on VDDH
     - the PMOS of the phase memory and the cascode gate drivers, then the
       four translator PMOS on VDDH

PM7 sits at the centre of the source array and each half holds five units
of PM5 and five of PM9, mirrored, so PM5, PM9 and PM7 share one centroid.
That is the group that sets the phase difference, since one phase can run
on PM7 (through the loop) while the other runs on its own source. PM2 is
common to both phases and sets only their common gain, so it sits at the end
of the row beside a dummy. The monitor sits at the centre of the sink array.
The centroid order only matters against gradients, which the kit's mismatch
model does not contain, so the simulated figures do not depend on it.

The cascodes keep their bodies on their own sources, as in the schematic, so
the cascode row has nine n-wells, 4 um apart. Each dummy has its gate,
source and drain on its row's supply. Each unit has one finger, and the
cascodes and NC1 have the schematic's ten fingers, so the extracted netlist
has 155 devices (148 MOS fingers, six dummies and RB). Source, drain and
tap columns carry a licon and mcon every 1 um. At the minimum pitch Magic's
extraction took 91 s, against 7 s now, and the added resistance is under an
ohm a finger.

Every port is labelled on metal 3 over its spine in the top cell: VINT,
VDDH, IDAC, CH, REF, IFEED, FB, TAIL, CATH, CATHB, ANOD, ANODB, SHORT and
VSS. IFEED is a port so that the sink-monitor bench can hold it through an
ammeter. VSS is the only net that taps the substrate. One hvi layer covers
the whole cell, and hvntm covers every NMOS diffusion.

Verification
------------

``signoff run signoff/core.toml`` runs the kit's KLayout deck and Magic's
full rules, LVS by Magic's extraction and netgen, and the core bench on the
extracted netlist at every corner. The core bench sinks 31 uA from IDAC,
holds V_INT 0.5 V under the supply through 10 Ohm, and drives the phases at
the V_INT level with 5 ns edges into 3.5 kOhm and 100 nF.

The layout fault (tests/faults/pm5_drain_on_pm9.patch) lands the drain of
one PM5 unit on PM9's track. LVS then finds nine units on S5 and eleven on
S9, and core_current reads +9.99 % and -9.93 % at tt
(``signoff sim signoff/core.toml core --corner tt`` on a patched copy,
extracted layout).

Not checked: antenna and density rules, which signoff does not run on this
cell, and electromigration on the single 0.4 um metal-3 tracks of VINT and
VSS (310 uA at most).
