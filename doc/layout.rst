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
against the sink. Every matched device is built from one unit of its type.
The source and sink units were scaled by area at an unchanged W/L, so gm/ID,
V_SG and V_GS stay where the headroom budget put them.

.. list-table::
   :header-rows: 1

   * - Unit
     - Devices
     - W/L (um)
     - Gate area
   * - PMOS source unit
     - PM2, PM7, ten of PM5, ten of PM9, dummies
     - 200/4
     - 800 um2
   * - NMOS sink unit
     - ten of the sink diode, the stimulus monitor, dummies
     - 200/8
     - 1600 um2
   * - NMOS error-mirror unit
     - NM1 (four), NM2 (three), NM3 (eight), dummies
     - 1/4
     - 4 um2

The first build used a PMOS unit of 100/2 and an NMOS unit of 50/2 and read
-1.80 % for mean and three sigma at 2.75 kOhm (tt, 30 seeds). A trial on the
schematic at tt, 2.75 kOhm, gave -1.19 % with the NMOS at four times, -1.02 %
at sixteen times, and -0.46 % with both changes.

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

The cell is 206 x 703 um. It is built in six rows, each with its diffusion
tops at one height, a contacted tap before, between and after the islands,
and a channel of metal-3 tracks above it, one track a net. Every source,
drain, gate and tap rises on metal 2 to its net's track. Nets used in more
than one channel, and every port other than VINT and VSS, also run on a
metal-2 spine at the left edge of the rows.

.. list-table::
   :header-rows: 1

   * - Row, bottom to top
     - Well and body
     - Contents, left to right
   * - source array
     - n-well on VINT
     - D 5 9 5 9 5 9 5 9 5 9 2 7 9 5 9 5 9 5 9 5 9 5 D, one finger of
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
     - NC1 (ten fingers), NCM, the error mirror
       D 3 1 3 2 3 1 3 2 3 1 3 2 3 1 3 D (units of NM3, NM1 and NM2), the
       bias diode NB and RB
   * - switches and logic, NMOS
     - substrate, VSS
     - steering and BALEN switches, then the NMOS of the phase memory, the
       cascode gate drivers and the translators
   * - switches and logic, PMOS
     - n-well on VINT, and one on VDDH
     - the PMOS of the phase memory and the cascode gate drivers, then the
       four translator PMOS on VDDH

Each array is mirrored about its centre, so PM2, PM7, PM5 and PM9 share one
centroid (the midpoint between PM2 and PM7), as do the sink and its monitor
and the three groups of the error mirror. Against gradients the order only
matters in silicon, because the kit's mismatch model has no position term.
With resistance extracted it matters through the supply drop described below.

The cascodes keep their bodies on their own sources, as in the schematic, so
the cascode row has nine n-wells, 4 um apart. Each dummy has its gate,
source and drain on its row's supply. Each unit has one finger, and the
cascodes and the sink cascodes have the schematic's fingers, so the
extracted netlist has 166 devices (159 MOS fingers, six dummies and RB).
Source, drain and tap columns carry a licon and mcon every 1 um. At the
minimum pitch Magic's extraction took 91 s, against 7 s at 1 um.

Supply straps
-------------

V_INT reaches the source array on a metal-3 strap 6 um wide, the first
track above the array, and VSS reaches the sink array on a strap of the
same width. Each strap has its port's pin at the centre of its array,
between PM2 and PM7 for V_INT and over the monitor for VSS, where the
supply is brought down from the level above. Current then spreads outwards
to both halves, so every matched group sees one drop profile that is
symmetric about its centroid. Metal 3 is 47 mOhm/sq (Magic's sky130A
technology file), so the strap is 7.8 mOhm/um. With 372 uA into the source
array at full scale (310 uA of source, 31 uA each of PM2 and PM7) and
about 85 um from the centre to either end, the drop from PM2 to the
outermost source unit is about 0.05 mV by hand, within the 0.2 mV budget
(0.2 % at gm/ID 10). The sink strap carries 341 uA over about 70 um.

Every unit rises to its strap through its own riser and via 2, which are
the same for every unit, so their drops are matched and do not move a
ratio. The first drawing fed the source array through one 0.4 um track from
its left end, beside PM2. With resistance extracted, PM5 and PM9 ran 2 %
below ten times PM2.

