Crossings of the specification's ranges
=======================================

We ran each block's shortest bench once at the crossings that the
specification's ranges allow, outside CI, on the design of this cut with the
lna simulated from its extracted netlist. The front bench judges the lna
alone, the lo bench the LO path, and the rx bench at 868 MHz the rest of the
chain. ``make crossings`` runs them all and writes what each run printed to
``build/crossings/``. The corners are in ``crossings/corners.toml``, which
both crossing configurations include, and in ``crossings/texwur.toml`` for
the opposite process corners and the clock variants.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - R and C
   * - ss_hot
     - ss
     - 1.7 V
     - 85 C
     - high
   * - ff_hot_low
     - ff
     - 1.7 V
     - 85 C
     - low
   * - ss_rc_low
     - ss
     - 1.7 V
     - -40 C
     - low
   * - ff_rc_high
     - ff
     - 1.9 V
     - 85 C
     - high

Chain and lna
-------------

One run each, ``make crossings`` at 1c8e891, with the lna, the mixer and
the buffers simulated from their merged extractions and the LO path and
bias as schematics (rx with ``--samples 0`` at 868 MHz, front at 433 and
868 MHz). The rows s11_slow_hot add a run at 85 C to every corner, so
ss_rc_low at 85 C is given as its own line. The other corners are at 85 C
already and gave the same figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - rx S11 (dB)
     - rx gain (dB)
     - rx rejection (dB)
     - rx sideband (dB)
     - rx power (mW)
     - front S11 at 433 / 868 MHz (dB)
   * - ss_hot
     - -9.17
     - 22.34
     - 17.17
     - 38.0
     - 14.86
     - -10.73 / -9.22
   * - ff_hot_low
     - -9.64
     - 20.97
     - 15.11
     - 71.8
     - 16.06
     - -10.74 / -9.71
   * - ss_rc_low
     - -9.41
     - 21.99
     - 15.05
     - 71.8
     - 14.26
     - -10.09 / -9.49
   * - ss_rc_low at 85 C
     - -9.56
     - 20.35
     - 14.73
     - 67.9
     - 14.91
     - -9.63 at 868 MHz
   * - ff_rc_high
     - -9.22
     - 23.62
     - 18.38
     - 45.6
     - 19.83
     - -10.60 / -9.31

Every row of the rx and front benches held at every crossing. The least
gain is 20.35 dB at ss with R and C low at 85 C, and the least rejection
14.73 dB there, both below the worst of the signoff corners (21.66 dB and
15.36 dB at ff in the CI run of ae7caee) but inside the specification's
18 and 12 dB. The sideband at ss_hot (38.0 dB) is the lowest of the runs,
well above the 15 dB of the function rows. The first runs of this note,
on the lna before its match (a3fa553), missed S11 at ss and 85 C with
-7.74 dB in the chain and -7.84 dB in the lna alone. The note on S11 at ss
and 85 C gives the mend, which we keep as the row s11_slow_hot in both
configurations.

LO path
-------

The lo bench at every crossing, and the lo_clock deck with clk_n 10 ps late
or early and with 48 or 52 % clock duty, at 400 and 900 MHz, from
``make crossings`` at 1c8e891 on the LO path's schematics with the drawn
mixer as the drivers' load. Least dead time at each switch's turn-on
voltage and pulse widths at vdd/2:

.. list-table::
   :header-rows: 1

   * - Corner
     - f_LO (MHz)
     - Failing cycles
     - Bank / mixer dead time (ps)
     - Widths (% of the period)
   * - ss_hot
     - 400, 900
     - 0, 0
     - 53.2 / 58.4, 71.7 / 83.8
     - 23.66 to 23.97, 20.26 to 20.43
   * - ff_hot_low
     - 400, 900
     - 0, 0
     - 30.0 / 27.7, 33.7 / 32.6
     - 23.83 to 24.06, 21.99 to 22.38
   * - ss_rc_low
     - 400, 900
     - 0, 0
     - 53.3 / 52.0, 70.3 / 74.2
     - 23.59 to 24.04, 20.37 to 20.92
   * - ff_rc_high
     - 400, 900
     - 0, 0
     - 25.8 / 25.2, 27.2 / 27.9
     - 24.05 to 24.25, 22.65 to 23.14
   * - sf
     - 400, 900
     - 0, 0
     - 38.1 / 36.4, 43.7 / 43.6
     - 23.62 to 23.97, 21.34 to 21.97
   * - fs
     - 400, 900
     - 0, 0
     - 35.7 / 35.7, 37.1 / 40.4
     - 24.13 to 24.35, 22.75 to 23.20
   * - tt, clk_n 10 ps late
     - 400, 900
     - 0, 0
     - 36.1 / 35.4, 39.2 / 40.2
     - 23.47 to 24.61, 21.06 to 23.83
   * - tt, clk_n 10 ps early
     - 400, 900
     - 0, 0
     - 36.0 / 35.2, 39.2 / 40.0
     - 23.47 to 24.62, 21.06 to 23.84
   * - tt, 48 % duty
     - 400, 900
     - 104, 0
     - 37.1 / 35.5, 38.7 / 39.8
     - 22.91 to 25.11, 20.98 to 23.92
   * - tt, 52 % duty
     - 400, 900
     - 104, 0
     - 37.1 / 35.5, 38.7 / 39.6
     - 22.91 to 25.11, 20.98 to 23.92
   * - ff, clk_n 10 ps late
     - 400, 900
     - 0, 0
     - 17.4 / 13.7, 18.8 / 16.3
     - 23.67 to 24.62, 21.76 to 24.03
   * - ff, clk_n 10 ps early
     - 400, 900
     - 0, 0
     - 17.4 / 13.6, 18.8 / 16.2
     - 23.67 to 24.63, 21.76 to 24.04

The LO path misses at two crossings. With 48 or 52 % clock duty at
400 MHz the widest mixer pulse is 25.11 % of the period against the 25 %
ceiling, in every cycle (the run at d5951dd read 24.91 %). Since d5951dd
the mixer was drawn and its drivers' last pull-up grew from 34 to 40 um
(the note on the mixer drivers). The two changes were not run apart, so
which of them widened the pulses is not known. The bank pulses stay inside
the ceiling. The dead time at ff with clk_n skewed is 17.4 ps at the bank
and 13.6 ps at the mixer, with no overlap, where the tt mismatch row asks
18 ps of the bank. Both stand in the pending list. The LO path is being
rebuilt as 50 % clocks to NOR gates at the switches, with a width ceiling
of 24.5 % at ff and 400 MHz and a dead time judged at ff, and these cases
are to be run again on it.

The thinnest margin left is the 900 MHz pulse at ss and 1.7 V (20.26 %
against the 20 % floor), which the row lo_logic_slow_hot keeps checked. The
LO crossings note gives the design runs behind the LO path's sizes.

Until 1c8e891 the crossings target read a lo_clock run as passing when any
of its figures ended in ``failures=0,``, which ``bank_failures=0,`` does,
so the duty runs above passed it. The target now matches the total
``failures`` figure alone.
