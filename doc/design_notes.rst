Design notes
============

Each design failure met on the way is kept here with its cause and fix, and
each recorded attempt at a missed limit is listed at the end.

Regulator
---------

FB pole far below plan
   The first loop-gain run (tt, 7 kOhm, C_C = 9.8 pF) gave a unity-gain
   frequency of 2.1 MHz and about 30 degrees of margin. The kit's
   res_high_po model puts half of its poly-to-substrate capacitance
   (0.106 fF/um2) on each end, so R1 and R2 at W = 1 um added about 0.39 pF
   at FB, and the FB pole sat near 0.4 MHz rather than 1.3 MHz. R1 and R2
   were narrowed to the kit's minimum of 0.35 um (L = 1155 and 1255 um),
   which cut that capacitance about eight times. The margin at 7 kOhm rose to
   67 degrees at tt. Note that the kit models poly width spread as mismatch
   only, so the corners do not show how far the narrow divider's absolute
   value spreads.

Input pair far from its gm/ID
   At W/L = 10/1 the native pair ran at 0.5 uA/um, a gm/ID of about 20, with
   gm1 near 110 uS. That set a 2 MHz unity-gain frequency and 21 degrees of
   margin. At 2/4 the tables give gm/ID of 4.7 to 5.5 over the corners and
   gm1 of 26 uS, as the slew budget intends.

Operating point at 0 Ohm
   A first hand-written loop deck with the 1 TH break found no operating
   point at 0 Ohm. Gmin and source stepping failed, and ngspice spent four
   minutes in its transient fallback before it landed on a railed state.
   The stability bench converges in a few seconds with .nodeset on V_INT, FB
   and FBG, and it now fails whenever the log shows a stepping failure or a
   transient operating point.

Stability bench operating-point check
   The bench first demanded the full-scale current within 2 % at its
   operating point. At 7 kOhm the loop holds the source at the edge of
   saturation and the current is 310 uA less 10 dI, 2.6 to 2.7 % low, so the
   check rejected a loop that was in regulation. The current check then
   allowed 5 %, and FB must still sit within 20 mV of V_REF. With the error
   mirror at k_e = 0.75 the crossing of ss, low passives and 4.5 V holds
   293.6 uA at 7 kOhm (5.3 % low, with FB in regulation), and the bench
   refused it (an earlier record of ``make crossings``). The check then
   allowed the 10 % that the pulse row allows the delivered charge, still
   of a fixed 310 uA, although the current at 7 kOhm follows the corner's
   own current at 0 Ohm. Each
   phase's 7 kOhm point is now judged against the same phase's 0 Ohm point
   within 5 %, and the 0 Ohm point against 310 uA within 10 % with the
   phase's sign, so that a dead or reversed channel still fails. At that
   crossing the 0 Ohm point holds 308.6 uA and the 7 kOhm point sits 4.84 %
   below it in the cathodic phase, 4.26 % in the anodic one. At tt,
   slow_cold and fast_hot the 7 kOhm points sit 2.96 to 4.23 % below.

Regulator minimum load
   The first start-up run overshot V_INT to 3.1 V at the end of the supply
   ramp, while the OTA was not yet in control, and V_INT then fell at
   0.02 V/us because only the divider's 2 uA discharged C_OUT. It took 55 to
   66 us to reach its 2 % band against the 50 us of startup_time. Ten DAC
   units now sink 10 uA from V_INT as a minimum load, and V_INT settles in
   14 us at tt. The supply current grows by 10 uA.

DAC and bias
------------

DAC switch overdrive
   Series switches between the units and IOUT would have had almost no
   overdrive at slow_cold, where the logic high is 1.62 V and IOUT sits near
   0.7 V. The switches were moved into the sources of the banks, with an
   always-on twin in the reference diode's source gated by NBIAS.

DAC output conductance at low IOUT
   A 0.3 V change of IOUT between 0.6 and 0.9 V moves a unit by 0.32 to
   0.35 %, against the own target of well under 0.3 %. Above 0.9 V it is
   0.15 %. L = 20 um did not help. The error is common to every code, so it
   scales the current and does not show in DNL or INL. It is left as it is
   and would need a cascode per bank.

Reference source impedance
   The first channel transient fed I_REF with 10 MOhm in parallel, which
   lost 1 % of the reference at NBIAS near 1 V. The benches use 1 GOhm, the
   order of a cascoded reference's output resistance.

H-bridge
--------

Both sources in the dummy path during a phase
   The first H-bridge drove each source's dummy cascode from the inverse of
   its own phase, so the idle source ran into the dummy path during the
   other source's phase. The 5 V supply drew about 700 uA whenever the DAC
   was on, and supply_current read 392 uA against 250 uA. A small latch on
   V_INT, set by the cathodic phase and cleared by SHORT, now sends PM9 to
   the dummy path only in the lead and PM5 only in the gap and trail. The
   rail carries one source at every moment, and supply_current reads 92 uA
   at tt.

