Noise estimate read the gain, the temperature and the sideband wrongly
======================================================================

The first noise estimate combined its terms with three faults.

- The switching gain divided the I amplitude by the source's complex bin,
  which is half the open-circuit amplitude of a real tone. The gain read
  6 dB high and the mixer and buffer term four times low.
- The LNA's noise factor was the input-referred density over 4kTR_S at the
  corner's temperature. That density holds the source resistor's own noise
  at that temperature, and the added noise must be referred to the source at
  T0 = 290 K. At ff (85 C) this read F_LNA - 1 low by 358/290.
- The LNA term counted the source in the signal band only, while the mixer
  and buffer term divided the I output density by G^2 4kTR_S, as if the
  output were I alone. On I + jQ the source's upper sideband gives
  2 G^2 4kT0R_S at +2 MHz and each of I and Q adds half its own density, so
  the post term is S / (2 G^2 4kT0R_S).

Fix:

- The gain uses the source's open-circuit amplitude (twice the bin), and the
  nf command checks that amplitude against the deck's source within 1 %,
  which a half-amplitude reading fails.
- F_LNA = 1 + (v_in^2 - 4kTR_S) / (4kT0R_S), with T read from the noise
  run's own log and checked against the corner. The command also checks
  that the source resistor's share of the output noise equals
  4kTR_S / v_in^2.
- Every term is single-sideband on I + jQ, and the folding factor is a
  parameter of the estimate (pi^2/8 for the 25 % mixer).

A numpy record of an ideal quadrature receiver (white source noise at T0,
white added noise, complex mixing, a low-pass and white noise on I and Q)
degrades the SNR at +2 MHz of I + jQ by the estimate's F with the folding
factor set to 1, within 3 % (tests/test_nf.py).

On the first-cut design, nf, ff, 868 MHz
(``signoff sim signoff/texwur.toml nf --corner ff --at flo=868e6``) gave
8.46 dB with the gain fixed alone (F_LNA 4.24 at T, post term 1.35) and
8.76 dB with all three fixed (F_LNA 5.00 at T0, post term 0.84).
