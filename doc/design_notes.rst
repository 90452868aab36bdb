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
   check rejected a loop that was in regulation. The current check now
   allows the 5 % of the current_error row, and FB must still sit within
   20 mV of V_REF.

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

Recorded attempts at missed limits
----------------------------------

None so far.