Current paths
-------------

Every path that carries more than 100 uA was sized by the kit's average
current figures at 90 C, from the sky130_fd_sc_hd technology LEF: 0.36 mA a
mcon, 0.29 mA a via 1, 0.48 mA a via 2, 2.8 mA per um of metal 1 or 2 and
6.8 mA per um of metal 3. Back-to-back pulses are allowed, so the phase
current is taken as the average current. Such nets get metal-3 tracks
1.2 um wide with three via 2s at every riser and spine junction, and the two
steering switches, which carry the phase current through one contact column
a terminal, get a column of via 1s down each column.

.. list-table::
   :header-rows: 1

   * - Path
     - Current
     - Conductor and its rating
     - Vias and their rating
   * - V_INT strap, pin to either half of the source array
     - 372 uA in, under 190 uA each half
     - metal 3, 6 um: 40.8 mA
     - pin on the strap; each unit one via 1 and one via 2 at 31 uA
       (11 % and 6 %)
   * - VSS strap, pin to either half of the sink array
     - 341 uA in, under 175 uA each half
     - metal 3, 6 um: 40.8 mA
     - pin on the strap; each unit one via 1 and one via 2 at 31 uA
   * - S5 and S9, source drains to their cascodes
     - 310 uA
     - metal-3 tracks 1.2 um: 8.2 mA; metal-2 spine 0.5 um: 1.4 mA
     - three via 2s at each junction: 1.44 mA (22 %)
   * - CH and REF, cascode drains to the steering switches and the pins
     - 310 uA
     - as S5; metal 1 0.4 um down each switch column: 1.12 mA
     - three via 2s at each junction; 30 via 1s down each switch column:
       8.7 mA (4 %)
   * - SNK, steering switches and dummy path to the sink cascode
     - 310 uA
     - as CH
     - as CH
   * - X1, sink drains to the sink cascode's sources
     - 310 uA
     - metal-3 tracks 2.4 um: 16 mA; metal-2 spine 2.9 um: 8.1 mA
     - six via 2s at each riser, a grid of seven (across the spine) by
       six (along the track) at each spine junction; each finger one via 1
       at 62 uA or less (21 %)

X1 is wider than its current needs. The sink's drains sit 0.23 V above VSS,
near the sink's knee, so a drop between them and the sink cascode moves the
sink against its monitor by about 0.08 % a millivolt. On a 0.5 um spine the
phase current dropped about 5 mV there, and with resistance extracted the
pulse at 3.5 kOhm lost 0.57 % more than with capacitance only.

Every other column, riser and via carries 62 uA or less (one finger's
current from each side of a shared column), under a quarter of a via 1's
rating. signoff does not check electromigration, so this table is the check.

Ports
-----

Every port is labelled on metal 3 in the top cell: VINT and VSS on their
straps, and VDDH, IDAC, CH, REF, IFEED, FB, TAIL, CATH, CATHB, ANOD, ANODB
and SHORT over their spines. IFEED is a port so that the sink-monitor bench
can hold it through an ammeter. VSS is the only net that taps the
substrate. One hvi layer covers the whole cell, and hvntm covers every NMOS
diffusion.

Verification
------------

``signoff run signoff/core.toml`` runs the kit's KLayout deck and Magic's
full rules, LVS by Magic's extraction and netgen, and the core bench on the
extracted netlist at every corner, with capacitance only. The core bench
sinks 31 uA from IDAC, holds V_INT 0.5 V under the supply through 10 Ohm,
and drives the phases at the V_INT level with 5 ns edges into 3.5 kOhm and
100 nF.

Capacitance alone cannot see the straps, so ``make rc`` extracts the core
with resistance through the configurations in rc/ (``parasitics = "rc"``)
and records core_current at the three corners and the channel bench's
pulses at tt in runs/rc.md. rc/core.toml holds core_current to ±0.5 % with
resistance, by a row of its own. In the last ``make rc`` core_current read
-0.026, -0.043 and +0.002 % at tt, slow_cold and fast_hot, the channel
bench's pulses -1.82 % at worst at tt (pulse_typical, ±3 %) against
-1.45 % with capacitance only, and the load bench at slow_cold -2.86 %
at worst over load (current_error, ±5 %) against -2.77 % with capacitance
only. With resistance extracted, the first drawing read -1.94 % for
core_current and -3.57 % for the pulse at tt.

