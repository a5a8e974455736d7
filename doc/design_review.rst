Design review
=============

Each row below is a fault that was shown with a concrete failing case, the
fix, and the test or run that covers it. Rows 1 to 11 and R2.1 came from
reading the plan and working its cases by hand, before any design work.
C1 to C3 came from the specification, the plan and the first cut's plan
changes, worked by hand with single-device ngspice runs. R3.1 to R3.10 came
from the first cut as built: a CI run on a clean clone, every netlist, deck
and post script read, the records re-measured by a separate script, and
small breaks of the measurement code tried against the tests. R4.1 to R4.5
came from the second cut's plan changes, worked by hand with single-device
runs. R5.1 to R5.11 came from reading the third cut's netlists, decks and
documents, from operating points at tt, ss and ff with twelve mismatch
samples, and from trying the README's commands on a fresh clone. R6.1
and R6.2 came from the bias block's own rows and from the crossing runs.
R6.3 to R6.5 came from a review of the bias block's changed devices, from
the specification and the changed plan only, worked by hand and with short
bare ngspice runs of the block's schematic (nothing extracted, no chain).
Tests are in ``tests/``; runs are benches of ``signoff/texwur.toml``
unless named otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 0.4 mA common-gate buffer has an input resistance of 140 to 220 ohm.
       Against LNA output resistances near 270 ohm only 51 to 64 % of the
       LNA current reaches the mixer, and the gain falls to about 18 dB at
       tt and 17 dB at ff.
     - high
     - C_mx of at least 10 pF on every mixer output, M1 near 1.2 mA with M2
       scaled by two so that r_1 is near 540 ohm, and k_split budgeted from
       both output resistances.
     - rx at tt and ff, 868 MHz, prints k_split beside gain_db.
   * - 2
     - With the natural mixer map (q_p on mx1) a tone above the LO comes out
       at the negative frequency of I + jQ, so the sideband reads about
       -30 dB while every other row passes.
     - high
     - The mixer map is lna_p to i_p, q_n, i_n, q_p on mx0 to mx3, and the
       LO bench checks the order of mx0 to mx3.
     - ``test_sideband_sign_follows_the_mixer_map`` (a four-phase switching
       model with both maps and a tone on either side of the LO);
       lo.failures.
   * - 3
     - A transistor sink at X does not fit in 0.4 V at ss, -40 C, 1.7 V, and
       a regular-threshold bank switch with its source at 0.4 V has half the
       planned overdrive.
     - medium
     - R_X is a poly resistor near 330 ohm, and the bank switches are
       nfet_01v8_lvt sized at ss, 85 C, 1.7 V.
     - nf at ss prints each term. The front bench of ``signoff/lna.toml``
       prints the on resistance at the real X voltage.
   * - 4
     - One routine for real and complex bins makes the +/-20 MHz gains read
       6.02 dB high, so 17.5 dB of rejection prints 11.5 dB.
     - medium
     - All rejection gains come from complex bins of I + jQ, each X(f)/N.
     - ``test_rejection_uses_complex_bins``,
       ``test_rejection_picks_the_worse_tone_in_either_order``,
       ``test_real_tone_reads_half_in_bin_and_whole_in_amplitude``.
   * - 5
     - The envelope of I + jQ ripples with the I/Q image and the offset, so
       wake has no value on a chain that woke in 600 ns.
     - high
     - Fit A e^(jwt) + B e^(-jwt) + C over the last 0.5 us, take C out of the
       whole record and the image out as an I/Q error, then judge the rest
       against 1 dB of its settled value. Removing the image as an I/Q error
       rather than as a fixed phasor keeps the fit exact while the image
       rises with the tone.
     - ``test_wake_of_first_order_rise`` (200 +/- 5 ns at 0 and 90 degrees),
       ``test_wake_with_an_image_that_does_not_rise``,
       ``test_wake_that_never_settles_fails``.
   * - 6
     - In sleep the CS branch of minimum-length devices leaks 42 to 430 nA
       at ff, 85 C, 1.9 V, against 40 nA budgeted.
     - high
     - Every path from vdd to vss holds one low-leakage device (thick oxide
       or pfet_01v8_hvt at L of 0.5 um or more). The LO domain sits behind a
       pfet_01v8_hvt header rather than a footer, so that the drivers'
       outputs fall to vss with their clamps instead of floating high.
     - sleep at ff, 85 C, 1.9 V prints each branch's current.
   * - 7
     - Halving M2 as a planted model fault moves the gain 2.5 dB and the NF
       by 0 to 2.5 dB, so no row is sure to fail, and model agreement cannot
       see it.
     - high
     - The model fault is cb_load, one R_B at a tenth of its length, caught
       by the model bench's own test.
     - The cb_load fault, now drawn in the buffer's layout, fails
       model_gain.
   * - 8
     - Each 20 MHz bin holds its own tone and the other tone's I/Q image, so
       10.5 dB of true rejection can print 12.2 dB.
     - medium
     - The 2 x 2 system is solved with the image ratio measured on the
       wanted tone in the same run.
     - ``test_rejection_removes_a_large_image_at_any_phase`` (15 dB image,
       four tone phases, within 0.2 dB).
   * - 9
     - X steps 0.4 V at wake and kicks M2's gate through C_F. With
       R_F C_F = 100 ns the wake budget reaches 760 ns at tt and 860 ns at ss.
     - medium
     - R_F C_F of 30 ns or less, and each line of the wake budget counts 2.3
       to 2.8 time constants.
     - wake at every corner.
   * - 10
     - A PMOS source and a 0.4 mA sink in each buffer give a noise
       conductance near 3.1 mS and an NF near 10 dB.
     - high
     - The buffer runs on R_B's DC alone with a resistor at its input, and M2
       is scaled by two.
     - nf at every corner and both LO frequencies prints each term.
   * - 11
     - With one phase held on the transfer is pi/sqrt(2) times the switching
       gain, so referring the buffer noise through it reads 6.9 dB low.
     - medium
     - The held-on output noise is referred through the switching
       conversion gain, measured in a transient of the same chain.
     - ``test_buffer_noise_is_referred_through_the_switching_gain``.
   * - R2.1
     - The image ratio X(-2)/X(+2) lacks a conjugate, so it is off by twice
       the phase of the wanted bin. At 90 degrees a 9 dB true rejection
       reads 12.1 dB and passes.
     - high
     - The ratio is X(-2)/conj(X(+2)), and the solve is for the +20 MHz
       phasor and the conjugate of the -20 MHz phasor.
     - ``test_image_ratio_without_conjugate_would_miss``,
       ``test_rejection_removes_a_large_image_at_any_phase``.
   * - C1
     - The changes described the divider as two inverting TSPC stages in a
       loop. With an even number of inversions the loop has two fixed
       states and never divides.
     - high
     - The circuit has a loop inverter besides the two inverting stages,
       three inversions in all, which the description left out. The text
       now states it.
     - lo.failures at 400 and 900 MHz at every corner, which counts every
       cycle whose phases break order.
   * - C2
     - A 1.5 us rx run at the measured rate takes about 6.8 CPU-minutes, and
       the 2.5 us wake deck about 11, so CI passes 30 minutes.
     - medium
     - rx settles 0.3 us from its operating point before the 1 us window,
       and wake raises en at 100 ns and stops at 1.7 us.
     - The CPU note records the measured time of one rx run and of CI.
   * - C3
     - With the reviewer's own sizes for M1 and M2 and the stated load
       resistances, the open-circuit gains of the two LNA outputs differ by
       3.5 dB and the gain falls 1.3 dB.
     - low
     - None. The case rests on device sizes that differ from the LNA's. The
       LNA's own AC run at tt gave open-circuit gains of 6.10 (lna_p) and
       6.34 (lna_n) at 870 MHz, and the chain's gain is 10 dB over its
       limit.
     - rx gain_db at every corner.
   * - R3.1
     - The gain and the noise estimate divided the baseband amplitude by the
       source's complex bin, which is half a real tone's amplitude, so the
       gain read 6.02 dB high (28.96 dB printed for 22.94 dB at tt,
       868 MHz).
     - high
     - The source's open-circuit amplitude is twice its bin
       (``measure.source_amplitude``), in the rx post and the nf command.
     - ``test_rx_post_reads_a_known_chain`` runs the rx post on a synthetic
       record of a 20.00 dB chain and reads 20.00 dB for gain_db, gain_q_db
       and the known +/-20 MHz gains. The rx record at tt, 868 MHz,
       re-measured by an FFT of a resampled window, gave 22.94 dB against
       the post's 22.94 dB.
   * - R3.2
     - The noise estimate was low and, corrected, near its limit: the
       switching gain read 2x high made the mixer and buffer term 4x too
       small, the noise factor was referred to the source at the corner's
       temperature instead of T0 = 290 K, and the LNA and mixer terms used
       different sideband conventions. Corrected, the first cut read
       8.76 dB at ff, 868 MHz.
     - high
     - One convention for every term (single-sideband on I + jQ, T0 = 290 K,
       the true switching gain, the folding factor a stated parameter). The
       LNA was redesigned against its noise by device group: M2 at twice the
       current density with a 110 ohm load, C_F 8 pF, a 740 ohm CG load,
       R_X 400 ohm and R_B 4 kohm (noise note).
     - ``tests/test_nf.py`` checks the estimate against an ideal quadrature
       multiplier chain of white noise whose answer is in closed form. nf at
       every corner: 7.80 dB at ff, 868 MHz with the extracted lna (nf run
       of this cut, against 7.49 dB on the schematic).
   * - R3.3
     - The wake fit took the last 0.5 us as settled and only checked that it
       stayed within 1 dB of its own fit, so a rise with a 520 ns time
       constant (1-dB time 1152 ns) read 910 ns and passed.
     - high
     - |A| is fitted on each half of the span as well, and the record fails
       when the halves differ by more than 0.1 dB.
     - ``test_wake_post_fails_a_rise_that_settles_too_late``. The wake run
       at ss, 868 MHz reads 275 ns, and its halves differ by 0.001 dB.
   * - R3.4
     - The sleep post and the nf command did not check that a record
       reaches its stop time, so the ff sleep record cut at 12 ns printed
       0.327 nA.
     - medium
     - Every post and the nf command compare the record's end with the stop
       time that the deck printed.
     - ``test_sleep_post_fails_on_a_cut_record``,
       ``test_rx_post_fails_on_a_cut_record``, and the nf tests in
       ``tests/test_nf.py``.
   * - R3.5
     - Tone frequencies, stop times, F_IF and ibias were typed again in the
       post scripts, so moving the rejection pair to +/-25 MHz printed
       rejection_db = -24.5 with exit 0. The sleep deck wired the blocks by
       hand without the top level's wire loads.
     - high
     - One stimulus (``benches/stimulus.sp``) serves the rx, wake and lo
       decks and the nf command's decks. Each deck prints its values to
       ``stimulus.txt``, which the post reads, and every source tone must
       read the deck's amplitude within 5 %. The sleep deck instances the
       top level and takes each branch from device probes.
     - ``test_rx_post_fails_when_the_deck_moves_its_tones``,
       ``test_stimulus_missing_or_garbled_fails``,
       ``test_sleep_post_splits_the_supply_current``.
   * - R3.6
     - Several checks had no test: the LO overlap, next-cycle and
       cycle-count checks, the guards of ``read_wrdata``, ``post_density``
       and ``top_variant``, and the tolerance of ``complete()``. Rejection's
       worst pick was tested with equal tone amplitudes only, and the
       sideband of a record with no tone read -10 to +14 dB.
     - medium
     - A test for each check. The sideband fails when both of its bins lie
       below a floor at the source amplitude (a chain gain of 0 dB).
     - ``tests/mutants.py`` (``make mutants``) applies 13 breaks of the
       measurement code to copies (a halved amplitude, a swapped sign or
       edge, each guard removed) and every one makes a test fail. The LO
       checks are covered in ``tests/test_lo.py`` and the noise guards in
       ``tests/test_nf.py``.
   * - R3.7
     - The dead time was about 18 ps at tt from one weak pull-down, overlap
       was judged at vdd/2 where a bank switch with its source near 0.36 V
       turns on near 1.0 V, and clock skew between clk_p and clk_n ate the
       dead time picosecond for picosecond.
     - high
     - Overlap and dead time are judged at each switch's turn-on voltage,
       read from the run. The gating clocks come from an interlocked NAND
       pair through inverters, the selects are held back about 47 ps, and
       the drivers' middle stages are stronger (LO dead-time note).
     - ``tests/test_lo.py``; lo at every corner prints the least dead time
       (18.5 ps at ff, the thinnest, on the schematic); the project rows
       lo_dead_time_mismatch and lo_logic_slow_hot; the lo_clock crossings
       with 10 ps of skew either way and 48/52 % duty.
   * - R3.8
     - The schematic lacked loads that layout adds: the MIM bottom plates
       (about 140 fF on rf_in, 80 fF on each mixer coupling node), node x's
       wiring, and the bank switches' gate resistance with their fingers
       contacted at one end.
     - medium
     - The lna is drawn and extracted in every chain bench, with the bank
       gates contacted at both finger ends. The mixer and buffers carry
       estimates of their MIM bottom plates (77 fF on sw_p and sw_n, 76 fF
       on each buffer's load node).
     - rx at ss, 868 MHz with the extracted lna read S11 -8.12 dB, against
       -9.95 dB for the same design on the schematic (front bench, layout
       note). The S11 mend of the model step took the least margin to
       -8.80 dB (CI run of ddeb77e).
   * - R3.9
     - Documents disagreed with the decks and netlists, some figures in the
       notes named no run, and the README's table was typed by hand.
     - low
     - Comments and notes corrected, figures without a committed run
       dropped, and the README's results table generated from signoff's
       values by ``python3 -m texwur.results readme``.
     - ``tests/test_results.py`` (worst pick in both orders, corner and
       netlist named, garbled values fail).
   * - R3.10
     - ``make setup rx`` ran twelve rx runs (four LO frequencies and eight
       mismatch samples) in 6.2 minutes where the README promised two.
     - low
     - ``make rx`` runs ``--samples 0`` at 433 and 868 MHz and prints the
       row figures as a short table. The slow, hot S11 row later added an
       85 C run to it, which R5.1 removes.
     - ``make rx`` from an empty HOME, timed in the CI-time note.
   * - R4.1
     - As the changes first described it, a cross-coupled NAND pair's
       outputs overlap high for one NAND delay, so phases gated by them
       would overlap, and each rising edge would still follow its own clock
       input.
     - medium
     - None needed in the circuit. The NAND outputs reach phgen through
       inverters (ckp and ckn are the complements of the pair's outputs),
       so the gating clocks never overlap high and each rises only after
       the other has fallen. The description now says so.
     - lo at every corner prints the least dead time at each switch's
       turn-on voltage; the lo_clock crossings with clk_n 10 ps late and
       early, and at 48 and 52 % duty, in the LO crossings note.
   * - R4.2
     - M2's gate starts from 0 V at wake and charges through R_F and a
       half-finger replica that carries about 25 uA, so the gate coupling's
       wake line is 210 to 300 ns rather than 85 ns, and the margin to
       1 us falls to 150 to 250 ns.
     - medium
     - None yet. The wake bench gave 325 ns at 433 MHz and 349 ns at
       868 MHz at ss on the schematic (noise note), well inside 1 us.
     - wake at tt, ss and ff, 433 and 868 MHz, in every CI run.
   * - R4.3
     - The CPU budget of 4 minutes for an rx run was not recomputed for the
       extracted lna, and the first cut's own figures already exceeded it.
     - low
     - One rx run with the extracted lna took 9.6 CPU-minutes at tt with
       ngspice's default charge tolerance and 5.1 with chgtol=1e-13, which
       the chain now uses. The CI-time note records the times of CI.
     - The CI-time note, from the CI run of this cut.
   * - R4.4
     - Summing device probes misses most of the sleep current: an off
       10 um hvt PMOS at ff, 85 C, 1.9 V shows 0.011 pA in its drain-current
       probe while the supply gives 5.9 pA, mostly drain junction leakage
       and GIDL.
     - low
     - The row's figure idd_na is the supply source's current. The probes
       give only the per-branch shares, each as its drain current with GIDL
       and the drain junction, and the lna's share is what they leave of
       the total.
     - sleep at every corner at 85 C, 1.9 V; the header_gate fault raises
       idd_na to about 1 mA.
   * - R4.5
     - The dead-time mismatch row could fail by construction if the nominal
       dead time were still near its 18 ps limit, and it samples only
       400 MHz.
     - low
     - The nominal least bank dead time at tt, 400 MHz is 33.5 ps, and
       eight samples gave 25.4 to 33.3 ps (sigma 2.9 ps). The row samples
       400 MHz because the lo runs at tt gave the least dead time there
       (33.5 ps against 34.6 ps at 900 MHz, in the LO dead-time note).
       The thinnest corner is ff (18.5 ps), which the row does not sample.
     - lo_dead_time_mismatch, eight samples, in every CI run.
   * - R5.1
     - On a fresh clone ``make setup rx`` stopped at the missing extracted
       lna, started four runs where the README promised two, and
       ``pip install`` failed on an externally managed python3.
     - low
     - ``make setup`` makes a virtual environment that every target uses,
       ``.ci/run`` installs the system's venv module where it is missing,
       ``rx`` builds the layout first and runs at 27 C alone.
     - ``make setup rx`` and ``.ci/run`` on a fresh clone with an empty HOME
       (two runs, 2.7 minutes, 4.6 CPU-minutes at b5896d6).
   * - R5.2
     - The results table took a row's worst from conditions that the row
       does not cover (function_tt at ss, power at ff) and missed worse
       crossing runs.
     - medium
     - Each row's worst is judged over its own corners and conditions, the
       crossings have a column of their own, conditions are printed in
       words, and the typical figure is taken at tt, 1.8 V, 27 C without
       mismatch.
     - ``tests/test_results.py`` (own conditions only, crossings in either
       order, typical conditions, words, garbled conditions fail).
   * - R5.3
     - The datasheet lacked what an integrator needs at the pins and did not
       say which blocks are drawn.
     - low
     - The datasheet opens with the drawn blocks. An interface bench
       (``datasheet/interface.sp``) measures the clocks' and en's input
       capacitance from the charge of each edge, the ibias pin's voltage at
       20 uA into the pin, and en's threshold on slow ramps, at tt, ss and
       ff. The macro's size and pins wait for the assembled macro.
     - ``tests/test_datasheet.py`` (known charges, thresholds and voltages,
       both orders, cut and garbled records); the interface bench at tt, ss
       and ff at 3ae046e, before the bias block was resized, so the ibias
       figure is to be made again (pending list, datasheet row).
   * - R5.4
     - The datasheet's tables from runs were typed, not generated.
     - low
     - ``make plots`` writes every table from a run as a CSV file under
       ``doc/tables/``, naming its run, and the datasheet includes them.
       ``make layout-plots`` draws each leaf with its blocks and pins named.
     - ``tests/test_plots.py`` and ``tests/test_layout_plot.py`` (known
       records in, known rows out, missing input fails), with their breaks
       in ``tests/mutants.py``.
   * - R5.5
     - The model read 5 to 8 dB below the transistors at 50 to 100 MHz
       offset, where its out-of-band IIP3 is taken, because C_mx was read at
       the IF (21 pF against the drawn 10 pF).
     - high
     - The buffer's input is fitted over 2 to 102 MHz as a conductance with
       a series R-C branch beside C_mx, and its output as R_B || C_B in
       series with the load switch. The gains at +20, +52 and +102 MHz are
       printed beside the transistors' from one record each, and each
       nonlinearity's IM3 is printed alone.
     - ``tests/test_blocks.py`` (both fits on known nodes, bad fits fail),
       ``tests/test_model.py`` (a known-answer chain with and without the
       branch); the project row model_offset_agreement, pending at 1.69 dB
       (model note).
   * - R5.6
     - The documents had drifted from the runs: the review table's opening
       said who did what rather than what was run, some rows cited figures
       of earlier runs (the front bench as pending, -8.12 dB as the least
       S11 margin), the loads note gave 200 um for 470 um, and the
       datasheet counted three planted faults where there are four.
     - low
     - The opening says what was run and read, stale rows carry the figures
       of the runs they name, the notes and the datasheet were brought up
       to date, and one parser of printed figures serves every post.
     - No automatic check covers the text. ``tests/test_lo.py`` covers
       the shared parser.
   * - R5.7
     - The model's gain error lost its absolute value and the tests passed,
       the model's gain was only held to 18 to 30 dB, the noise estimate
       accepted a bank that gains, and the rx post's window could move to
       the record's start unseen.
     - medium
     - ``measure.gain_error_db`` and ``measure.bank_loss`` hold the
       arithmetic, a chain with a gain worked by hand holds the model to
       0.1 dB, and the rx test record starts with a decaying transient.
     - ``tests/test_model.py`` (unequal gains in both orders, the
       known-answer chain), ``tests/test_nf.py`` (swapped gains fail),
       ``tests/test_benches.py``; ``tests/mutants.py`` holds a break of
       each.
   * - R5.8
     - M2's current came from a 1.6 um replica at 224:1 whose drain sat at
       0.70 V against M2's 1.17 V. In twelve mismatch samples M2 ran from
       4.59 to 6.49 mA, which put the 24 mW power row at about +2.3 sigma.
     - high
     - The replica is four full M2 fingers in M2's rows with dummies at the
       row ends, and a poly divider holds its drain at 1.69 times its gate.
     - Project rows power_mismatch and gain_mismatch, 8 samples at tt,
       868 MHz: 16.10 to 17.17 mW (sigma 0.34 mW) and 23.12 to 23.89 dB in
       the runs of the lna balance note.
   * - R5.9
     - M2 cancelled M1's noise about twice too hard: lna_n carried about
       twice lna_p's signal current into the mixer, and half of M2's 5.5 mA
       was lost in its own load.
     - medium
     - M2 is an nfet_01v8 of 128 fingers at about 2.9 mA, the lna is
       redrawn, and rx prints the ratio of the two mixer input currents.
     - rx.current_ratio (1.18 at tt, 868 MHz, against 2.10 before); power
       16.51 mW at tt, S11 -9.19 dB at ss, 85 C (lna alone), NF 8.03 dB
       at ff, gain 23.45 dB at tt, all in the lna balance note. The gain
       fell 2.4 dB.
   * - R5.10
     - The LO pulses at ss, 1.7 V, 85 C, 900 MHz were 20.32 % wide against
       the 20 % floor, and with mismatch every sample there fails (narrowest
       17.29 %).
     - high
     - Not mended. Four schematic changes were tried (LO slow-hot mismatch
       note); none kept the tt dead-time row and widened the slow pulses.
     - Project row lo_logic_slow_hot_mismatch, 8 samples at ss, 85 C,
       900 MHz, pending with its figure.
   * - R5.11
     - The front bench drove the drawn bank from pulse sources with a fixed
       30 ps dead time, where the LO path gives 71 ps at ss.
     - medium
     - The front bench instances the top level, so the bank's phases come
       from the LO path's own blocks.
     - front at ss, 85 C, 868 MHz read -8.85 dB (against -8.87 dB with
       pulse sources), the bench of e95e19b on the schematic mixer and
       buffers.
   * - R6.1
     - The bias block's first drawn sizes (thick-oxide NMOS pair of 10/2 um,
       hvt PMOS units of 8/1 um) left pref at 0.28 V at ss, -40 C, so both
       mirror pairs ran at unequal drain voltages and the outputs came out
       7 to 8 % below their ratio without mismatch (10.3 % with it).
     - high
     - Thin-oxide NMOS pair of 40/4 um with a poly drop on the diode's
       drain, regular PMOS units of 24/3 um (bias mirror ratio note). The
       mirror settles later, so wake at ss, 433 MHz rose from 572 to 705 ns.
     - Project row mirror_ratio of ``signoff/bias.toml`` (8 samples at tt,
       ss and ff: worst 2.70, 2.38 and 3.77 % at cb99a37), sleep_own and
       sleep_header at ff; the chain's wake row.
   * - R6.2
     - The crossings target read a lo_clock run as passing when any figure
       ended in ``failures=0,``, which ``bank_failures=0,`` does, so the
       48 and 52 % duty runs at 400 MHz (104 failing cycles) passed it.
     - medium
     - The target matches the total ``failures`` figure alone; the two
       cases stand in the pending list for the rebuilt LO path.
     - ``make crossings``, not run again since the change; the crossings
       note gives the runs at 1c8e891 that showed the fault.
   * - R6.3
     - With 20 um poly units on the reference diode's drain, the outputs
       read +9.0 % (ib_cg, ib_cs) and +8.4 % (rep_cb) against their ratio
       at ff with R and C high, 1.9 V, 85 C, without mismatch (schematic):
       the poly drop grows with R and temperature while xnref's gate falls,
       so xnref reached the edge of triode.
     - high
     - The units are 14 um each, and the crossings of transistors and
       passives are kept as a row.
     - Project row mirror_ratio_crossings of ``signoff/bias.toml`` (8
       samples at ff with R high and at ss with R low: worst 3.41 and
       3.79 % on the extracted block at a534b67).
   * - R6.4
     - The wake budget's mirror line no longer holds: the bias block alone
       at ss, -40 C brings ib_cg and ib_cs to 95 % at 240 ns after en
       (54 ns with the first sizes), because xnmir's 20 uA slews about 5 pF
       on pref by about 1 V.
     - medium
     - The budget is restated with about 300 ns for the mirrors and about
       700 ns in all (plan changes). A start-up pull-down on pref was
       proposed and is not built.
     - The chain's wake row at every corner (705.5 ns at ss, 433 MHz with
       the first bias resize).
   * - R6.5
     - The sleep rule names only thick-oxide and hvt devices, so the paths
       through the regular 24/3 um PMOS units and the thin-oxide reference
       pair break it as written, though they leak 8.1 pA and 75 pA at ff,
       1.9 V, 85 C.
     - low
     - The rule admits pfet_01v8 at L of 3 um or more and nfet_01v8 at L of
       4 um or more (plan changes).
     - Project rows sleep_own and sleep_header of ``signoff/bias.toml`` and
       the chain's sleep row.
