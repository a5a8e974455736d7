Chain simulation time with the lna's fingers merged
===================================================

The lna is drawn with its transistors as fingers (M2 112, the lna_n load 94,
M1 54, the lna_p load 20, each bank switch 8). signoff's own extraction
writes every finger as a device of its own, so the chain benches simulated
316 MOS devices and their noise sources in place of the schematic's 12. With
``chgtol=1e-13`` an rx run still took nearly twice as long as on the
schematic, and CI took 61 minutes against the specification's aim of 30.

We now simulate Magic's extraction of the same GDS with parallel devices
merged. ``make layout`` writes it to ``build/layout/lna_merged.spice`` with
``layout/extract.py``, and both configurations name that file as the lna's
``extracted`` netlist. signoff then checks it against the schematic and
against the wiring capacitance of its own extraction before any bench runs
it (the pex check).

Extraction
----------

``layout/extract.py`` flattens the GDS in Magic and extracts it as signoff
does (no resistance, capacitance down to zero), with ``ext2spice merge
conservative``. That merges MOS devices with the same model, nets, W and L
into one device with ``M=N``. Magic leaves the MIM units and poly resistors
as they are.

- Magic gives a merged device the junction areas of its first finger, times
  N. That put 47 % more diffusion on the lna_n load and 30 % more on one
  bank switch than the fingers have. The script runs ext2spice with ``-d``,
  which shares each net's junction area and perimeter over its devices, so
  every net keeps the total of the unmerged extraction.
- The kit's MOS subcircuits scale their mismatch by ``mult``, while ngspice
  multiplies the device by ``m``. Each merged device gets ``mult=N`` beside
  Magic's ``M=N``. Note that a mismatch sample now draws one threshold shift
  for each merged device, with the spread of N fingers, so the sampled rows
  see a new draw rather than the old one.
- Inner nets get the schematic's names from netgen's match with the kit's
  setup file (``x``, ``g2``, ``bb0`` to ``bb3``, ``pl1``, ``pl2``, ``xr``).
  The lo bench probes ``x``, and the nf bench sorts the lna's noise by
  ``x`` and ``g2``. The replica's resistor string keeps Magic's names,
  because netgen merges it into one resistor.
- Where netgen finds no unique match, as under the bank_via fault, the
  script keeps Magic's names and says so, and the build goes on. The lvs
  check then fails on signoff's own extraction, and the pex check refuses
  the merged netlist.

The merged netlist was compared device by device and net by net with
``build/extracted/lna.spice``, which ``signoff extract signoff/lna.toml lna``
wrote before the change.

.. list-table::
   :header-rows: 1

   * - Item
     - signoff's extraction
     - Merged
   * - MOS device lines
     - 316
     - 12
   * - MOS fingers, counting M
     - 316
     - 316
   * - MIM units, poly resistors
     - 222, 40
     - 222, 40
   * - Wiring capacitance
     - 19,302 fF in 104 capacitors
     - 19,302 fF in 104 capacitors
   * - Junction area and perimeter on each net
     - reference
     - the same, except 0.45 um and 0.34 um of perimeter moved between the
       clamp and the replica on ib_cg and ib_cs, and some on vss, whose
       diffusion sits at its body's potential

``signoff run signoff/lna.toml --only drc,lvs,pex`` passed with the merged
netlist (274 devices and 12 ports match, 1.93e4 fF of wiring). The
bank_via patch, applied to a copy of the worktree and built with
``make layout``, built cleanly and failed lvs (bb2 open) and pex.

Runs
----

Every run is at 868 MHz with no mismatch samples, one command at a time
beside two other workers on the 8 cores (load average 4 to 8). Each
``signoff sim`` command also ran its bench at 85 C for the slow-and-hot
rows. CPU time is the user time of ``/usr/bin/time -v`` over the command,
less signoff's own extraction where it ran (12 s), halved for the two runs.
It agrees within a few seconds with the ngspice processes' CPU time read
from ``/proc``. The same rx run took 5.1 CPU-minutes on a quieter machine
before, so times compare within this table only.

Commands, with ``--out build/ci-time/NAME`` on each:

- rx: ``signoff sim signoff/texwur.toml rx --corner tt --samples 0 --at flo=868e6``
- front: ``signoff sim signoff/lna.toml front --corner ss --samples 0 --at flo=868e6``
- nf: ``signoff sim signoff/texwur.toml nf --corner tt --samples 0 --at flo=868e6``

The rx run on signoff's extraction ran before the configurations changed.
The front and nf runs on it used the configurations as committed before
this change, copied to ``build/ci-time/``.

.. list-table::
   :header-rows: 1

   * - Run
     - lna netlist
     - CPU a run
     - Figures
   * - rx, tt
     - signoff's
     - 7.3 min
     - s11 -8.7061 dB, gain 26.331 dB, rejection 17.019 dB, sideband 57.286 dB, power 20.845 mW
   * - rx, tt
     - merged
     - 2.9 min
     - s11 -8.7062 dB, gain 26.331 dB, rejection 17.019 dB, sideband 57.286 dB, power 20.845 mW
   * - rx, tt, 85 C
     - signoff's
     - 7.3 min
     - s11 -8.2921 dB, gain 25.422 dB, rejection 16.938 dB, sideband 55.564 dB, power 20.815 mW
   * - rx, tt, 85 C
     - merged
     - 2.9 min
     - s11 -8.2922 dB, gain 25.422 dB, rejection 16.938 dB, sideband 55.564 dB, power 20.815 mW
   * - front, ss
     - signoff's
     - 4.3 min
     - s11 -8.2821 dB, switch 19.014 ohm
   * - front, ss
     - merged
     - 0.7 min
     - s11 -8.2823 dB, switch 19.014 ohm
   * - front, ss, 85 C
     - signoff's
     - 4.3 min
     - s11 -7.8429 dB, switch 30.638 ohm
   * - front, ss, 85 C
     - merged
     - 0.7 min
     - s11 -7.8430 dB, switch 30.638 ohm
   * - nf, tt
     - signoff's
     - 14.6 min
     - nf 6.8755 dB, F_LNA 3.2096, bank loss -0.5914 dB, M2's share 44.056 %
   * - nf, tt
     - merged
     - 5.0 min
     - nf 6.8754 dB, F_LNA 3.2096, bank loss -0.5914 dB, M2's share 44.056 %