The layout fault (tests/faults/pm5_drain_on_pm9.patch) lands the drain of
one PM5 unit on PM9's track. LVS then finds nine units on S5 and eleven on
S9, and core_current reads from -9.95 to +10.01 % over the three corners
(the fault check of ``signoff run signoff/core.toml``, extracted core).

Not checked: antenna and density rules, which signoff does not run on this
cell, and electromigration, which only the table above covers.

DAC layout
==========

``cuastim_dac`` is drawn by ``tools/layout_dac.py`` (``make layout``), which
writes ``build/gds/cuastim_dac.gds``. It uses the same kit module, rows,
channels and spines as the core. The cell is 246.6 x 89.2 um (0.022 mm2),
hvi included.

Unit array
----------

The ten reference-diode units, the 31 bank units and the idle unit are all
the one 6/16 unit, in one array of five rows of nine, with a dummy at both
ends of every row. Each dummy has its gate, source and drain on VSS. Every
bank and the reference diode is symmetric about both axes of the array, and
bank 0 takes the centre. The idle unit carries no code, so it is paired with
a dummy, and two more dummies fill the centre column.

.. list-table::
   :header-rows: 1

   * - Row, bottom to top
     - Units (R reference diode, 0 to 4 banks, I idle, D dummy)
     - Switches at the row's right end
   * - 0
     - D 4 R 4 3 D 3 4 R 4 D
     - MS4 (16 fingers of 4/0.5)
   * - 1
     - D 3 4 R 4 I 4 R 4 3 D
     - MS3 (8 fingers of 4/0.5), MSI
   * - 2
     - D R 2 1 2 0 2 1 2 R D
     - MS2 (4 fingers of 4/0.5), MS1 (2 fingers), MS0, MSN, MSW
   * - 3
     - D 3 4 R 4 D 4 R 4 3 D
     - MSREF (15 fingers of 6/0.5), then MPK in an n-well of its own on VINT
   * - 4
     - D 4 R 4 3 D 3 4 R 4 D
     - MSREF (15 fingers of 6/0.5), RJOIN

Each switch sits in a row that holds its own bank's units, so the source lines
of banks 0 to 2 and of the idle unit each stay in one channel. The switches are split into fingers of
equal width within the unit rows' height, and LVS merges them back to the
schematic's W. RJOIN is 10.2 um tall with its clearance, which sets the height
of the top row. A unit is left out by writing D in its place in the script's
array, since the units of each bank are numbered in reading order from the
bottom.

Current paths
-------------

No net of the DAC carries 50 uA, so every terminal rises through one via 1 to
a 0.3 um metal-2 riser and one via 2 to its 0.4 um metal-3 track, and every
spine junction has one via 2.

.. list-table::
   :header-rows: 1

   * - Path
     - Current
     - Conductor and its rating
     - Vias and their rating
   * - IOUT, bank drains to the pin
     - 31 uA at code 31
     - metal 3, 0.4 um: 2.7 mA; metal-2 spine 0.5 um: 1.4 mA
     - one via 1 (0.29 mA) and one via 2 (0.48 mA) a unit, one via 2 at each
       spine junction
   * - S0 to S4, bank sources to their switch
     - 16 uA at most (S4)
     - metal 3, 0.4 um: 2.7 mA
     - one via 1 and one via 2 a unit and a switch finger
   * - IREF, SREF and DREF, the reference branch
     - 10 uA
     - metal 3, 0.4 um: 2.7 mA
     - one via 1 and one via 2 a terminal
   * - VSS, switch sources to the pin
     - 41 uA at code 31
     - metal 3, 0.4 um: 2.7 mA; metal-2 spine 0.5 um: 1.4 mA
     - one via 1 and one via 2 a switch finger, one via 2 at each spine
       junction

Ports
-----

Every port is labelled on metal 3 in the top cell. A port used in more than
one channel has its pin on its spine at the left edge, and any other port at
the right end of its track.

.. list-table::
   :header-rows: 1

   * - Edge
     - Ports, bottom to top
   * - left
     - VSS, IOUT, NBIAS, SLEEPHB
   * - right
     - D4, D3, IDLE, D2, D1, D0, SLEEP, IREF, VINT

Verification
------------

