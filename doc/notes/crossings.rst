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

One run each, ``make crossings`` at d5951dd, after the lna was matched at
ss and 85 C and with the lna simulated from its merged extraction (rx with
``--samples 0`` at 868 MHz, front at 433 and 868 MHz). The row s11_slow_hot
adds a run at 85 C to every corner, so ss_rc_low at 85 C is given as its
own line. The other corners are at 85 C already or gave the same figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - rx S11 (dB)
     - rx gain (dB)
     - rx rejection (dB)
     - rx power (mW)
     - front S11 at 433 / 868 MHz (dB)
   * - ss_hot
     - -8.82
     - 25.3
     - 17.1
     - 18.6
     - -10.46 / -8.87
   * - ff_hot_low
     - -9.42
     - 23.8
     - 14.9
     - 19.5
     - -10.50 / -9.33
   * - ss_rc_low
     - -9.11
     - 25.2
     - 14.7
     - 19.0
     - -9.89 / -9.11
   * - ss_rc_low at 85 C
     - -9.24
     - 23.3
     - 14.5
     - 19.0
     - -9.33 at 868 MHz
   * - ff_rc_high
     - -9.06
     - 26.1
     - 18.3
     - 23.4
     - -10.39 / -8.93

Every row of the rx and front benches held at every crossing. The first
runs of this note, on the lna before its match (a3fa553), missed S11 at
ss and 85 C with -7.74 dB in the chain and -7.84 dB in the lna alone. The
note on S11 at ss and 85 C gives the mend, which we keep as the row
s11_slow_hot in both configurations. The thinnest S11 is now -8.82 dB at
ss_hot in the chain. Power at ff with R and C high reaches 23.4 mW, close
to the 24 mW that the specification sets at tt.

LO path
-------

The lo bench at every crossing, and the lo_clock deck with clk_n 10 ps late
or early and with 48 or 52 % clock duty, at 400 and 900 MHz, had no failing
cycle. Least dead time at each switch's turn-on voltage and pulse widths at
vdd/2, from ``make crossings`` at a3fa553 (the LO path is unchanged since;
the run at d5951dd gave no failure, the same widths within 0.01 %, and dead
times up to 1 ps shorter, so ff with clk_n skewed reads 17.4 ps at 400 MHz):

.. list-table::
   :header-rows: 1

   * - Corner
     - f_LO (MHz)
     - Bank / mixer dead time (ps)
     - Widths (% of the period)
   * - ss_hot
     - 400, 900
     - 53.5 / 60.7, 70.7 / 80.5
     - 23.67 to 23.70, 20.33 to 20.37
   * - ff_hot_low
     - 400, 900
     - 30.7 / 33.2, 34.0 / 36.9
     - 23.78 to 23.85, 21.88 to 22.08
   * - ss_rc_low
     - 400, 900
     - 53.9 / 55.6, 70.4 / 73.0
     - 23.60 to 23.77, 20.43 to 20.74
   * - ff_rc_high
     - 400, 900
     - 26.4 / 30.1, 27.3 / 31.7
     - 24.03 to 24.06, 22.57 to 22.70
   * - sf
     - 400, 900
     - 38.7 / 40.0, 43.9 / 46.3
     - 23.62 to 23.72, 21.36 to 21.58
   * - fs
     - 400, 900
     - 36.3 / 40.3, 37.4 / 42.8
     - 24.12 to 24.16, 22.71 to 22.82
   * - tt, clk_n 10 ps late
     - 400, 900
     - 36.6 / 39.2, 39.4 / 43.0
     - 23.46 to 24.41, 21.08 to 23.37
   * - tt, clk_n 10 ps early
     - 400, 900
     - 36.5 / 39.2, 39.5 / 43.0
     - 23.46 to 24.41, 21.08 to 23.37
   * - tt, 48 % duty
     - 400, 900
     - 37.7 / 40.5, 39.2 / 43.0
     - 22.91 to 24.90, 21.00 to 23.50
   * - tt, 52 % duty
     - 400, 900
     - 37.7 / 40.5, 39.2 / 43.0
     - 22.91 to 24.91, 21.00 to 23.51
   * - ff, clk_n 10 ps late
     - 400, 900
     - 18.0 / 19.9, 19.4 / 21.4
     - 23.62 to 24.44, 21.67 to 23.61
   * - ff, clk_n 10 ps early
     - 400, 900
     - 18.0 / 19.9, 19.4 / 21.4
     - 23.61 to 24.44, 21.67 to 23.61

The thinnest margins are the 900 MHz pulses at ss and 1.7 V (20.3 % against
the 20 % floor), which the row lo_logic_slow_hot keeps checked, and the 52 %
duty case at 400 MHz (24.91 % against the 25 % ceiling). The LO crossings
note gives the design runs behind the LO path's sizes.
