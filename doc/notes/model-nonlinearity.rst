Where the model's nonlinearity sits
===================================

The first cut of the model put its only nonlinearity in the LNA's two
branches, as polynomials in the voltage at X fitted from a two-tone block
simulation. With parameters from the blocks at tt, 868 MHz its compression
sweep never reached 1 dB of compression up to 15 dBm, and the bench failed.

Cause
-----

- The CS branch's third-order term came out with the sign of its g_m
  (-1.2 A/V^3 against -63.5 mS), so that branch expands a little at 30 mV
  on X, and it carries most of the differential current.
- The chain does not compress in the LNA at all. The compression bench at tt,
  868 MHz (make datasheet at d5951dd) put the transistors' 1 dB point at
  -19.5 dBm, where each buffer's output swings about 0.65 V and its signal
  current approaches its bias current of about 150 uA. The buffer, modelled
  as a linear current gain, could not show that.

Fix
---

- The buffer's current gain became a cubic in its input current with a clip
  at its bias current. The block deck sweeps a dc current of up to 100 uA
  into one buffer's input with the mixer's switches open, fits the cubic to
  the change of current in R_B, and reads the bias from the same sweep.
- A first clip of the form x/(1 + x^4)^(1/4) bent the current far more than
  the buffer does (its fifth-order term was 35 times the one fitted to the
  sweep), so the out-of-band IM3 grew 4 dB per dB at -30 dBm. The clip is now
  x/(1 + x^8)^(1/8), which stays within 0.5 % of straight up to 70 % of the
  bias.
- With that, the model's 1 dB point is -19.9 dBm against the transistors'
  -19.5 dBm (model bench at ddeb77e).

The IIP3 runs also failed once the lna was matched at ss and 85 C: IM3 grew
4.6 dB per dB between -35 and -30 dBm. The decaying start-up of the two
strong tones still reached the weak 2 MHz bin after 0.3 us. The two-tone
runs now settle for 1.3 us, after which IM3 grows 3.00 dB per dB from -40 to
-30 dBm, and the figure is taken at the first pair of levels that shows it.
