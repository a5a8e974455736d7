Buffer gate bias noise dominated the buffer noise
=================================================

Each common-gate buffer first took its gate voltage from its own diode
replica fed with 10 uA. We found that:

- the replica's resistor and diode put about 28 nV/rtHz on the gate, which
  reached the output as a current about ten times the noise current of R_B
  and the input resistor together;
- filtering it below 2 MHz needed an RC of tens of microseconds, then a
  wake-up bypass with its own delay, and a follower that closed a loop
  around the replica;
- that loop made the DC operating point fragile, and ngspice fell back to a
  transient operating point in some chain runs and left the gate unsettled.

Fix: one replica in the bias block, at the buffers' current density and
40 uA, drives the gates of all four buffers through a short RC. Its noise is
common to the two buffers of each differential pair and cancels at the I and
Q outputs, so the gate needs no slow filter, no bypass and no loop. The
noise estimate prints the buffers' share (f_post) at every corner. The
first-cut figures of this comparison came from scratch runs that were not
kept, so none is quoted here.