``signoff run signoff/dac.toml`` runs both DRC decks, LVS and the DAC bench
on the extracted cell at the three corners of the core. The bench feeds
10 uA into IREF, holds IOUT at 1 V through an ammeter and steps the code from
1 to 31 in one transient, 40 us a code, with the bits driven at the VDD18
level through 1 kOhm. Each code's current is the mean from 75 to 99 % of its
step. A bank that switches off keeps conducting while its source node
charges, and that tail falls as 1/t. At tt the worst INL read 0.029, 0.013
and 0.006 LSB with 10, 20 and 40 us a code, so most of what remains at 40 us
is the tail.

The layout fault (tests/faults/dac_bank4_unit_open.patch) leaves the via 2 off
the drain riser of one bank-4 unit, so that its drain floats. LVS then finds
the unit apart from the rest of bank 4, and the INL row reads about -0.5 LSB.

Regulator layout
================

``cuastim_regulator`` is drawn by ``tools/layout_regulator.py``
(``make layout``), which writes ``build/gds/cuastim_regulator.gds``. It uses
the core's rows of contacted units, but its tracks run on metal 1, so that
metal 3 is left to the two MIM capacitors, which lie over the devices. The
cell is 160.3 x 236.3 um (0.038 mm2). C_OUT (158 x 158 um) and C_C
(70 x 70 um) take 0.030 mm2 of it, and every device lies under one of them.

Matched devices
---------------

.. list-table::
   :header-rows: 1

   * - Group
     - Order
     - Unit
   * - input pair MN1, MN2
     - D 1 2 2 1 D, the pair in one diffusion with its drains outermost,
       each dummy in an island of its own
     - nfet_05v0_nvt 1/4, two fingers a device
   * - mirror load MP1, MP2
     - D 1 2 D
     - pfet_g5v0d10v5 4/2
   * - tail units MT0 to MT9
     - D T T T T T D, in two rows
     - nfet_g5v0d10v5 6/16, the DAC's unit
   * - minimum-load units MBL0 to MBL9
     - D M M M M M D, in two rows, MDIS after the second
     - nfet_g5v0d10v5 6/16
   * - divider R1 (A), R2 (B)
     - D B A B A B A B B A B A B A B B A B A B A B B A B A B A B D, at a
       1 um pitch
     - res_high_po 0.35 x 96.25 um: R1 twelve units, R2 sixteen

The schematic is unchanged. The layout differs from it only in ways that
LVS merges: the pass device is drawn as 16 fingers of 12.5 um (nf=4 in the
schematic), each input transistor as two fingers of 1 um, and R1 and R2 as
chains of units. Every block of seven divider units (B A B A B A B) is
symmetric, so R1 and R2 share the strip's centre as centroid and their
ratio holds against a gradient. Each chain runs through metal-2 stubs from
the heads to metal-1 jumper lines, alternately below and above the strip.
R2's chain starts from the right, so that both FB ends meet there. The
dummy units have both heads on VSS.

The native devices and their dummies are thick-oxide NMOS under lvtn
(125/44), drawn 0.18 um past the diffusion, with nsdm and hvntm as for the
other NMOS. The PDK holds no layout of nfet_05v0_nvt. Magic's sky130A
technology file extracts one from a thick-oxide gate under lvtn, and LVS
finds both input transistors as nfet_05v0_nvt.

Floorplan
---------

.. list-table::
   :header-rows: 1

   * - Row, bottom to top
     - Well and body
     - Contents, left to right
   * - divider and zero resistor
     - substrate, VSS
     - the divider strip, then RZ (1 x 30 um) 2 um to its right
   * - input pair
     - substrate, VSS
     - D 1 2 2 1 D
   * - tail units, two rows
     - substrate, VSS
     - D T T T T T D
   * - minimum-load units, two rows
     - substrate, VSS
     - D M M M M M D, and MDIS after the second
   * - mirror and pass device
     - n-well on VDDH
     - D 1 2 D, MPOFF, MPP (16 fingers)

Each terminal rises on metal 2 to its net's metal-1 track in the channel
above its row. Nets used in more than one channel, the ports and the
capacitors' nets also run on metal-2 spines at the left edge. C_OUT lies
over the divider, the input pair, the tail units and the first minimum-load
row, so its VSS plate screens FB. C_C lies over the PMOS row.

