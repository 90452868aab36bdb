Design review
=============

The channel plan was reviewed before design by reviewers who had only the
specification and the plan, and who worked concrete cases by hand. A second
reading of the plan added two more cases (S1 and S2), and the first mismatch
run of the built channel found a third (S3), which changed the plan's rest
voltage. The first build was then read again as netlists and runs (cases 9
and 10), the revised matching plan was read by hand (cases 11 to 15), and
the floorplan of the drawn core and the mismatch fix were read by a reviewer
with no part in them while the first cut of the core was being drawn (cases
L1 to L5), and each finding was applied to the design and the drawn core. Every case
held for the design or plan it was found in, and each is fixed in the design
that was built, apart from case 42, which is documented. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Full scale into 1 kOhm. Without cascodes the reference monitor PM7
       drains at IFEED (about 0.8 V) while PM5 sits near 1.5 V, and the sink
       monitor drains below the sink, so the reference monitor runs about 2 %
       high. The resulting dI of about 0.6 uA lifts V_INT to about 3.0 V.
     - high
     - PM2, PM7, PM5 and PM9 are cascoded on one bias, so they share V_SD,
       and the sink monitor shares the sink's V_DS through a common cascode
       gate. The systematic light-load dI must stay below 0.1 uA.
     - Row vint_1k, load bench, every corner
   * - 2
     - 30 mismatch samples at 3.5 kOhm. With one sink and monitor per phase,
       the monitor ratio error (0.8 to 1 % sigma) sets the delivered current,
       and three sigma of the phase difference is 3 to 4 %.
     - high
     - One sink diode and one monitor serve both phases through steering
       switches. Each source has 2000 um2 of gate and the pair is drawn in
       common centroid.
     - Row phase_mismatch, mismatch bench, 30 seeds
   * - 3
     - slow_cold, 7 kOhm, phase start from rest. dI holds FB at ground while
       V_INT climbs, so the climb is slew limited at I_TAIL/C_C, 0.05 to
       0.1 V/us, and takes 13 to 60 us.
     - high
     - Native input pair at gm/ID near 5, a tail boost of k dI from the error
       mirror, and settling budgeted as slew plus a small-signal tail.
     - Rows settling (settle bench) and startup_time (startup bench)
   * - 4
     - Any load, phase start and end. The pass device carries about 1 uA
       between pulses, so a 370 uA load step droops V_INT by 0.4 to 0.75 V,
       and at phase end C_OUT is overcharged. At 3.5 kOhm this costs 2 to 6 %
       of a phase's charge.
     - high
     - The source runs into a dummy path from four cycles before the
       cathodic phase, through the gap, to one cycle after the anodic phase,
       so the rail's load never steps. PM7 feeds IFEED only in a phase.
     - Rows settling, pulse_typical and pulse; the settle bench also prints
       vint_droop_v
   * - 5
     - Stability bench at any corner. At DC the electrode capacitor carries
       no current, so dI is 31 uA, FB sits at 0 V and the AC run finds no
       crossover.
     - high
     - The capacitor is replaced by a DC source at its mid-phase voltage for
       the operating point. The bench checks FB against V_REF, the current
       at 0 Ohm against 310 uA and the current at 7 kOhm against the same
       phase's at 0 Ohm, and breaks the loop at the OTA's FB-side gate.
     - Row phase_margin; the stability bench exits non-zero when its
       operating-point check fails
   * - 6
     - 7 kOhm, slow_cold. A feed-forward capacitor across R1 moves the FB
       pole of the dI path from 1.4 to 0.7 MHz and costs about 20 degrees.
     - medium
     - No feed-forward capacitor. The unity-gain frequency at 7 kOhm stays at
       or below half the FB pole.
     - Row phase_margin at 7 kOhm, every corner
   * - 7
     - fast_hot, and ss at 0 C with resistors low. R1 falls to 0.84 to
       0.87 MOhm, so the 1.085 V between 3.5 and 7 kOhm costs 4.0 to 4.2 %.
     - medium
     - R1 = 1.15 MOhm (1.0 MOhm at resistors low and 70 C). R2 was set to
       1.25 MOhm for a 2.3 V rest and is 1.53 MOhm since case S3.
     - Row current_error at fast_hot
   * - 8
     - tt, code 31, 3.5 kOhm, charge of a phase. The diode-to-source V_SD
       difference (-2.3 %), dI (-0.5 %) and the phase-start droop (-1.8 to
       -5.9 %) add to -3.7 to -8.7 % against ±3 %.
     - high
     - The cascodes of case 1 and the steering of case 4 remove the two
       largest terms. Absolute charge has its own budget.
     - Rows pulse_typical and pulse, channel bench
   * - S1
     - The widths are live pins. A host that sets up the next pulse during
       the cathodic phase (width_anod from 50 to 20) shortens the anodic
       phase, and 9.3 nC of 15.5 nC stays on the electrode. A width changed to
       0 after the check makes the pulse monophasic or wraps the counter.
     - high
     - Code and all four widths are latched together when the trigger is
       accepted, and the zero-width check uses the latched values.
     - tests/test_sequencer_latch.py (Icarus, pins changed in every phase);
       the channel bench changes the code pins during the first pulse
   * - S2
     - slow_cold, 1 kOhm, full scale. With a plain sink diode at 1.05 V, a
       monitor cascoded to that voltage needs IFEED near 1.2 V, but IFEED is
       the diode node of NM1 at under 0.1 uA and sits near 0.75 V. The
       monitor loses about 0.3 V of V_DS and reads 0.28 uA low, which lifts
       V_INT to 2.67 V.
     - high
     - The sink is a wide-swing cascode diode with the lower gate on the top
       node. Sink and monitor both sit at about 0.25 V of V_DS under one
       cascode bias (VBC), which tracks the code, so IFEED has room.
     - Row vint_1k at slow_cold, load bench
   * - S3
     - tt, 3.5 kOhm, 30 mismatch samples, V_INT at rest 2.3 V. The anodic
       phase starts with the electrode capacitor's 155 mV in its favour and
       needs almost no rise of V_INT, so it runs on the source's own current,
       while the cathodic phase is set by the loop. In samples whose source is
       weaker than ten times the reference monitor the two phases differ by
       up to 1.85 %, and three sigma reads -1.75 % against ±1.5 %.
     - high
     - R2 = 1.53 MOhm, so V_INT rests at 2.1 V and both phases at 3.5 kOhm
       need the loop, whose current comes from the shared monitors. Three
       sigma then reads -0.65 % to +0.35 %. V_INT at 1 kOhm still stays at
       rest (2.14 V at tt).
     - Row phase_mismatch; runs/attempts/phase_mismatch_1_source_trim.md and
       phase_mismatch_2_rest_voltage.md
   * - 9
     - Full scale, 30 seeds, 2 to 3 kOhm. The cathodic phase runs on the
       loop (PM7 and the stimulus monitor) while the anodic phase still runs
       on its own source. Mean and three sigma read -1.73 % at 2.5 kOhm and
       -1.80 % at 2.75 kOhm against ±1.5 %.
     - high
     - Source unit 200/4 (four times the area) and sink unit 200/8 (sixteen
       times), at an unchanged W/L. The row runs at every corner and at 0,
       2, 2.5, 2.75, 3, 3.5 and 7 kOhm.
     - Row phase_mismatch; runs/attempts/phase_mismatch_3_unit_area.md;
       runs/mismatch_sweep.md (250 Ohm steps, every corner, outside CI)
   * - 10
     - A clean machine. .ci/run did not install matplotlib, so the plot
       tests failed on a fresh clone.
     - high
     - .ci/run installs every package that the project imports (pytest,
       numpy, matplotlib, gdstk) and is proven in a fresh virtual
       environment with an empty HOME.
     - .ci/run on a clean clone (README)
   * - 11
     - fast_hot, about 3 kOhm. The matching budget left out the loop
       phase's own loss, 0.155 V / (R1 x 31 uA), about 0.5 %, so the random
       part had no room.
     - high
     - The budget splits the band's difference into a systematic part
       (0.5 % or less) and a random part (0.9 % or less at three sigma).
       2.75 kOhm is one of the row's loads.
     - Row phase_mismatch at every corner and load; runs/mismatch_sweep.md
   * - 12
     - Any corner, code 1. Reaching the matching by PMOS area alone loads
       PG with about 100 pF, which 1 uA cannot slew within the lead, and a
       low gm/ID costs more headroom than slow_cold at 7 kOhm has.
     - high
     - NMOS area sixteen times and PMOS area four times, with PG held at its
       code-1 bias between pulses by the DAC's idle unit (case L1).
     - Rows dnl, inl, current_error and settling at every corner
   * - 13
     - A systematic monitor ratio 0.3 % high. NM1 is a diode, so dI reads
       zero, V_INT stays at rest and sink_monitor_di passes, while the loop
       phase runs 0.3 % low.
     - medium
     - IFEED is a port of the core. The sink-monitor bench holds it through
       an ammeter and prints the signed difference of PM7 over the monitor.
     - Own row sink_monitor_di, bounded at ±0.1 uA
   * - 14
     - The extracted core in every channel bench. Ten fingers a unit take
       the channel to about 960 MOSFETs, and 630 mismatch runs at 20 ns
       steps would not fit in CI's 30 minutes.
     - high
     - Every unit is drawn as one finger (155 devices in the extracted core)
       and the mismatch bench runs at 500 ns steps, which move the figure by
       less than 0.03 % against 20 ns and by 0.0015 % against 100 ns.
     - runs/mismatch_step.md, runs/bench_step.md; the CI wall time in the README
   * - 15
     - The layout fault. A broken common-centroid order moves no figure,
       because the kit's mismatch has no position term, so it would never be
       caught.
     - medium
     - The layout fault lands one PM5 unit's drain on PM9's node.
     - Faults pm5_drain_on_pm9_lvs (LVS) and pm5_drain_on_pm9_current
       (core_current reads +9.99 % and -9.93 %)
   * - L1
     - Code 1, 3.5 kOhm, tt, with the four-fold source unit. PG carries
       about 34 pF and rests in deep subthreshold between pulses. The DAC's
       1 uA brings V_SG only to 0.75 V by the end of the lead, so the
       cathodic phase is 13.8 % short of charge against 0.3 % before.
     - high
     - One DAC unit (the idle unit) stays on while SHORT is asserted, so PM2
       carries 1 uA between pulses. Code 1 then reads -3.6 % and -2.6 % of
       charge for the two phases.
     - Code 1 and 2 pulses at tt (runs/low_codes.md)
   * - L2
     - The cascode row drawn in one n-well on V_INT. The schematic ties each
       cascode's body to its own source, so LVS fails on every cascode, and
       V_INT bodies would leave the mirrors at the edge of triode.
     - high
     - One n-well for each cascode group, on its own source.
     - LVS of the drawn core
   * - L3
     - Code 1, the sixteen-fold sink. SNK starts each phase from 0 V, so
       24 pC must come from the electrode before the monitor conducts, and
       V_INT rises by about 0.9 V meanwhile.
     - medium
     - The dummy path of PM5 and PM9 ends in the sink, so SNK is at the
       code's bias when a phase starts. V_INT then peaks at 2.13 V at code 1.
     - Code 1 and 2 pulses at tt (runs/low_codes.md)
   * - L4
     - The source array with PM2 and PM7 side by side at the centre. PM7,
       which sets the loop phase's current, sits half a pitch off the common
       centroid of PM5 and PM9.
     - low
     - PM7 at the centre of an odd row, PM2 at its end. No simulated figure
       moves, since the kit has no gradient term.
     - doc/layout.rst
   * - L5
     - The schematic lost the IFEED wire estimate before the core was drawn.
     - low
     - The core is drawn and every channel bench simulates its extracted
       netlist.
     - The layout key of cuastim_core in signoff/channel.toml


