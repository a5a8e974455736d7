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

Every figure below comes from one `signoff run signoff/texwur.toml` (through `.ci/run` in a clean clone of commit cb516f9; the commits after it change documents, the project-only rows of the pending list and a check in the post scripts that each record reaches its deck's stop time) on the transistor schematics with estimated wire loads. Nothing is drawn yet, so no figure comes from an extracted layout. Each row gives its worst value over the corners tt (1.8 V, 27 C), ss (1.7 V, -40 C, R and C high) and ff (1.9 V, 85 C, R and C low), and the run that gave it.

| Row | Limit | Worst | Run (bench, corner, f_LO) | Range over runs | Source |
|---|---|---|---|---|---|
| s11 | at most -8 dB | -11.3 dB | rx, ss, 868 MHz | -11.8 to -11.3 dB | schematic |
| gain | at least 18 dB | 27.2 dB | rx, ff, 868 MHz | 27.2 to 30.9 dB | schematic |
| rejection | at least 12 dB | 15.9 dB | rx, ff, 433 MHz | 15.9 to 19.6 dB | schematic |
| wake | at most 1000 ns | 274 ns | wake, ss, 868 MHz | 141 to 274 ns | schematic |
| sleep | at most 200 nA | 0.33 nA | sleep, ff, 85 C, 1.9 V | 0.29 to 0.33 nA | schematic |
| power | at most 24 mW | 14.4 mW | rx, tt, 868 MHz | | schematic |
| nf (estimate) | at most 9 dB | 7.8 dB | nf, ff, 868 MHz | 6.6 to 7.8 dB | schematic, .noise |
| function_tt | at least 15 dB | 47.6 dB | rx, tt, 433 MHz | 47.6 to 59.7 dB | schematic |
| function | at least 15 dB | 36.8 dB | rx, ss, 400 MHz | 36.8 to 62.2 dB | schematic |
| function_mismatch | at least 15 dB | 35.5 dB | rx, tt, 868 MHz, mismatch sample 7 of 8 | 35.5 to 59.5 dB | schematic |
| lo_logic | 0 failures | 0 | lo, all corners, 400 and 900 MHz | | schematic |
| model_agreement | at most 1 dB | not built | | | pending |
| oob_iip3 (stretch) | at least 0 dBm | not built | | | pending |

The rx bench also prints k_split, the share of the LNA's differential drain current that enters the mixer: 0.69 at tt and 0.67 at ff, 868 MHz (budget 0.72). The noise figure is an estimate, because ngspice has no periodic noise analysis: the LNA's noise factor from .noise with the bank held off, the bank's in-band loss from transients with the bank running and held off, the mixer and buffer noise from .noise with one mixer phase held on and referred through the switching gain measured in a transient, and pi^2/8 for the 25 % mixer's folding. Active power excludes the clock sources (about 0.01 mW) and ibias (0.02 mW), which the rx bench prints apart.

Open items are listed in `signoff/pending`: the model and its row, the drawn LNA with its own configuration and front bench, the crossing runs and the four planted faults.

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