No figure moved by more than 0.0002 dB, and power did not move in its five
printed digits. The nf command's .noise printed 5,846 lines against 14,358
before. The lo bench also ran on the merged netlist at tt (0 failures,
39.08 ps of bank dead time, 0.46 CPU-minutes a run), which shows that its
probe of ``x`` still finds the net.

ngspice options
---------------

We tried none. The merge alone brings the estimate below the aim, and the
rx deck's 40 ps step, not a tolerance, sets most of its time points (63,198
in 1.3 us, 20.6 ps on average). Lifting that limit is a change of the
benches rather than of the options. ``chgtol=1e-13`` stays as it was.

Whole CI
--------

The table takes the run counts of the last CI run and this note's CPU times.
Wake was not run, and lo ran only merged at 868 MHz. Wake's merged time is
rx's scaled by its 1.7 us transient. The lo runs are eleven at 400 MHz,
taken as twice the 868 MHz run, and four at 900 MHz, taken as equal to it.
Their times before are the merged ones scaled by the rx ratio (2.53).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU a run, before
     - CPU a run, merged
     - Total before
     - Total merged
   * - rx
     - 21
     - 7.3 min
     - 2.9 min
     - 153 min
     - 61 min
   * - wake
     - 6
     - 9.6 min (scaled)
     - 3.8 min (scaled)
     - 58 min
     - 23 min
   * - nf
     - 6
     - 14.6 min
     - 5.0 min
     - 88 min
     - 30 min
   * - front
     - 6
     - 4.3 min
     - 0.7 min
     - 26 min
     - 4 min
   * - lo
     - 15
     - 2.0 min (scaled)
     - 0.8 min (scaled)
     - 30 min
     - 12 min
   * - Sum
     - 54
     -
     -
     - 355 min
     - 130 min

The sum before comes to 355 CPU-minutes against 347 for the whole of the
last CI run, so these loaded times read a few percent high. With the merge
the same runs take about 130 CPU-minutes. The model bench's chain run and
its cb_load fault (at most four chain runs) add about 12, and the checks
without a chain transient (DRC, LVS, pytest, sleep) about 10, which
gives about 150 CPU-minutes, or 45 % of the last run. At the last run's
average of 5.7 busy cores that is about 26 minutes, and about 19 minutes
with all 8 busy.

The whole CI has not been run with this change.

Run times
---------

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
   * - whole CI run (``.ci/run``)
     - 32.6 min, 156 CPU-min
     - clean clone of ae7caee, HOME set to a new folder, 8 cores, nothing else running. The
       chain's spec check took 1107 s and its faults 421 s; the front bench now runs the whole
       chain, twelve runs in the lna configuration.
   * - model bench, tt, 868 MHz
     - 7.7 min, 7.6 CPU-min
     - f508418, with the offset tones, the buffer fit and the IM3 of each
       nonlinearity (27 Icarus runs)
   * - ``make rx`` runs, schematic leaves and extracted lna
     - 2.7 min, 4.6 CPU-min
     - b5896d6, two runs at 27 C side by side
   * - ``make setup rx`` on a fresh clone, empty HOME
     - 3.3 min, 5.3 CPU-min
     - the commit after ae7caee that holds its results table, with the venv made, the layouts
       drawn and extracted, and the two runs
   * - front, ss, 85 C, 868 MHz, phases from the LO path
     - 2.9 CPU-min
     - the front bench of e95e19b onwards, which instances the whole top level
   * - whole CI run (``.ci/run``)
     - 26.4 min, 169 CPU-min
     - clean clone of a534b67, HOME set to a new folder, 8 cores, with pytest and the five
       configurations side by side and the bias block extracted; light editing beside it. The
       chain's spec check took 1291 s and its faults 266 s, the lna's spec check 554 s.
   * - whole CI run (``.ci/run``)
     - 27.4 min, 176 CPU-min
     - clean clone of 55a4a3d, HOME set to a new folder, 8 cores, nothing else running. Every
       value of the chain configuration equal to the run of a534b67; its spec check took 1346 s
       and its faults 268 s.
   * - ``make setup rx`` on a fresh clone, empty HOME
     - 3.1 min, 5.0 CPU-min
     - 55a4a3d with the bias block extracted, the venv made, the layouts drawn and the two runs;
       the printed table agrees with the README's
   * - model bench, tt, 868 MHz
     - 4.1 min, 6.5 CPU-min
     - 8a7d512, the chain transient beside the block runs and the model, beside a crossing run and
       two other workers; every figure equal to the CI run of ae7caee (model_gain 22.4996 dB,
       gain_error 0.5556 dB, offset_error 1.808 dB, oob_iip3 +10.35 dBm)

The rx runs (21 a CI run with the mismatch samples) and the nf runs (six,
each two chain transients and a .noise) are most of the cost.

The clean-clone run of ae7caee kept 4.8 of the 8 cores busy on average,
because the configurations ran one after another and the chain
configuration ends on a few long runs (the nf runs, the model bench, and the
cb_load fault's model bench alone). From 8a7d512 ``make test`` runs pytest
and every configuration side by side, each printing its output when it
ends, and the model bench runs its chain transient beside its block runs
and the model rather than before them.