Each capacitor's top plate (VINT for C_OUT, OUT for C_C) is reached through
via 3s inside its capm and metal 4 to a metal-3 island in a 1 um band
between the two capacitors, then by via 2s to the net's spine. The islands
are 1.4 um from either capm (capm.11 asks 0.5 um, Magic's rules 1.34 um).
Each bottom plate (VSS, CZ) reaches its spine through via 2s on a tab of the
plate below its capm, because via 2 may not lie under capm.

Current paths
-------------

The pass device carries up to 0.45 mA from VDDH to VINT. Its path is sized
by the same figures as the core's.

.. list-table::
   :header-rows: 1

   * - Path
     - Current
     - Conductor and its rating
     - Vias and their rating
   * - VDDH pin to the pass device's sources
     - 0.45 mA
     - metal-2 spine 1.5 um: 4.2 mA; metal-1 track 1.2 um: 3.4 mA
     - six via 2s under the pin: 2.9 mA (16 %); nine via 1s at the spine
       junction: 2.6 mA (17 %)
   * - pass device's drains to the VINT pin
     - 0.45 mA
     - as VDDH
     - as VDDH
   * - each source and drain column of the pass device
     - 56 uA or less (28 uA a finger)
     - metal 1 0.4 um: 1.1 mA; metal-2 riser 0.3 um: 0.84 mA
     - twelve mcons: 4.3 mA; one via 1 at the column and one at the track:
       0.29 mA each (19 %)
   * - C_OUT's top plate to VINT, in load steps
     - transient only
     - metal 4 1.5 um
     - nine via 3s in the plate and six on the island: 0.48 mA each

Every other path carries 10 uA or less.

Ports
-----

Every port is labelled on metal 3 in the top cell, on a pin 1 um high at
the bottom edge of the cell, at the foot of its spine. Positions are from
the cell's lower left corner.

.. list-table::
   :header-rows: 1

   * - Port
     - Pin centre x (um)
     - Pin width (um)
   * - VSS
     - 1.39
     - 0.5
   * - VINT
     - 2.69
     - 1.5
   * - FB
     - 3.99
     - 0.5
   * - TAIL
     - 6.39
     - 0.5
   * - VREF
     - 7.99
     - 0.5
   * - NBIAS
     - 8.79
     - 0.5
   * - SLEEP
     - 9.59
     - 0.5
   * - VDDH
     - 10.89
     - 1.5
   * - SLEEPHB
     - 12.19
     - 0.5

Verification
------------

``signoff run signoff/regulator.toml`` runs both DRC decks, LVS and the
row regulator_rest on the extracted regulator alone (capacitance only).
The bench ramps VDDH from 0 to its corner's value over 10 us, holds V_REF
at 1.2 V, takes NBIAS from a diode of ten DAC units on an ideal 10 uA,
loads V_INT with 21 kOhm and leaves FB on the divider alone and TAIL open.
The figure is the mean of V_INT over the last 5 us of a 40 us run, against
V_REF (1 + R1/R2) = 2.1 V. The measurement fails if that mean moved by
more than 0.01 % from the 5 us before it.

.. list-table::
   :header-rows: 1

   * - Corner
     - regulator_rest (limit ±2 %)
     - V_INT within 0.5 % of its rest, after the ramp
   * - tt
     - +0.175 %
     - 2.7 us
   * - slow_cold
     - +0.216 %
     - 2.9 us
   * - fast_hot
     - +0.243 %
     - 2.5 us

Not checked: the input pair's random offset (the row runs without
mismatch), wire resistance, antenna and density rules, and
electromigration, which only the table above covers.

Level shifter layout
====================

``cuastim_level_shifter`` is drawn by ``tools/layout_level_shifter.py``
(``make layout``), 28.6 x 18.7 um. The NMOS row holds XMNI, XMN1, XMN2,
XMNO and XMNOB, with the two 6 um pull-downs folded into two fingers of
3 um. The PMOS row is drawn mirrored above it so that both rows share one
channel of nine metal-3 tracks, with an n-well on VDD18 for the input
inverter and one on VHI for the latch and the buffers, 4 um apart. The
cell needs no matching and no dummies. IN, VSS, VDD18 and VHI have their
pins at the left edge, OUT and OUTB at the right edge.

