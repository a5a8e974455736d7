Enable threshold against the ramp rate
======================================

The interface bench reads ``en`` where the enable buffer's output ``en_l``
crosses vdd/2, once on a falling ramp and once on a rising one. The first
version ramped ``en`` over 0.8 us each way with the clocks running, and the
two readings lay 87 mV apart at tt. ``en_l`` itself switched in 2 to 6 ns,
so the gap did not come from the buffer's last stage.

The first inverter (an hvt PMOS at L = 0.5 um against a minimum NMOS) has
very little current to spare near its switching point, so its output lags
a ramp, and the lag in volts grows with the ramp rate. The buffer has no
feedback and so no hysteresis. We slowed the ramp instead of changing the
circuit:

.. list-table::
   :header-rows: 1

   * - Ramp at tt
     - en falling
     - en rising
   * - vdd in 0.8 us (2.25 mV/ns), clocks running
     - 0.638 V
     - 0.725 V
   * - vdd in 4 us (0.45 mV/ns), clocks parked
     - 0.674 V
     - 0.700 V
   * - vdd in 20 us (0.09 mV/ns), clocks parked
     - 0.684 V
     - 0.692 V

The rows are runs of the interface deck as it stood while it was written,
on the circuits of 1c8e891 at tt, 868 MHz; the last is the committed deck.
With the clocks parked the second transient can take 4 ns steps, so the
20 us ramps cost less than the 0.8 us ones did with the LO running (54 s
against 3.8 minutes for the whole run at tt). At ss the two readings still
lie 56 mV apart (0.606 and 0.662 V), so the datasheet gives both, and the
input levels as the lowest falling and the highest rising reading over the
corners.
