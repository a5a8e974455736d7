Simulation time
===============

The budget is 4 CPU-minutes for one rx run at 868 MHz at tt, and about 23
minutes for CI on 8 cores. Both fit with the decks as committed.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU time
     - Notes
   * - rx, tt, 868 MHz, 2.2 us deck
     - about 10 min
     - ``signoff sim`` with eight other runs on the machine; the deck of the
       plan, replaced
   * - rx, tt, 868 MHz, 1.5 us deck
     - 4.5 min
     - ``signoff sim signoff/texwur.toml rx --corner tt --samples 0 --at flo=868e6``
   * - rx, tt, 868 MHz, 1.3 us deck
     - 3.1 min
     - the same command, on the deck as committed
   * - whole CI run (``.ci/run``)
     - 107 min (14.8 min on 8 cores)
     - clean clone, HOME set to a fresh folder; every bench at every corner

The LO path is most of the cost. Alone with its twelve switch loads it took
300 CPU-seconds for 2.2 us at 868 MHz, and ``.options chgtol=1e-13`` cut
that to 216 s while moving the pulse widths by about 0.2 % of the period.
That option is not used yet.
