Design review
=============

The channel plan was reviewed before design by reviewers who had only the
specification and the plan, and who worked concrete cases by hand. A second
reading of the plan added two more cases (S1 and S2), and the first mismatch
run of the built channel found a third (S3), which changed the plan's rest
voltage. Every case below held for the plan as first written, and each is
fixed in the design that was built. No limit was eased.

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
       the operating point. The bench checks FB against V_REF and the
       current against 310 uA, and breaks the loop at the OTA's FB-side gate.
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