Phase mismatch from two regimes
   The first whole run read -1.75 % to +1.23 % for mean and three sigma of
   the phase mismatch, against ±1.5 %. With V_INT at rest at 2.3 V the
   anodic phase at 3.5 kOhm, helped by the electrode capacitor's 155 mV,
   barely needed the loop and ran on its source's own current, while the
   cathodic phase ran on the loop. Samples whose source was weaker than ten
   times the reference monitor then split by up to 1.85 %. A stronger source
   (attempt 1) made it worse. V_INT now rests at 2.1 V (R2 = 1.53 MOhm), both
   phases need the loop, and the band reads -0.65 % to +0.35 % (attempt 2).

Phase mismatch where the regimes cross
   With the row run over load and corner, the first build read -1.80 % at
   2.75 kOhm (tt) for mean and three sigma. Between about 2 and 3 kOhm the
   cathodic phase runs on the loop, whose current follows PM7 and the
   stimulus monitor, while the anodic phase runs on its own source. PM7
   against PM5 and the monitor against the sink do not cancel there. The
   source unit was made four times larger (200/4) and the sink unit sixteen
   times (200/8), both at an unchanged W/L, and the band reads -0.92 % at
   worst on the schematic (attempt 3).

PG and SNK too slow at low codes
   The larger units put about 35 pF on PG and on SNK. At code 1 the DAC's
   1 uA moved PG only from its deep-subthreshold rest to 0.75 V of V_SG by
   the end of the four-cycle lead, and the cathodic phase lost 14 % of its
   charge. SNK started each phase from 0 V, and V_INT rose by 0.9 V while the
   electrode current charged it. One DAC unit now stays on while SHORT is
   asserted, so PG rests at its code-1 bias, and the dummy path of PM5 and
   PM9 ends in the sink, so SNK is at its operating point when a phase
   starts. Code 1 then reads -3.6 % and -2.6 % of charge for the two phases
   at tt, against -2.4 % and -2.1 % with the first build's units. The idle
   unit costs 11 uA from V_INT between pulses.

Zero load in the mismatch bench
   At rl = 0 the mismatch bench read -4 to -7.5 % for every sample, with no
   mismatch behind it. ngspice clamps a zero resistor to 1e-12 Ohm, and the
   run did not resolve the current through it. The load is now at least
   1 mOhm, as in the load bench, and the same seeds read within ±0.5 %.

Light-load dI hidden by the diode
   The sink-monitor bench read dI as the current of NM2 out of FB. NM1 is a
   diode, so a stimulus monitor that pulls more than PM7 supplies reads zero
   there, and a low loop-phase current would pass unseen. IFEED is now a
   port of the core, and the bench holds it through an ammeter at the
   voltage NM1 gives it, once with the DAC at full scale and once with it
   off. The difference is the signed excess of PM7 over the monitor, and the
   own row sink_monitor_di bounds it on both sides.

Cascode gates stuck at low codes
   The cascode gates were pulled to IDAC by an NMOS alone. At low codes IDAC
   sits about 1 V below V_INT, and that NMOS, with its source far above its
   body, stopped conducting. Codes below 8 to 12 delivered almost no current,
   and the monitor error then drove V_INT to the supply. DNL read 6.8 to
   8.6 LSB and INL 6.0 to 8.9 LSB. Transmission gates now connect the gates
   to IDAC, and DNL and INL read 0.02 and 0.10 LSB at tt.

Core layout
-----------

Cascode bodies
   The floorplan first put the whole cascode row in one n-well on V_INT, but
   the schematic ties each cascode's body to its own source, so LVS would
   have failed on every cascode. Moving the bodies to V_INT instead would
   raise each cascode's threshold by about 0.09 V and leave the mirrors at
   the edge of triode. The cascode row now has an n-well for each group on
   its own source.

Extraction time
   With licon and mcon cuts at the minimum pitch along every source, drain
   and tap column (about 180,000 cuts) Magic's extraction took 91 s. The
   columns now carry a cut every 1 um, and extraction takes 7 s.

Schematic fault after drawing
   Once the channel benches took the core's extracted netlist, the planted
   error-mirror fault (tests/faults/dI_to_tail.patch) changed only the
   schematic, the GDS was not drawn again, and current_error still passed,
   so the fault check failed in CI. The fault now redraws the core
   (build = "make layout"). The layout script takes its nets from the
   schematic, so the slip is drawn as a designer would draw it, and LVS
   still matches. The patched schematic leaves FB with no device in the
   core, and the script had refused a port that no device reaches. Such a
   port now gets its pin on a stub below the rows.

Supply drop hidden by the extraction
   The first drawing fed the 24-unit source array through one 0.4 um
   metal-3 track with its pin at the far end, beside PM2. signoff extracts
   capacitance only, so every row passed. With resistance extracted, 372 uA
   dropped 1.9 mV at PM2 and 3.9 to 4.0 mV at PM5 and PM9, so the sources
   ran 2 % below ten times PM2: core_current read -1.94 and -1.81 % and the
   channel's pulse -3.57 % at code 31 (tt), outside pulse_typical. V_INT and
   VSS now arrive on 6 um straps with their pins at the centre of the source
   and sink arrays, PM2 sits at the source array's centre with PM7 around
   it, and the monitor units at the sink's. ``make rc`` records the core with
   resistance (runs/rc.md).

