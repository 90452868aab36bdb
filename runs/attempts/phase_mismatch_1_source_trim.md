# phase_mismatch, attempt 1: sources a fifth of a unit stronger

Row: phase_mismatch, mean and 3 sigma of 30 fixed-seed samples within ±1.5 % (schematic, tt, 3.5 kOhm, full scale).

Before: `signoff run signoff/channel.toml` (whole run, schematic) gave -1.750 % to +1.231 %, mean -0.26 %, sigma 0.50 %. Two samples (18 and 27) read -1.85 % and -1.83 %. In both the cathodic current fell during the phase and sat 4 to 6 uA below the anodic one.

Tried: an extra device of W/L = 20/2 beside each source (PM5 and PM9 at 10.2 units), so that each source would outrun ten times the reference monitor and the loop, common to both phases, would set the current.

Run: `signoff sim signoff/channel.toml mismatch --corner tt -j 8` (schematic, 30 samples).

Figure: -3.345 % to +1.358 %, mean -0.99 %, sigma 0.78 %. Missed, and worse.

Reading: the anodic phase starts with the electrode capacitor's 155 mV in its favour and needed almost no rise of V_INT above its 2.3 V rest, so it ran on the source's own current, while the cathodic phase was set by the loop. The extra fifth of a unit showed up in the anodic phase alone. The trim was taken out.
