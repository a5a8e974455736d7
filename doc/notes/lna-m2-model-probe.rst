A regular-threshold M2 broke the rx bench's probe
=================================================

The channel noise of nfet_01v8_lvt is high in this kit. A single device
biased at M2's current density (about 8 uA/um) gave gamma = S_id / (4kT g_m)
of 1.9 at ff and 1.7 at tt at L = 0.2 um, against 1.1 to 1.2 for nfet_01v8
at L = 0.15 um over 1 to 30 uA/um at every corner. These come from .noise of
one 32 um device with its drain held by 10 ohm, gate voltage stepped, at each
corner's models and temperature.

We made M2 and its replica nfet_01v8 at L = 0.15 um (128 fingers, C_F 8 pF,
three poly units on the lna_p load, twelve on lna_n). The nf bench at ff,
868 MHz gave 7.48 dB against 8.76 dB for the first cut, with M2's share of
the LNA's output noise down from 53 % to 43 %. The rx bench then stopped with
"no such vector @m.xdut.xlna.xm2.msky130_fd_pr__nfet_01v8_lvt[id]": it saves
M2's drain current for k_split by the device's model name.

We kept M2 an nfet_01v8_lvt and bought the noise back with M2's current
instead (see the LNA noise note). The regular-threshold M2 remains the
better device for noise and input capacitance, and needs the rx bench to
take M2's current in a way that does not name its model. That probe will
break in the same way once the rx bench runs on the extracted lna, whose
devices are renumbered.

The benches no longer take M2's current from a device probe, and M2 is now
an nfet_01v8 at L = 0.15 um at the noise-cancelling balance (see the note
on M2 at the balance). The rx bench's current_ratio reads the mixer's input
currents from the voltages across its two equal coupling capacitors, which
holds for the extracted lna as well.