Single vias on the phase current
   Every diffusion column reached metal 2 through one via 1, so each
   steering switch carried 310 uA through one via 1 a terminal, 107 % of the
   kit's 0.29 mA, and the single via 2s where the phase current joins a
   spine ran at 65 to 71 % of 0.48 mA. Every net above 100 uA now has
   1.2 um tracks with three via 2s at each junction, and each switch column
   a column of 30 via 1s (doc/layout.rst, Current paths).

Sink drain drop
   With the straps in place, core_current with resistance read -0.03 % at
   tt, but the channel bench's pulse read -1.98 % with resistance against
   -1.41 % with capacitance only. The sink's drains (X1) reached the sink
   cascode through a 0.5 um metal-2 spine, about 5 mV at 310 uA, and the sink
   runs near its knee at 0.23 V, so its V_DS fell below the monitor's and the
   monitor read high, which lowers the loop phase's current. X1 now runs on
   a 2.4 um track and a 2.9 um spine, and the pulse reads -1.82 % with
   resistance (runs/rc.md). The remaining 0.4 % against capacitance only
   was not traced further.

Via 2s off their track at the wide spine
   The first drawing of the wide X1 spine failed DRC in both decks (36
   m3.4_a and 10 met3.4 errors): the grid of via 2s spans the spine's width,
   but each track still ended 0.2 um past the spine's centre, so the outer
   columns stood outside metal 3. Each track now runs to both edges of its
   spine.

Sequencer and co-simulation
---------------------------

SHORT against dac at pulse end
   SHORT rose on the same clock edge as dac fell, and in the analog domain
   SHORT crossed 0.9 V 0.1 ns before the dac lines fell. A one-cycle break
   with both low now separates them.

Reset at time zero
   Icarus saw no edge when rst_n was low from time zero, so the flops stayed
   unknown until the first clock edge and SHORT was low for 0.5 us under
   reset. The bench-side drive holds rst_n high for the first 1 ns to give a
   real falling edge.

Net names in the drive
   A digital net named like an analog port (clk against CLK) simulated
   garbage without an error, because SPICE ignores case. Internal digital
   nets have their own names.

Missing co-simulation file
   A missing .vvp only warns and leaves every output low, SHORT included. The
   build runs before any bench, and the channel bench's figures need both
   phases of both pulses, so such a run fails in the measurement.

PULSE clock sampled late
   With a PULSE clock, ngspice stepped about 25 ns past some 18 % of the
   rising edges in the sequencer bench, so Icarus saw those edges late and
   the phase charges carried errors of about 0.02 cycle. The sequencer bench
   and the pulse train drive the clock from a PWL source, whose corners are
   breakpoints. The channel bench keeps its PULSE clock, where the same
   effect is about 2.5 ns.

Co-simulation path outside signoff
   The first pulse-train deck included benches/sequencer.inc as it stands.
   Only signoff replaces $ROOT in the d_cosim arguments, so Icarus was asked
   for a file that does not exist and ngspice waited forever. Decks run by
   the project's own scripts copy the includes into their run folder with a
   link to the RTL image (cuastim_measure/spice.py, stage_sequencer).

Hold slack of the stock flow
   With HOLD_SLACK_MARGIN = 0.1 ns the flow ended with 0.08 ns of hold slack
   at the fast corner, with the 5 % derate and 0.25 ns of clock uncertainty.
   The margin is 0.25 ns, and the hold slack is 0.24 ns.

Trigger held through reset
   The trigger synchroniser reset to 0, so a trigger held high through
   reset or power-up looked like a rising edge, and a full pulse at the
   held code ran after release; a reset meant to abort a pulse restarted
   it. seqbench's reference copied the same reset values and expected the
   pulse. The synchroniser's flops now reset to 1, so a trigger counts only
   once it has been seen low, and seqbench checks the held trigger against
   a reference that keeps only the trigger samples since the last reset.

Dead cycle unseen by the rule it guards
   With the dead cycle left out (tests/faults/dead_cycle_dropped.patch),
   seqbench failed on its pin table while its check that short is never
   asserted with a non-zero dac passed, because dac falls and short rises
   on one edge and the model has no turn-off delay. seqbench now checks at
   the edge level that short rises only after a whole cycle with dac at
   zero, and the fault fails that check on each of its 20 short rises.

Benches and set-up
------------------

Linearity run as the long pole
   The linearity bench was one ngspice run of all 31 codes, 4.5 to 5 minutes
   a corner here and about 10 on a loaded machine, the longest job of CI.
   It now runs four groups of codes side by side, each from rest with a
   lead-in slot at the code before its first, and joins them. The per-code
   currents agree with the single run within 0.002 LSB.

Python packages on a fresh machine
   On a clean clone whose Python had none of the project's packages,
   ``make`` stopped in the layout script (no module gdstk), because only
   .ci/run installed the packages. The Makefile now makes a virtual
   environment under build/ from requirements.txt, with pinned versions,
   puts it first on PATH for every Python step and for signoff's post
   commands, and .ci/run calls the README's test command.

Margin
------

