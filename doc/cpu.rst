Simulation time
===============

The specification aims CI at 30 minutes. With the lna simulated from
signoff's own extraction a CI run took about twice that. With the merged
extraction the CI run of ddeb77e took 23.6 minutes, the model bench and its
fault included.

- Magic extracts every finger of the lna's transistors as a device of its
  own, so the lna's 12 MOS instances of the schematic become 316 MOS
  devices, beside 222 MIM units, 40 poly resistors and 104 wiring
  capacitors.
- One rx run at tt, 868 MHz took 9.6 CPU-minutes with the extracted lna and
  ngspice's default charge tolerance, against 2.9 on the schematic.
- With ``chgtol=1e-13`` the same run took 5.1 CPU-minutes. Its figures moved
  by 0.06 dB (S11), 0.01 dB (gain) and 0.02 dB (rejection), so the chain
  configuration sets that option.
- The chain and lna configurations now simulate Magic's extraction with
  parallel fingers merged (12 MOS devices, the same wiring), which
  ``make layout`` writes. It cut an rx run to 0.4 of its time and moved no
  figure by more than 0.0002 dB (the note "Chain simulation time with the
  lna's fingers merged"). Its estimate for CI is about 150 CPU-minutes, or
  26 minutes on 8 cores.

.. list-table::
   :header-rows: 1

   * - Run
     - Time
     - Notes
   * - rx, tt, 868 MHz, schematic
     - 2.9 CPU-min
     - ``signoff sim signoff/texwur.toml rx --corner tt --samples 0 --at flo=868e6``, first cut
   * - ``make setup rx``, schematic
     - 2.7 min, 4.8 CPU-min
     - from an empty HOME, first cut with the two-run target
   * - rx, tt, 868 MHz, extracted lna
     - 9.6 CPU-min
     - default charge tolerance
   * - rx, tt, 868 MHz, extracted lna
     - 5.1 CPU-min
     - ``chgtol=1e-13``, the same deck run by hand from the signoff run folder
   * - rx, ss, 868 MHz, extracted lna
     - 6.4 CPU-min
     - ``chgtol=1e-13``, redesigned LNA
   * - rx, tt, 868 MHz, extracted lna
     - 7.3 CPU-min
     - ``chgtol=1e-13``, the rx command above with ``--out build/ci-time/current``, run beside
       two other workers (load average 4 to 8)
   * - rx, tt, 868 MHz, merged extraction
     - 2.9 CPU-min
     - ``chgtol=1e-13``, the same command with ``--out build/ci-time/merged``, the same load
   * - front, ss, 868 MHz, merged extraction
     - 0.7 CPU-min
     - ``signoff sim signoff/lna.toml front --corner ss --samples 0 --at flo=868e6``, 4.3
       on signoff's extraction under the same load
   * - nf, tt, 868 MHz, merged extraction
     - 5.0 CPU-min
     - two chain transients and a .noise, 14.6 on signoff's extraction under the same load
   * - lo, one run
     - about 0.4 CPU-min
     - schematic
   * - whole CI run (``.ci/run``)
     - 61.3 min, 347 CPU-min
     - clean clone of a3fa553, HOME set to a new folder, 8 cores; two
       crossing runs shared the machine for most of it. The chain's spec
       check took 3212 s of it.
   * - whole CI run (``.ci/run``)
     - 23.6 min, 125 CPU-min
     - clean clone of ddeb77e with the merged extraction, the model bench
       and the cb_load fault, HOME set to a new folder, 8 cores; the
       crossing runs and two model bench runs shared the machine for part
       of it. The chain's spec check took 1048 s and its faults 241 s.
   * - model bench, tt, 868 MHz
     - about 6 CPU-min
     - a chain transient, the block decks (about 45 CPU-s) and the model
       (about 90 CPU-s for 21 Icarus runs)

The rx runs (21 a CI run with the mismatch samples) and the nf runs (six,
each two chain transients and a .noise) are most of the cost.