Every terminal carries switching charge only, under 3 uA on average, and
rises through one via 1 and one via 2 to a 0.4 um track. Where a riser
from each row lands on the same track 0.2 um apart, the two share one via 2
(via2.2).

``signoff run signoff/level_shifter.toml`` checks both DRC decks, LVS and
the bench on the extracted cell: the delay from IN to OUT with V_INT at
2.1 V and 0.5 pF on each output at slow_cold, and the static current from
VHI and VDD18 at 5.5 V in both input states at fast_hot.

Comparator layout
=================

``cuastim_residual`` is drawn by ``tools/layout_residual.py`` (``make
layout``), 229.6 x 228.5 um (0.052 mm2). From the bottom:

.. list-table::
   :header-rows: 1

   * - Row
     - Contents and order
   * - upper pair, n-well on TH
     - D A B B A A B B A D, each letter two fingers of 50/10 (A XPAH, B XPBH),
       dummies on TH
   * - lower pair, n-well on TL
     - the same order with XPAL and XPBL
   * - resistors and capacitors
     - each 200 kOhm load as 20 series strips of 1 x 30.75 um in the order
       D ABBA x 10 D for each side, under one rpm, psdm and npc; then XRHI
       and XRLO; then the two 27 x 27 um MIM capacitors
   * - NMOS row, VSS
     - bias units, enable and clamp switches, second stages, NOR outputs
   * - PMOS row, mirrored across a shared channel
     - n-wells on VDD18 and on VDDH; the second-stage devices folded in two

Each pair island holds two fingers, because islands of four put
p-diffusion 21 um from an n-tap (Magic's LU.3 allows 15 um). The strips
sit 0.6 um apart, which rpm.2 and npc.2 allow only with one rpm, psdm and
npc over the whole array. Each load's strips add their own head
resistance in the extracted netlist, about 3.6 % above the schematic's
single strip, which moved the trip at tt from 20.12 to 20.26 mV without
mismatch. The capacitors' bottom plates run on metal 3 to the KICK track,
and each top plate reaches the TH or TL track through a grid of via 3s at
its centre and metal 4. No path carries more than the tails' 8 uA, so every
terminal has one via 1 and one via 2. Every pin is on metal 3 at the left
edge, on eleven metal-2 spines.

``signoff run signoff/residual.toml`` runs both DRC decks, LVS and the trip
and off-current rows of the channel on the extracted comparator (30 seeds
at every corner).

Channel macro
=============

``cuastim_channel`` is the whole channel as one macro, drawn by
``tools/layout_channel.py`` (``make layout``, after the leaves). The script
reads each leaf's GDS from ``build/gds``, places the leaves' top cells as
references, and joins their pins with straight tracks that it draws itself.
Trunks run vertically on metal 3, each pin reaches its net's trunk on a
horizontal metal-4 branch, and via 3s join the two where they cross. Every
leaf's pins are on metal 3 near its edge, so a branch starts with a via 3 on
the pin. The regulator's pins lie on its top edge, and each rises on metal 3
to a height of its own before it turns. No metal 2 is drawn, and no leaf is
changed. ``make lef`` writes the abstract ``build/lef/cuastim_channel.lef``
with Magic's LEF writer (``lef write -hide``, so every layer is one
obstruction with the pins cut out).

The macro is 468.6 x 703.5 um (0.330 mm2). The leaves alone take 0.259 mm2,
so 79 % of the macro is leaf.

Floorplan
---------

.. list-table::
   :header-rows: 1

   * - Leaf
     - Placed
     - Lower left corner (um)
     - Size (um)
   * - cuastim_core
     - mirrored left for right, so that its pins face the channel
     - 0, 0
     - 206.8 x 703.5
   * - cuastim_dac
     - as drawn
     - 222.0, 0
     - 246.6 x 89.2
   * - cuastim_residual
     - as drawn, its CH pin level with the core's
     - 222.0, 133.7
     - 229.6 x 228.5
   * - cuastim_regulator
     - upside down, so that its pins lie on its top edge
     - 222.0, 375.7
     - 160.3 x 236.3
   * - cuastim_level_shifter, SLEEP, CATH and ANOD from the bottom
     - as drawn
     - 241.0, 615.0; 241.0, 635.0; 241.0, 664.1
     - 28.6 x 18.7