V_INT spread at 1 kOhm against the mirror gain
   The error mirror at 3:2 (k_e = 1.5) met the current-error stretch row
   (-1.62 % worst, fast_hot), but V_INT at 1 kOhm read 2.95 V at mean plus
   three sigma of 30 seeds (tt, extracted core, vint_1k_spread), with a mean
   of 2.28 V and a sigma of 0.22 V. The light-load dI is the random error of
   one PM7 unit against PM9 and one monitor unit against the sink, about
   0.15 to 0.19 uA in sigma, two to three times what the plan had assumed,
   and the mirror multiplies it. Even at k_e = 1 the row read 2.65 V at
   slow_cold on the schematic (2.58 V at tt, 2.51 V at fast_hot). Four-unit
   monitors met every row but run the monitors at 4/10, and series-parallel
   units at 1/10 carry a systematic error of up to 1.4 % (runs/attempts,
   stretch_1 to stretch_3). The mirror is now 3:4 (k_e = 0.75, four units of
   1/4 against three), which holds the row with margin at every corner, at
   the cost of current error (-3.4 % at fast_hot against -2.5 % at k_e = 1),
   and both stretch rows stay missed. At k_e = 0.8 the row read 2.594 V at
   slow_cold, too close to 2.6 V to keep. Those runs changed NM2's count,
   which moved the draws of every device after it, so each gain saw other
   samples. The gains were then run on the same draws with 300 seeds
   (runs/gain_sweep.md): mean plus three sigma at slow_cold and 1 kOhm reads
   2.36, 2.49, 2.61 and 2.74 V at k_e = 0.5, 0.75, 1 and 1.25, and the
   light-load dI is about 0.12 uA in sigma at k_e = 0.75 (V_INT's sigma over
   k_e R1). k_e = 0.75 stays.

Behavioural model
-----------------

Sink with a series resistance
   The first sink fit, v_t + sqrt(2 I / beta) + R I over 5 to 100 % of
   400 uA, gave R = -178 Ohm at tt. The sink runs at gm/ID of about 11,
   near moderate inversion, where the square law with a series resistance
   does not hold. The fit now leaves out R, takes the steering switch's
   drop into the square law, and uses 100 to 400 uA, where the high loads
   put the sink. V_INT, the only figure that the sink's voltage reaches,
   moves by a few millivolts with it.

V_INT on its own algebraic loop
   V_INT was first a voltage set by dI, which depends on the source's V_SD
   and so on V_INT itself, with a loop gain of several hundred at the
   source's triode edge. The pulse train stopped with a time step too small
   at the end of a cathodic phase. V_INT now follows its target through a
   first-order lag of 0.5 us (t_loop) behind 1 Ohm, which turns the loop
   into a differential equation. The transistor loop settles in about 1 us,
   and the model bench's means over the last 40 us of each phase moved by
   less than 0.01 %.

