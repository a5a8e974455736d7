LO path at the crossings
========================

The lo bench ran once at each crossing of the specification's ranges, and a
copy of its deck (lo_clock) ran with a skewed or distorted clock. These runs
are outside CI. The crossing corners and the lo_clock bench are in
``crossings/texwur.toml``, which includes the sign-off configuration. The
lo_clock deck takes the clock's skew and duty from the corner's parameters,
because a default in the deck would override them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - R and C
     - Clock
   * - ss_hot
     - ss
     - 1.7 V
     - 85 C
     - high
     - nominal
   * - ff_hot_low
     - ff
     - 1.7 V
     - 85 C
     - low
     - nominal
   * - ss_rc_low
     - ss
     - 1.7 V
     - -40 C
     - low
     - nominal
   * - ff_rc_high
     - ff
     - 1.9 V
     - 85 C
     - high
     - nominal
   * - sf, fs
     - sf, fs
     - 1.8 V
     - 27 C
     - typical
     - nominal
   * - skew_late, skew_early
     - tt
     - 1.8 V
     - 27 C
     - typical
     - clk_n 10 ps late or early
   * - ff_skew_late, ff_skew_early
     - ff
     - 1.9 V
     - 85 C
     - low
     - clk_n 10 ps late or early
   * - duty_48, duty_52
     - tt
     - 1.8 V
     - 27 C
     - typical
     - clk_p high for 48 or 52 % of its period, clk_n its complement

Commands
--------

``make -f crossings/Makefile crossings-lo`` runs every case one after the
other and writes each run's printed lines to ``build/crossings/``. Each run
is one command of the form::

   signoff sim crossings/texwur.toml lo -j 1 --samples 0 --corner ss_hot --at flo=900e6
   signoff sim crossings/texwur.toml lo_clock -j 1 --samples 0 --corner duty_52 --at flo=400e6

The table comes from one run of the target on the committed design, with
the two ff skew corners run afterwards by the same target
(``CROSSINGS_PVT=`` and ``CROSSINGS_CLOCK="ff_skew_late ff_skew_early"``).
The target exited with an error because of the duty cases.

Results
-------

Failures are lo.failures over 100 cycles. Widths are at vdd/2 in % of the LO
period, over all eight phases. Dead times are the least over the record, in
ps, at each set's turn-on voltage.