The core's pins all lie on one side of it, so the other leaves stand in one
column beside it, with a channel of trunks between. The regulator's top
edge lies 2.2 um under the core's TAIL pin, so FB and TAIL each cross the
channel on one metal-4 track at the height of the core's pin, about 45 um
from pin to pin. The tracks that FB crosses are supplies, NBIAS, SLEEP,
SLEEPHB and SHORTR. The nearest phase line, from the shifter of CATH, runs
29 um above FB, and CH and REF lie about 290 um below it. The shifter of
ANOD sits above the core's phase pins, so that no branch of a shifter runs
level with one of the core's.

Trunks
------

.. list-table::
   :header-rows: 1

   * - Trunk, left to right from the core
     - Width (um)
     - Joins
   * - VSS
     - 2.0
     - the VSS pin, the DAC, the regulator and the three shifters
   * - VSS of the residual monitor
     - 1.0
     - the VSS pin and the residual monitor
   * - VINT
     - 3.0
     - the regulator, the core's V_INT strap, the DAC, the shifters of CATH and
       ANOD, and the VINT pin through the DAC's pin
   * - VDDH
     - 1.0
     - the residual monitor, the shifter of SLEEP, the core's translators and
       the regulator's VDDH riser
   * - VDD18
     - 0.4
     - the residual monitor, the shifters and the VDD18 pin
   * - NBIAS
     - 0.4
     - the DAC's reference diode, the residual monitor and the regulator
   * - SLEEP, SLEEPHB, SHORTR
     - 0.4 each
     - the DAC, the regulator, the shifter of SLEEP and the core
   * - IDAC, then SHORTC above it
     - 0.4
     - the DAC's output and the core; the core's SHORTC and its pin
   * - CATH, CATHV, CATHVB, ANOD, ANODV, ANODVB
     - 0.4 each
     - between the regulator's pins and the shifters: the shifters' inputs
       and their pins, and their outputs to the core's phase pins

NBIAS is one trunk from the DAC's pin past the residual monitor to the
regulator. VSS reaches the blocks in three branches that meet only at the
VSS pin on the top edge: the core's sink return (341 uA) on metal 4 straight
down over the core to its strap's pin, the residual monitor's own trunk, and
the trunk of the DAC, the regulator and the shifters. The core's return and
the monitor's current therefore never flow between the DAC's VSS and the
regulator's, where only the DAC's own 41 uA does. The regulator's tail and
minimum-load units mirror the DAC's reference diode on NBIAS, so a drop
there would move their currents.

The core's V_INT and VSS straps are fed at their pins, the centres of its
matched arrays, as the core's own layout requires (Supply straps, above).
V_INT stays inside the macro. Its pin at the right edge, on the DAC's
V_INT track, serves the testbenches, and an SoC connects nothing to it.

Current paths
-------------

The paths are sized by the same figures as the core's, with 0.48 mA a via 3
and 6.8 mA per um of metal 4.

.. list-table::
   :header-rows: 1

   * - Path
     - Current
     - Conductor and its rating
     - Vias and their rating
   * - VDDH pin to the regulator's pass device
     - 0.45 mA at most
     - its own metal-3 riser 1.5 um from the pin down to the regulator's
       pin: 10.2 mA
     - none in the macro; the regulator's six via 2s under its pin
   * - regulator's VINT pin to the core's V_INT strap
     - 0.45 mA at most (372 uA into the source array at full scale)
     - metal 4 1.2 um: 8.2 mA; trunk 3 um: 20.4 mA; metal 4 3 um to the
       strap's pin: 20.4 mA
     - 9 via 3s at the regulator's pin: 4.3 mA (10 %); 21 onto the trunk
       and 49 off it; 16 on the strap's pin: 7.7 mA (6 %)
   * - VSS pin to the core's VSS strap
     - 341 uA
     - metal 4 2 um along the top edge and 3 um down over the core:
       13.6 mA
     - 25 via 3s at the pin; 16 on the strap's pin: 7.7 mA (4 %)
   * - VSS pin to the DAC, the regulator and the shifters
     - under 0.1 mA
     - trunk 2 um: 13.6 mA
     - 25 via 3s at the pin; 5 at each branch: 2.4 mA
   * - CH and REF, the core's pins to the macro's pins
     - 310 uA
     - metal 4 3 um to the left edge: 20.4 mA
     - 15 via 3s on each of the core's 1.2 um tracks: 7.2 mA (4 %)
   * - every other branch
     - 41 uA or less
     - metal 4 and metal 3 0.4 um: 2.7 mA
     - one via 3 or more at each end: 0.48 mA (9 %)