Source onset in the DAC fault run
   The first whole CI run with the model failed the DAC fault entry for the
   wrong reason. With one MSB unit missing, the model deck stopped with a
   time step too small at 5 kOhm, 2.5 ns into the cathodic phase. The
   source's triode edge was clamped to zero at V_SD = 0 with a slope of
   2 / v_knee just above, and the control bits switched over 20 mV of a
   5 ns edge. V_SD is now floored smoothly (over 10 mV) and the bits switch
   over 0.1 V. The faulted, the three corners' and 60 randomly scaled
   parameter sets (each extracted parameter within ±20 %) then ran clean,
   but the next CI run stopped the same way at slow_cold (node mid, 2.8 ns
   into the phase) under signoff's ngspice settings, which the random sets
   had been run without. Source and sink both scale with the phase bit, so
   while it is small the electrode nodes have almost no conductance. The
   phase bits now reach the source and the sink through a first-order edge
   of 20 ns (t_edge), so the turn-on spans many time steps. 600 scaled sets
   (within ±20 % and ±40 %, at the three corners' supplies and two crossed
   ones, with signoff's .spiceinit) and the failing case run clean. The
   random sets alone did not show the failure with the earlier model
   either, so they bound the risk and do not exclude it.

Floating electrode in the gap
   Four of 30 scaled parameter sets crawled at 3 ns steps once a phase
   ended, because CH and REF then float on the electrode with only 1 pS to
   VSS. The model now holds each pin to VSS through 1 nS, which discharges
   100 nF with a 200 s time constant. The same runs also hung without
   ``set num_threads=1``, which every model deck now sets itself.

Triode edge fitted at half current
   The source's square-law edge was fitted where the source keeps half its
   current, but the loop holds the source at 97 to 99.5 %, where the
   model's V_SD was 0.19 to 0.21 V against 0.23 to 0.37 V, so V_INT read
   92 to 135 mV low at 2.5 to 3.5 kOhm (tt). The square law cannot follow
   that tail: from 90 to 99.5 % of the saturated current the transistors'
   V_SD grows 2.25 times (0.164 to 0.368 V at tt), the square law's 1.36
   times. The edge is now 1 - exp(-(V_SD / v_knee)^m_knee), fitted over 90
   to 99.5 %, and the model bench holds the V_INT difference to 50 mV by
   the row model_vint.

Pulse-train imbalance on the loop
   The train scaled the anodic source ratio to apply the mismatch row's
   worst, -0.638 %, but the anodic phase runs on the loop at 3.5 kOhm, which
   cancelled most of it: the pulses carried -0.36 %. The model now has a
   gain on the anodic current into the electrode after the loop (g_anod),
   the train sets it from one pulse and corrects it once from a second, and
   the record gives the imbalance measured from each pulse's charge.

Pulse-train gain set on one pulse from rest
   A gain set on one pulse from rest did not hold over the train. The 1000
   pulses of the record carried -0.776 % in the mean against -0.851 %
   requested, because the residual that builds up moves both sources'
   headroom and the loop takes back part of the imbalance. The gain is now
   set on trains of 100 pulses from rest, each read over its last 20, where
   the residual has settled (a time constant of about 14 pulses). Each train
   corrects the gain by the one-pulse law, which falls a little short, and
   the trains stop within 0.002 % of the request, after at most six. The
   balance trains are set the same way with balance_en high, since their
   short cannot settle the residual within a short train without the
   monitor. In a run of 200 pulses at tt that was not recorded, four trains
   set g_anod to 1.005723 (-0.8501 %), and pulses 101 to 200 carried
   -0.8500 % against -0.851 %. The first pulse carried -0.938 %.

Model at low codes
   The model's parameters are fitted at code 31, but the sequencer bench and
   the pulse trains run it at every code. The model bench now also runs
   codes 1 and 16 into 3.5 kOhm, on the model and on the transistors, and
   the row model_low_codes holds the signed error of each phase to ±2 %.
   With ngspice's default reltol of 1e-3 the transistors' code 1 current
   moved by up to 0.4 % between steps of 100 and 20 ns (10.038 against
   10.069 uA, cathodic, tt), so these two runs use reltol = 1e-4, which
   keeps it within 0.02 % of a 10 ns run at 1e-5. Code 16 moved by 0.02 %
   only. The two runs add 12 to 16 s to the bench at each corner. The model
   reads 1.05 to 1.18 % low at code 1 and 0.13 to 0.43 % low at code 16,
   inside the row, and was left as it is.

Standby
-------

First pulse after a wake at code 1
   The first wake filled PG with two cycles of full scale into PM9's dummy
   path and went straight on into the lead. The fill leaves PG at its
   full-scale bias, and four lead cycles at 1 uA do not bring it back, so
   the first cathodic phase after a wake carried 2.40 % more charge than an
   awake one at tt (0.4916 against 0.4801 nC, standby bench, extracted core;
   the anodic phase +0.19 %). On the same deck, three fill cycles at code 16
   gave +1.9 %, and a dead cycle with a settling short of 8 or 16 cycles
   after the fill, with the idle unit on, gave +0.71 % and +0.52 %. The
   sequencer now holds short for eight cycles after the fill
   (SETTLE_CYCLES), so that the pulse starts from the state in which an
   awake channel rests, and wake_pulse reads 0.72, 0.74 and 0.62 % at tt,
   slow_cold and fast_hot. About 0.3 % of the excess is still there 40 us
   into the phase and falls slowly with the time since the wake, with PG
   0.2 mV and NBIAS 0.1 mV away from their awake values at tt. Its source
   was not traced further. Note that the awake code-1 pulse is itself 4 to
   5 % short of its nominal charge, so the pulse after a wake is the closer
   of the two.

Wake length
   The first wake held short for 16 cycles while the regulator restarted.
   V_INT comes back from 0 V to within 1 % of its rest value in about 5 us
   at tt and within 7 us at slow_cold, so the wake is now 10 cycles, which
   saves about 0.26 nC of idle current a cycle.

Electrode charge in the standby bench at fast_hot
   The first standby runs read 84.6 pC of electrode charge at fast_hot, the
   same in the awake and the asleep run. The operating point is found before
   the sequencer has asserted short, and at 70 C it left a few millivolts on
   the electrode, which then flowed out through BALEN with a 0.43 ms time
   constant over the whole run. The bench now starts with the electrode
   discharged, as after a long short, and reads 0.05 pC at fast_hot.

Decks left on the old ports
   The sequencer and the model gained their standby ports in one change,
   and three decks kept the old port lists. The channel bench failed on its
   node count, but the model bench and the pulse train ran on with VSS left
   floating in the model, and failed only at the operating point. Every deck
   now has the new ports, and tests/test_model_decks.py checks the
   connections of the generated model decks.

Sequencer charge windows after a wake
   Once the settling short was added, seqbench counted seven failed charge
   checks on pulses from standby. Each window began at the first cycle with
   short low, which after a wake is the wake release, so it took in the
   settling short and the electrode's residual current through BALEN. The
   windows now begin at the release before the lead.

Sequencer routing with the standby states
   The first clean-clone run with standby stopped the flow bench after its
   540 s limit, with the detailed router still at four met3 spacing
   violations in its stubborn-tile iterations. The same RTL at 30 % core
   utilization kept eight such violations when run alone, and routed clean
   in about 35 s at 20 and 25 %. The sequencer's sleep flop and wake states
   add a pin and several cells to a die whose edges its 57 pins already
   crowd. The flow now runs at 25 % (flow/config.mk).

CI time with standby
   The clean-clone run on aab17b8 took 3410 s, against 1025 s before the
   standby mode and the 30 minutes that CI aims at. The first attempt had
   also lost nine minutes to the stalled flow bench above and ran the
   reference fault's four standby runs at every corner, which the split
   into a cycle bench and a wake bench cut to one. What remains is mostly
   the mismatch runs, which hold every core for about 16 minutes before the
   other benches start, and the model bench, 510 s a corner alone against
   377 s before, most of it in its two DC sweeps of the source over 1050
   points each. Why the sweeps slowed was not traced at the time.

Model bench sweeps under HSPICE compatibility
   Cause, traced after aab17b8: signoff's start-up file sets
   ``ngbehavior=hsa``, under which ngspice solves a whole operating point at
   every point of a DC sweep instead of starting Newton from the point
   before. A direct solution from scratch then failed on the DAC: with IDLE
   low its idle-unit node SI lies between two off devices, and with both new
   sleep devices present every point fell back to gmin stepping, 1051 times
   in each source sweep (2102 "gmin stepping" lines a log, 0.2 s a point
   alone and 0.5 s in CI). It happened in some runs and not in others of the
   same deck (tt and slow_cold, not fast_hot, in the CI run), since the
   fall-back is decided by the first iterations. Run by hand without
   signoff's start-up file, the same deck took 6 s.
   Fix: the source's edge is swept as a slow ramp in a transient, 1 V a
   millisecond up and back down, with the two currents at each V_SD
   averaged so that C dV/dt cancels (cuastim_measure.model.up_down, with
   tests). The fitted parameters moved by at most 1e-6 in the ratios and
   0.04 mV in the knee at tt, and the model rows by 0.003 % or less
   (signoff sim runs in /tmp, not recorded). The model bench fell from 685 s
   to 165 s a corner alone, and to 84 s with its transistor runs at 100 ns.
   An option rshunt=1e12 on the DC decks was tried first; it removed the
   gmin stepping from the cathodic sweep only.

Time steps of the long benches
   ``make bench-step`` (runs/bench_step.md) runs the load, linearity and
   model benches at 20 and 100 ns, the channel, standby and wake benches at
   50 and 100 ns, and the mismatch bench at 100, 250 and 500 ns, each at tt
   with its run time. At 100 ns the load figures move by 0.001 %, DNL and
   INL by 0.001 LSB and model_agreement by 0.003 %, in a third to a little over half of
   the time; these benches now run at 100 ns. The mismatch bench at 500 ns
   moves the 3-sigma figure by 0.0015 % in 37 % less time and runs at
   500 ns. The channel, standby and wake benches gain 5 to 10 % only, since
   the sequencer's edges set their steps, and stay at 50 ns. The record's
   mismatch blocks show vint_1k_spread as missed: --at rl= overrides the
   row's own 1 kOhm, so it is read there at 7 kOhm, where V_INT is meant to
   rise. With the ramp above and these steps, the clean-clone run on
   ea96878 took 1605 s (spec check 1174 s, fault check 291 s), and every
   row's figure in it equals that of aab17b8 to the digits that the README
   prints, except model_agreement and model_vint, which moved in their
   last digit. The DAC's full scale at tt, 30.8767 uA in both runs, had been
   printed as 30.87 uA and now reads 30.88 uA.

Pulse train with standby
   The wake lengthens each pulse, so a train triggered every 150 us with
   standby_en high has every second trigger ignored, and the train tool
   refuses it. Short trains with and without standby were therefore run at
   200 us (pulse_train.py --standby --period 200). They carried the same
   charge within 0.001 % a pulse, and ``make train`` keeps its 150 us
   record with standby_en low.

Residual-voltage monitor
------------------------

Comparator bias line too slow
   The first cut fed 2 uA from one NBIAS unit into a PMOS diode whose gate
   line carried L = 8 copies, and the line took over 1.5 us to settle after
   SENSE rose, most of the sense window. Four NBIAS units now give 4 uA into
   smaller gates, and the line settles within 0.2 us.

Enable switch kicked NBIAS
   With the enable switch in the source of the NBIAS units, the source
   floated up while SENSE was low and kicked NBIAS through the units' gate
   capacitance when SENSE rose. NBIAS is the DAC's own gate line, so the
   kick would reach the pulse current. The switch sits on the drain side
   now, where it acts as a cascode.

Comparator offset
   The first sizing read about 0.6 mV sigma on each trip point. The NMOS
   mirror load was the largest part, because the 5 V NMOS mismatch
   coefficient is near 10 mV um and not the 5.5 mV um first assumed. The
   pairs grew to 400/10 in weak inversion and the tail and bias diode moved
   to L = 16.

False decision at start-up
   With stacked mirror loads, the output node charged ahead of the mirror's
   gate line after SENSE rose, and the outputs showed a false trip that
   took 1.5 to 2.1 us to recover at fast_hot, longer than the window.
   Matched 200 kOhm resistor loads and a second PMOS stage replaced the
   mirror, which brought the decision under 0.52 us at every corner and the
   sigma to about 0.35 mV (0.95 us at slow_cold after the change of the
   wells, below). The decision time was checked with scripts
   outside the project's benches (CH at 0, +-15, +-25 and +-100 mV, from the
   off state and from the opposite decision), and no row holds it. The
   pre-charge bench samples the outputs in the channel at tt.

