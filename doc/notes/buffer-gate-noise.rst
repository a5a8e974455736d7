Buffer gate bias noise dominated the buffer noise
=================================================

Each common-gate buffer first took its gate voltage from its own diode
replica fed with 10 uA. The replica's resistor and diode put about
28 nV/rtHz on the gate, which reaches the output as a current of about
30 pA/rtHz, ten times the noise current of R_B and the input resistor
together. Filtering it below 2 MHz needed an RC of tens of microseconds,
which then needed a wake-up bypass switch with its own delay, and a
follower that closed a loop around the replica. That loop made the DC
operating point fragile: ngspice fell back to a transient operating point
in two of five chain transients and left the gate unsettled.

Fix: one replica in the bias block, at the buffers' current density and
40 uA, drives the gates of all four buffers through a short RC. Its noise
is common to the two buffers of each differential pair and cancels at the
I and Q outputs, so the gate needs no slow filter, no bypass and no loop.
The chain with ideal LO phases at tt, 868 MHz gave 29.7 dB of gain and
17.7 dB of rejection with this buffer.
