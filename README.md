# texwur

texwur is the RF front end of a wake-up receiver, a hard SKY130 macro. It takes a 50-ohm antenna signal at 400 to 900 MHz, tuned by its LO, to a differential I/Q baseband around a 2 MHz IF for an OOK detector. Selectivity comes from a 4-phase N-path switch bank at the input of a noise-cancelling common-gate/common-source balun LNA, and from the baseband pole of the common-gate current buffers that follow the current-driven passive mixer. The macro runs from 1.7 to 1.9 V over -40 to 85 C, sleeps at leakage level with `en` low, and wakes within 1 us.

```
            en ──► bias ◄── ibias (20 uA)
                    │ bias currents, en_l, vdd_lo
 rf_in ─┤├─ X ──────┼───────────────┐
       C_in │       ▼               │
            ├── lna: CG (M1) ──► lna_p ─┤├─┐
            │        CS (M2) ──► lna_n ─┤├─┤ mixer (8 switches) ──► i_p i_n q_p q_n
        N-path bank                         │                        │  C_mx to vss
   4 switches + 4 C_BB                      │ mx0..mx3               ▼
            │ ph0..ph3                      │                 4 x cbuf (CG, R_B || C_B)
            └──── lodrv ◄── phgen ◄── lodiv ◄── clk_p, clk_n (2 f_LO)      │
                  (LO domain behind the sleep header)          bb_ip bb_in bb_qp bb_qn
```

## Results

RESULTS_TABLE

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| rf_in | input | 50-ohm antenna, DC-blocked on chip |
| clk_p, clk_n | input | complementary rail-to-rail clock at 2 f_LO (0.8 to 1.8 GHz) |
| en | input | enable, high is awake |
| ibias | input | 20 uA reference sunk while awake |
| bb_ip, bb_in | output | I baseband, differential |
| bb_qp, bb_qn | output | Q baseband, differential |

## Blocks

One leaf subcircuit a file in `spice/`. The top level `spice/texwur.spice` wires them and carries estimated wire loads (0.2 fF per um of route) on the nets between blocks.

| Block | Contents |
|---|---|
| lna | C_in, the four bank switches with their C_BB, M1 (CG) with R_X, M2 (CS) with its gate coupling, triode PMOS loads with poly resistors, bias replicas |
| mixer | AC coupling, 8 switches, C_mx on each output |
| cbuf | common-gate buffer with its input resistor, R_B and C_B, gate-bias replica (four instances) |
| lodiv | clock receiver and TSPC divide-by-two giving I and Q |
| phgen | clock-gated NAND gates forming four 25 % phases |
| lodrv | tapered drivers for the bank (ph0 to ph3) and the mixer (mx0 to mx3), with sleep clamps |
| bias | ibias mirror, enable buffers, the LO domain's sleep header |

The background for the LNA, the N-path filter and the current-driven mixer is in Wideband CMOS Receivers (M. D. Fernandes and L. B. Oliveira, eds.), sections 4.1, 5.1 and 6.2 to 6.4.

## Running

The project needs ngspice with the SKY130 kit under `$PDK_ROOT`, Python 3 with NumPy, and `signoff`, the sign-off tool installed on the design machine. `signoff` is the project's sign-off: the last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

Set up and run the main job, the receiver bench at tt at both LO frequencies, printing its figures:

```
make setup rx
```

Run the tests, which are the measurement tests and then `signoff run` on every configuration in `signoff/`:

```
make setup test
```

CI runs `.ci/run`, which installs what the project uses and calls `make test`.

## Benches

| Bench | What it does | Figures |
|---|---|---|
| rx | whole chain, wanted tone at f_LO + 2 MHz and a pair at f_LO +/- 20 MHz | s11_db, gain_db, rejection_db, sideband_db, power_mw, k_split |
| wake | whole chain from sleep, `en` rising at 200 ns | wake_ns, sideband_db |
| sleep | every block in sleep on its own supply, clocks parked | idd_na and each branch |
| lo | whole chain with a quiet input, phases at the switch gates | failures |
| nf | transients with the bank running and held off, .noise with one mixer phase held on | nf_db and its terms |

The measurement functions are in `texwur/measure.py` with their tests in `tests/`. The post scripts of the benches are in `texwur/benches.py`, and the noise estimate is `texwur/nf.py`.