Start-up charge through the comparator's wells
   The first channel run with the comparator failed startup_charge at every
   corner, 14.9 to 16.5 pC against 10 pC (0.33 to 0.69 pC before). The
   400/10 input devices had their wells at VDDH, and the gates' depletion
   charge carried the VDDH ramp into CH while BALEN was still weak, so CH
   rose to about 1.1 V and the charge went through the electrode. Holding
   the tail nodes at VSS alone still gave 15.8 pC at tt, and a stub in place
   of the comparator gave 0.55 pC. The pairs' wells now sit on their own
   tail nodes (TH, TL), which NMOS switches hold at VSS while SENSE is low,
   and the threshold resistors were shortened from 24.3 to 21.2 um because
   the body effect grew without back bias. The tail nodes then carry 8 pF of
   gate each, which the 8 uA tails took 1.1 us to lift, so a 1.5 pF MIM
   capacitor from an inverter on the enable steps them to about 0.75 V when
   SENSE rises. A kick taken from the enable latch's output delayed the bias
   line and settled in 1.43 us at slow_cold, and a kick from its other side
   followed VDDH during the ramp, before VDD18 had defined the latch, and
   read 2.1 pC, so a 4/4 PMOS now makes the latch power up disabled. The
   channel reads 0.47 to 0.86 pC. The decision settles within 0.95 us
   (slow_cold), and the enable kicks CH by at most 0.11 mV. These settling
   and kick figures come from decks outside the project's benches.