Ports
-----

Every port is labelled in the top cell at the macro's edge. Positions are
from the macro's lower left corner.

.. list-table::
   :header-rows: 1

   * - Edge
     - Metal
     - Ports
   * - top
     - 3
     - VDD18 (x 216.8), SHORTC (220.8), VREF (230.0), VDDH (232.9, 1.5 um
       wide), CATH (235.6), ANOD (238.0)
   * - top
     - 4
     - VSS (x 208.0 to 211.4, 2 um deep)
   * - left
     - 4
     - CH (y 317.8 to 320.8), REF (326.0 to 329.0)
   * - right
     - 3
     - D4 (y 14.1), D3 (30.7), SHORTR (31.5), D2 (48.1), D1 (48.9),
       D0 (49.7), SLEEP (50.5), IREF (51.3), VINT (67.9)
   * - right
     - 4
     - SENSE (y 321.0), HI (329.0), LO (329.8)

Magic writes the LEF's size as 468.6 x 702.5 um, from y = 1.0 um. The
lowest 1 um of the GDS holds nothing but the leaves' hvi, which the abstract
leaves out.

Wiring between blocks
---------------------

The channel's schematic no longer carries wire-load estimates, because LVS
refuses ideal elements. ``benches/wire_load.inc`` holds them instead, on the
nets of the channel instance ``xdut``, and every channel bench that
simulates the leaves inside the channel's schematic includes it. The supply
bench goes without, since its figure is a mean over the phase: at tt the
estimates move it from 101.844 to 101.845 uA. The table compares the
estimates with the macro's extraction at tt, each net's capacitance in the
extracted macro less that of the same net in the extracted leaves.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate (fF)
     - Macro's wiring (fF)
   * - IDAC
     - 100
     - 52
   * - NBIAS
     - 50
     - 110
   * - FB
     - 20
     - 8
   * - TAIL
     - 20
     - 8
   * - VINT
     - 200
     - 180
   * - CATHV, CATHVB, ANODV, ANODVB
     - 30 each
     - 16, 19, 14, 18
   * - SLEEPHB
     - 50
     - 132

Area
----

The budget is 0.20 mm2 a channel. The leaves alone exceed it by 0.059 mm2,
and the macro by 0.130 mm2. Its width is the core's 206.8 um, the channel's
15.2 um and the DAC's 246.6 um, and its height is the core's 703.5 um. At
this width the macro can be at most 426.8 um tall. The core would have to
come down to about 425 um at its width (0.088 mm2 instead of 0.145, 39 %
less). The column beside it needs about 560 um for the DAC, the residual
monitor and the regulator with 3 um between them and the shifters beside
the regulator, so it would have to lose about 135 um, for example with the
residual monitor at about 93 um tall at its width (0.021 mm2 instead of
0.052, 59 % less). The regulator's C_OUT (158 x 158 um) sets most of the
regulator's 236 um, and the DAC sets the column's width.

Verification
------------

``signoff run signoff/macro.toml`` runs both DRC decks and LVS on the whole
macro, extracts it with capacitance only (17.7 pF of wiring), checks the LEF
against the GDS and runs the channel's supply bench on the extracted macro.
The supply bench includes ``spice/cuastim_channel.spice``, and signoff
drops a deck's own definition of a listed cell, so the bench simulates the
extracted macro. Its row macro_supply_current holds the current from VDDH
during a full-scale phase into 3.5 kOhm, stimulus excluded, to 250 uA at tt,
as the channel's supply_current row does.

.. list-table::
   :header-rows: 1

   * - Corner
     - macro_supply_current, higher phase (limit 250 uA at tt)
   * - tt
     - 101.85 uA
   * - slow_cold (printed by ``signoff sim``, not a row)
     - 101.79 uA
   * - fast_hot (printed by ``signoff sim``, not a row)
     - 101.95 uA

Not checked: wire resistance, antenna and density rules, and
electromigration, which only the table above covers.