Reading of the signed-off build
-------------------------------

The signed-off build was read again as netlists, layout and runs, with the
core extracted with resistance outside CI (cases 16 to 28). The plan for
margin beyond the specification was then reviewed by hand (case 29), as
was the plan for standby between pulses (cases 30 to 32) and that for the
residual-voltage monitor (case 33), and a clean clone
was set up as a new user would (case 34). The build that chose the error
mirror's gain was read again as netlists, records and runs (cases 35 to
41). Each case held for the build or plan it was found in and is fixed in
this one.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - tt, full scale, core extracted with resistance. V_INT reaches the
       source array on one 0.4 um metal-3 track fed beside PM2, so PM5 and
       PM9 run 2 % below ten times PM2. core_current reads -1.94 and
       -1.81 %, the channel's pulse -3.57 % at code 31 (pulse_typical
       missed).
     - high
     - 6 um V_INT and VSS straps with their pins at the centre of the
       arrays, PM2 at the source array's centre.
     - ``make rc`` (runs/rc.md): core_current_rc and pulse_typical with
       resistance
   * - 17
     - Any phase. Each steering switch carries 310 uA through one via 1 a
       terminal, 107 % of the kit's 0.29 mA. Single via 2s at spine
       junctions run at 65 to 71 % of 0.48 mA.
     - high
     - A column of 30 via 1s down each switch column, and 1.2 um tracks
       with three via 2s at every junction on nets above 100 uA.
     - doc/layout.rst, Current paths
   * - 18
     - ``make train``, tt. The record claims -0.638 % of imbalance, but the
       anodic ratio it scaled runs on the loop at 3.5 kOhm, and the pulses
       carry -0.36 %.
     - high
     - A gain on the anodic current after the loop, and the record prints
       the imbalance measured from the pulses' charge.
     - runs/pulse_train.md
   * - 19
     - Model against transistors, tt. The triode edge is fitted at half
       current, where the loop never holds the source, so the model's V_INT
       reads up to 135 mV low at 3 kOhm.
     - medium
     - Edge fitted over 90 to 99.5 % of the saturated current; V_INT
       compared with the transistors.
     - model_vint (own row, 50 mV)
   * - 20
     - The DAC fault is caught by the block simulation that feeds the model,
       not by anything the model computes.
     - medium
     - A row on the model's own full-scale current at 3.5 kOhm, named by
       the fault.
     - model_full_scale under dac_msb_unit_missing
   * - 21
     - Trigger held high through reset or power-up. The synchroniser resets
       to 0, so a full pulse runs after release.
     - high
     - The synchroniser resets to 1.
     - seqbench's held-trigger cases; seqreset
   * - 22
     - A sequencer that re-latches code and widths on an ignored trigger
       passes seqbench, whose mid-pulse triggers keep the settings.
     - medium
     - Code and widths change one cycle before each mid-pulse trigger.
     - seqbench (27 of 272 checks fail on a re-latching copy of the RTL)
   * - 23
     - dead_cycle_dropped is caught by the pin table while the rule it
       breaks passes, because dac falls and short rises on one edge.
     - medium
     - An edge-level rule: short rises only after a whole cycle with dac at
       zero.
     - seqbench under the fault (53 failures, every short rise among them)
   * - 24
     - Outputs decoded by gates from the state pass every sequencer bench.
     - low
     - The flow bench counts output ports not driven by a flop through
       buffers only.
     - flow_unregistered_outputs (own row, 0)
   * - 25
     - The settings are sampled unsynchronised at the synchronised trigger
       edge, and no window is stated.
     - low
     - The window is stated in the datasheet's pin table.
     - doc/datasheet.rst, Pins
   * - 26
     - IR profiles of the one-end feeds: PM7 0.28 % below PM5, the monitor
       0.24 % low against the sink.
     - medium
     - Case 16's straps, PM7 and the monitor units at their arrays' centres.
     - phase_mismatch; runs/rc.md
   * - 27
     - slow_cold, 7 kOhm. The VSS port sits on the cascode row's track, so
       the sink's current crosses about 207 um of 0.5 um metal-2 spine,
       about 18 mV out of 0.37 V of headroom.
     - medium
     - The VSS pin on the sink array's own strap.
     - The load bench at slow_cold with resistance (runs/rc.md)
   * - 28
     - CI. The linearity bench is one ngspice run of about 10 minutes a
       corner on a loaded machine, the longest single job.
     - medium
     - Four code groups run side by side, at 100 ns steps, which move DNL
       and INL by 0.001 LSB against 20 ns in a third of the time.
     - runs/bench_step.md; the clean-clone wall time in the README
   * - 29
     - slow_cold, full scale, 1 kOhm. With k_e = 3 an unlucky part's
       light-load dI lifts V_INT to about 2.96 V, over 2.6 V.
     - high
     - The row was added first. It read 2.95 V at k_e = 1.5 (tt) and 2.65 V
       even at k_e = 1 (slow_cold), because the random light-load dI is two
       to three times the plan's estimate, so k_e is 0.75 and both stretch
       rows stay missed after three recorded attempts.
     - vint_1k_spread (own row, 30 seeds, every corner);
       runs/attempts/stretch_1 to stretch_3
   * - 30
     - Standby, code 1, slow_cold, the first cathodic phase after each
       wake. Sleep empties PG, and the idle unit's 1 uA cannot refill its
       40 pC within the wake, so the phase would lose about 16 % of its
       charge.
     - high
     - The wake fills PG, VBC and SNK with two cycles of full scale into
       PM9's dummy path once V_INT has settled. The fill overshot PG, so
       that the first code-1 phase carried 2.4 % too much (tt), and a
       settling short of eight cycles with the idle unit on follows it.
     - wake_pulse (standby bench, codes 1 and 31, every corner):
       +0.72 / +0.74 / +0.62 % worst
   * - 31
     - Standby, any corner. Diverting I_REF to VSS keeps its 10 uA flowing,
       twice the channel's 100 Hz budget.
     - medium-high
     - SLEEP opens the DAC's reference branch with a series switch driven
       at the VDDH level, and every bench feeds IREF from a transistor copy
       on VDDH (benches/reference.inc), so that the branch is counted and
       stops. The planted fault reference_diverted keeps the switch closed.
     - standby_current (every corner), which reads 10 uA under
       reference_diverted; standby_average
   * - 32
     - tt, full scale, 3.5 kOhm, gaps of 15 us or more. Lead, gap and trail
       in the dummy path cost 0.04 uA for each microsecond at 100 Hz, 5 uA
       at a 15 us gap.
     - medium
     - The budget is stated at widths of 50, 10, 50 and 20 us.
     - standby_average (tt) and standby_average_corners (printed), at the
       stated widths
   * - 33
     - Any load, rates up to 1 kHz, 1.5 % imbalance. A pulse leaves 2.3 mV,
       about a ninth of the 20 mV window, and BALEN's time constant of 0.15
       to 0.85 ms clears it long before the next pulse, so the monitor would
       never act and a train would read the same with and without it. A
       packet above 2 V_W x 100 nF (4 nC) jumps the whole window: code 31
       for 40 us, which the ports would allow, takes the electrode from +25
       to -99 mV.
     - medium
     - The monitor guards the cases in which the short cannot clear the
       residual: a high rate, a weakened or failed short, a leaking
       electrode. The sequencer refuses a pulse whose packet lies outside
       0.25 to 4 nC with balance_en high. The recorded train runs at a high
       rate with 100 kOhm in series with each BALEN switch, with and without
       balancing.
     - residual_trip_hi and residual_trip_lo (30 seeds, every corner);
       precharge_residual and precharge_status (tt, +-60 mV);
       sequencer_bench (refused packets of 24 and 402, the four-correction
       limit); faults residual_threshold_half and correction_wrong_sign;
       runs/balance_train.md (outside CI)
   * - 34
     - A clean clone whose Python has none of the project's packages.
       ``make`` stops in the layout script (no module gdstk).
     - medium
     - The Makefile builds a virtual environment from requirements.txt with
       pinned versions, and runs every Python step in it.
     - ``make``, then ``make check``, on a clean clone with a bare Python
   * - 35
     - Full scale beyond the specification's loads at tt: 288.5 uA at 10 kOhm
       against 306.2 uA at 3.5 kOhm (-5.8 %, -4.3 % at k_e = 1). The lower
       gain bought the V_INT spread row with load range.
     - medium
     - k_e is chosen from case 36's run, and the datasheet states the load
       range within ±5 % at 4.5 and 5 V.
     - runs/load_range.md (``make load-range``, outside CI) and the
       datasheet's load-range line
   * - 36
     - slow_cold, 1 kOhm, mean plus three sigma: the row read 2.414 V where
       2.594 V recorded at k_e = 0.8 predicted about 2.56 V. Changing the
       mirror's instance count moved the fixed-seed draws of every device
       after it, and 30 seeds estimate sigma to about 13 %.
     - medium
     - Every gain is run on the same draws (five NM2 units in each variant,
       those that the gain leaves out tied off) with 300 seeds. k_e = 0.75
       is the highest gain tried whose mean plus three sigma stays at or
       below 2.55 V (2.486 V; 2.611 V at k_e = 1). The error mirror's comment
       quotes only that run.
     - runs/gain_sweep.md (``make gain-sweep``, outside CI)
   * - 37
     - The model below full scale: at code 1 and 3.5 kOhm (tt) the model
       gave 9.96 uA against 10.06 to 10.08 uA on transistors, and no bench
       compared them there.
     - low
     - The model bench runs codes 1 and 16 at 3.5 kOhm on the model and on
       transistors, at a tighter reltol for those runs.
     - model_low_codes (±2 %, every corner)
   * - 38
     - Under an asynchronous reset SHORTC and SHORTR close at the instant
       dac, cath and anod fall, with no dead cycle, and the bench exempts
       resets.
     - low
     - The datasheet's operation table states it.
     - read in doc/datasheet.rst (Operation)
   * - 39
     - The train's imbalance gain was set on one pulse from rest: its 1000
       pulses carried -0.776 % against -0.851 % requested.
     - low
     - g_anod is set on trains of 100 pulses, each read over its last 20
       pulses, and corrected until it is within 0.002 % of the request.
     - runs/pulse_train.md (``make train``) and the train's unit tests
   * - 40
     - doc/layout.rst gave a six-by-six via-2 grid at each X1 spine
       junction, where the script draws seven by six.
     - low
     - The table gives seven across the spine by six along the track.
     - read in doc/layout.rst
   * - 41
     - The stability bench's operating-point guard judged the 7 kOhm
       current against 10 % of a fixed 310 uA.
     - low
     - Each phase's 0 Ohm current is held within 10 % of 310 uA with its
       sign, and its 7 kOhm current within 5 % of that 0 Ohm current.
     - phase_margin (the bench exits non-zero when the guard fails) and its
       unit tests
   * - 42
     - Hot with passives high the comparator's trips leave ±20 mV by far,
       and at slow_cold a sense through 3.5 kOhm misreads residuals just
       beyond the lower trip.
     - medium
     - Not mended. Both are documented and the trip misses listed.
     - ``make crossings``, signoff/pending