Ringing in the trip bench
   The trapezoidal rule rang by about 0.5 uA on the supply currents after
   SENSE fell, which hid a leakage of nanoamperes. The trip bench runs with
   gear integration.

Trip point against the corners
   The trip is 4 uA times one resistor plus about 3 mV of body effect, and
   the resistor moves with the passive corner (+12 % and -13 %, temperature
   included) while the 1 uA reference does not. The resistor is sized so
   that slow_cold and fast_hot sit evenly about 20 mV (22.6 and 17.4 mV).

Channel bench timing
   The sense adds two cycles to every pulse, and the channel bench's second
   trigger, timed half a cycle after the first pulse's return to idle, fell
   inside the sense and was dropped. It moved by 2 us.

Anodic ringing through the comparator's input
   The clean-clone run on 5209098 failed settling at every corner: the
   anodic phase rang at 1.25 MHz, between 280 and 317 uA, for its whole
   50 us (49.7 us against 10 us at slow_cold), while the cathodic phase
   settled in 1.1 us. With the tail nodes held at VSS, the two 400/10 gates
   on CH were in accumulation whenever CH was high, 24 pF from CH to VSS.
   In the anodic phase CH is the source's output, and that pole with
   7 kOhm fell inside the V_INT loop. The phase margin row had not seen it,
   because the stability bench ran only the cathodic phase, in which the
   source drives REF. CH now reaches the gates (CI) through a 4/0.5 NMOS
   switch closed while SENSE is high, and a pull-down holds CI at VSS while
   it is open. The bench runs with signoff sim then read settling 0.89 to
   1.10 us at the three corners, and startup_charge 0.33 to 0.69 pC, its
   figures from before the comparator. The stability bench now runs both
   phases at 0 and 7 kOhm. On the design before the switch its anodic phase
   at 7 kOhm read -20.4 deg at slow_cold, and the planted fault
   residual_input_unswitched (the gates wired to CH again) is caught by
   phase_margin. The decision time and the enable kick above were measured
   before the switch and were not measured again; the pre-charge bench
   samples the decision in the channel at tt.

The electrode at the operating point
   With the switch's junction on CH, the operating point placed the
   electrode's two nodes 0.155 V apart (CH at 0.42 V, REF at 0.58 V) in
   every bench that runs the sequencer in d_cosim: both nodes float there,
   because the sequencer's outputs are low before its reset, and the short
   then needs about 0.35 ms through 3.5 kOhm to clear the capacitor. The
   pre-charge bench read -119.8 mV after four corrections from -60 mV, and
   the channel bench's first cathodic phase read -1.82 % against -1.44 %
   with the comparator taken out. The channel, standby and pre-charge
   benches now start the electrode discharged (.ic of CH and REF at 0 V).
   The bench runs then read -5.49 and +7.19 mV with two corrections each
   (pre-charge, tt) and -1.44 % (channel, tt), and the standby and wake
   rows did not move.

Sense through the electrode's resistance
   When SENSE rises, KICK steps TH and TL and the input switch joins CH to
   the pairs' gates. The electrode's series resistance keeps CH from its
   capacitor on that time scale, so CH is thrown up by about 0.5 to 0.6 V
   for a few hundred nanoseconds, HI and LO both rise, and LO then
   recovers with only a few millivolts of overdrive. In a deck outside the
   project's benches (the extracted comparator alone at slow_cold, 100 nF
   through a series resistance, 2 pF on CH in place of the H-bridge, SENSE
   high from rest) LO rose 1.04 us after SENSE at -26 mV with no series
   resistance, 2.00 us after it at -26 mV through 3.5 kOhm, and 2.12 us
   after it at -27 mV through 7 kOhm, beyond the sampling edge at 2 us.
   At -40 mV through 7 kOhm it rose after 1.55 us. The trip rows ramp CH
   with no series resistance and the pre-charge rows run at tt from
   ±60 mV, so no row sees the late decision. It is not mended. The
   datasheet states it, and the trip rows name their condition.