.. list-table::
   :header-rows: 1

   * - Case
     - Bench
     - Failures
     - Widths
     - Bank dead time
     - Mixer dead time
   * - ss_hot, 400 MHz
     - lo
     - 0
     - 23.73 to 23.79
     - 48.5 at 1.03 V
     - 60.4 at 1.09 V
   * - ss_hot, 900 MHz
     - lo
     - 0
     - 20.26 to 20.68
     - 63.6 at 1.01 V
     - 81.5 at 1.08 V
   * - ff_hot_low, 400 MHz
     - lo
     - 0
     - 24.04 to 24.06
     - 24.0 at 0.86 V
     - 27.4 at 0.88 V
   * - ff_hot_low, 900 MHz
     - lo
     - 0
     - 22.45 to 22.65
     - 26.5 at 0.86 V
     - 31.0 at 0.88 V
   * - ss_rc_low, 400 MHz
     - lo
     - 0
     - 24.00 to 24.11
     - 40.2 at 1.03 V
     - 48.7 at 1.06 V
   * - ss_rc_low, 900 MHz
     - lo
     - 0
     - 21.34 to 21.85
     - 51.5 at 1.02 V
     - 66.5 at 1.06 V
   * - ff_rc_high, 400 MHz
     - lo
     - 0
     - 24.24 to 24.27
     - 20.5 at 0.98 V
     - 24.3 at 1.02 V
   * - ff_rc_high, 900 MHz
     - lo
     - 0
     - 23.09 to 23.22
     - 21.1 at 0.97 V
     - 26.4 at 1.02 V
   * - sf, 400 MHz
     - lo
     - 0
     - 23.93 to 24.03
     - 29.9 at 0.95 V
     - 33.4 at 0.99 V
   * - sf, 900 MHz
     - lo
     - 0
     - 22.13 to 22.36
     - 32.8 at 0.94 V
     - 38.9 at 0.98 V
   * - fs, 400 MHz
     - lo
     - 0
     - 24.12 to 24.25
     - 31.4 at 1.06 V
     - 37.4 at 1.10 V
   * - fs, 900 MHz
     - lo
     - 0
     - 22.85 to 23.05
     - 33.1 at 1.05 V
     - 40.5 at 1.09 V
   * - skew_late, 400 MHz
     - lo_clock
     - 0
     - 23.61 to 24.56
     - 30.5 at 1.00 V
     - 34.4 at 1.04 V
   * - skew_late, 900 MHz
     - lo_clock
     - 0
     - 21.57 to 23.73
     - 32.2 at 1.00 V
     - 39.2 at 1.04 V
   * - skew_early, 400 MHz
     - lo_clock
     - 0
     - 23.61 to 24.56
     - 30.6 at 1.00 V
     - 34.3 at 1.04 V
   * - skew_early, 900 MHz
     - lo_clock
     - 0
     - 21.59 to 23.73
     - 32.4 at 1.00 V
     - 39.3 at 1.04 V
   * - ff_skew_late, 400 MHz
     - lo_clock
     - 0
     - 23.85 to 24.61
     - 13.1 at 0.87 V
     - 13.8 at 0.90 V
   * - ff_skew_late, 900 MHz
     - lo_clock
     - 0
     - 22.07 to 24.18
     - 14.2 at 0.87 V
     - 16.1 at 0.89 V
   * - ff_skew_early, 400 MHz
     - lo_clock
     - 0
     - 23.84 to 24.61
     - 13.1 at 0.87 V
     - 13.8 at 0.90 V
   * - ff_skew_early, 900 MHz
     - lo_clock
     - 0
     - 22.08 to 24.21
     - 14.2 at 0.87 V
     - 16.0 at 0.89 V
   * - duty_48, 400 MHz
     - lo_clock
     - 208
     - 23.09 to 25.08
     - 30.6 at 1.00 V
     - 35.8 at 1.04 V
   * - duty_48, 900 MHz
     - lo_clock
     - 0
     - 21.51 to 23.84
     - 32.5 at 1.00 V
     - 38.9 at 1.04 V
   * - duty_52, 400 MHz
     - lo_clock
     - 208
     - 23.09 to 25.09
     - 30.5 at 1.00 V
     - 35.6 at 1.04 V
   * - duty_52, 900 MHz
     - lo_clock
     - 0
     - 21.50 to 23.85
     - 32.5 at 1.00 V
     - 38.8 at 1.04 V

- The dead time is least at ff and 1.9 V (13.9 ps at 400 MHz in the nominal
  corners), and 10 ps of skew either way takes 0.8 ps off it there. The
  first cut lost 10 ps to the same skew at tt.
- The narrowest pulses are at ss_hot, 900 MHz, at 20.26 % of the period.
  That case passes, and it is kept in the sign-off configuration as the row
  lo_logic_slow_hot (ss with temp = 85 and f_LO = 900 MHz).

Duty error of the clock
-----------------------

With a 48/52 % clock the wider phases come to 25.08 % of the period at
400 MHz, and lo.failures counts every cycle. The dead times stay at 30.5 ps
(bank) and 35.6 ps (mixer). This case is not mended.

- Each 25 % window is one half of the 2 f_LO clock, so a 52 % half makes a
  window of 26 % before the dead time is taken off. At 400 MHz the dead time
  at vdd/2 must be at least 25 ps at tt to bring that window under 25 %. It
  is 23.4 ps. The first cut gave 25.37 % in the same case.
- The dead time is a gate delay, and ss_hot doubles it. We tried two other
  sizings in bare ngspice runs of the lo deck that signoff had written, at
  tt, 400 MHz and ss_hot, 900 MHz. A 1.7 um gating-clock pull-down with
  40 um mixer pull-ups gave 27.4 ps at vdd/2 at tt, and 19.95 % pulses at
  ss_hot. A 1.75 um pull-down with 38 um bank and 40 um mixer pull-ups gave
  22.3 ps and 19.92 %. A dead time that meets the duty case fails ss_hot.
- By the same arithmetic (not run) a clock within 49/51 % leaves the wider
  window at 25.5 % less 23.4 ps, which is 24.56 % at 400 MHz.