Trips at 70 C with passives high
   The residual bench, added to ``make crossings`` with its ramp widened to
   ±200 mV, misses both trip rows at 70 C with passives high: +28.55 and
   -36.06 mV at ss and 4.5 V, up to +60.42 and -159.66 mV at ff and 5.5 V
   (runs/crossings.md). The 200 kOhm res_high_po loads are then at their
   highest, and their drop nearly reaches TH. With CH at 0 V and SENSE high
   (a deck outside the project's benches, comparator from its schematic) TH
   sat 35 mV above DAH at ff, 5.5 V, 70 C with passives high, against
   161 mV at fast_hot, so the input pairs leave saturation and the first
   stage's gain collapses. It is not mended. The miss is listed in
   signoff/pending and stated in the datasheet.

Drawn leaves
------------

Trapezoidal ringing in the leaves' benches
   The DAC's output current rang by 0.2 uA from sample to sample, and the
   level shifter's supply currents by microamperes, which hid picoampere
   leakage. Both benches run with gear integration.

DAC steps and their tails
   Averaging each code up to the next step's edge took in that step's
   switching transient (-0.034 LSB at fast_hot). A bank that switches off
   keeps conducting while its source node charges, and that tail falls as
   1/t: at tt the worst INL read 0.029, 0.013 and 0.006 LSB with 10, 20 and
   40 us a code. The bench holds each code 40 us and averages from 75 to
   99 % of the step.

Via cuts at the edge of their box
   The regulator's via-3 arrays filled their box to its edge (via3.4,
   via3.5), and the tab of C_C's bottom plate put via 2s past the end of
   its spine (via2.4). The arrays keep 0.09 um inside their box, and the
   spine runs past the tab's grid. In the level shifter two risers of one
   net landed 0.2 um apart with a via 2 each (via2.2), and now share one.

Comparator islands and strips
   Islands of four 10 um fingers put p-diffusion 21 um from an n-tap
   (Magic's LU.3 allows 15 um), so each pair island holds two. Resistor
   strips 0.6 um apart broke rpm.2 and npc.2 while each strip had its own
   implants, so one rpm, psdm and npc covers the whole strip array.

The stability bench on the extracted regulator
   The bench breaks the loop at the OTA's FB-side gate by rewriting the
   regulator's netlist, and it looked for XMN1 by name. The extracted
   regulator holds that device as two fingers under names of Magic's (X11
   and X45, one drawn each way), so the bench now moves every native
   device gated by FB to FBG and keeps a copy of each on FB with both
   diffusions on TAIL. With every leaf extracted the lowest margin fell from
   68.9 to 57.3 deg (fast_hot, 7 kOhm), against 50 deg.

Faults that move a block's pins
   The macro's script joins the blocks with straight tracks from their
   pins, and each block's script puts a port's pin on its first track. With
   the comparator's pairs wired to CH (residual_input_unswitched) CH's
   first track moved 132 um down, and the macro no longer fitted the
   comparator between the DAC and the regulator, so the fault's build
   failed. CH's pin now sits on its last track, by the input switch, which
   leaves the drawn comparator unchanged. With the channel benches on the
   extracted macro, dI_to_tail leaves the core's FB port on no device, its
   pin moves to a stub below the rows, and the macro's FB track then shorts
   VDDH to VDD18, VSS and CH, so that fault run could not extract the macro.
   The channel benches therefore still simulate the extracted blocks joined
   by the schematic with estimated wire loads (signoff/pending,
   macro_in_channel). On the extracted macro the channel bench read
   -1.463 % at tt and the phase margin 63.0 deg (signoff sim, not in CI).

Recorded attempts at missed limits
----------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Attempt
     - Record
     - Figure
   * - phase_mismatch
     - sources a fifth of a unit stronger
     - runs/attempts/phase_mismatch_1_source_trim.md
     - -3.35 % to +1.36 %, missed
   * - phase_mismatch
     - V_INT at rest 2.1 V
     - runs/attempts/phase_mismatch_2_rest_voltage.md
     - -0.65 % to +0.35 % at 3.5 kOhm, met; -1.80 % at 2.75 kOhm once the
       row covered the band
   * - phase_mismatch
     - source and sink units scaled by area
     - runs/attempts/phase_mismatch_3_unit_area.md
     - -0.92 % at worst over the band and the corners, met
   * - current_error_stretch, phase_mismatch_stretch
     - error mirror at 3:2
     - runs/attempts/stretch_1_mirror_gain.md
     - -1.62 % met, -0.63 % missed; vint_1k_spread 2.95 V, not kept
   * - current_error_stretch, phase_mismatch_stretch
     - four-unit monitors, mirror 3:8
     - runs/attempts/stretch_2_four_unit_monitors.md
     - -1.62 % and -0.31 %, both met; monitors at 4/10, not kept
   * - current_error_stretch, phase_mismatch_stretch
     - series-parallel monitors at 1/10
     - runs/attempts/stretch_3_series_monitors.md
     - -0.52 % missed; systematic dI up to 0.42 uA, not kept
