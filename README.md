# wolken-bank

wolken-bank is a 16-word by 16-bit synchronous single-port SRAM macro on SKY130 at 1.8 V, made for the flow tables of a network-interface chip. A rising CLK edge starts an access that reads or writes one word, and Q holds the last word read. Its sense amplifier is an isolated latch type: PMOS isolation devices decouple the bitlines, an NMOS footer fires the latch, and a short inverter chain delays sense enable from the access phase.

```
CLK ── clock_gen ──┬── PHI1, PCHB ───────────────── precharge in 16 columns
                   ├── LATCH ────────────────────── 21 input latches (A, WE, D)
                   └── PHI2 ──┬── row_decoder ──── WL[15:0] ──────┐
                              └── sense_timer ──── SAE, ISO, WEN ─┴── column x16 ── out_latch x16 ── Q[15:0]
```

| Pin | Direction | Function |
|---|---|---|
| CLK | in | clock, the rising edge starts an access |
| WE | in | write enable, captured with A and D |
| A[3:0] | in | word address |
| D[15:0] | in | write data |
| Q[15:0] | out | read data, held from one read to the next and through writes |
| VDD, VSS | supply | 1.62 to 1.98 V, -40 to 105 C |

Inputs are latched while CLK is low and must be stable from 0.5 ns before the rising edge of CLK to 0.3 ns after it, at the pins. The pattern bench applies these times at every corner, placing its edges by the input buffer's delay at tt (0.13 ns). At the slow corners the buffers are slower, so the applied setup is shorter and the applied hold longer than the figures above.

## Results

Every figure below comes from the CI run of 2026-12-24 (`.ci/run`, which runs `signoff run`) on commit e2787f9, and every one is simulated from the schematic netlists with estimated wire loads. No column is drawn yet, so no figure comes from an extracted layout. Corners are tt (1.80 V, 27 C), ss (1.62 V, -40 C), ff (1.98 V, 105 C), sf (1.62 V, 105 C) and fs (1.98 V, -40 C).

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| Read access, CLK to Q | at most 4.0 ns | 1.25 ns | 1.82 ns (ss) | met |
| Checkerboard and inverse, errors | 0 | 0 | 0 at every corner | met |
| Checkerboard and inverse at 200 MHz, errors (stretch) | 0 | 0 | tt only | met |
| Sense offset sigma, 30 samples | at most 15 mV | 5.72 mV | 5.92 mV (fs) | met |
| Bitline split at sense enable | at least 120 mV | 666 mV | 567 mV (ss) | met |
| Read SNM, mean minus three sigma, 30 samples | at least 80 mV | 245 mV | 146 mV (sf) | met |
| Write trip, mean minus three sigma, 30 samples | at least 250 mV | 723 mV | 544 mV (ss) | met |
| Write power at 100 MHz | at most 0.7 mW | 0.596 mW | tt only | met |
| Standby current, clock stopped (stretch) | at most 2 uA at ff | | 8.00 uA (ff) | missed |
| Precharge off to first wordline (own row) | at least 0.1 ns | 0.236 ns | 0.163 ns (ff) | met |
| Time with two wordlines high (own row) | 0 | 0 | 0 at every corner | met |
| Time with WEN and SAE both high (own row) | 0 | 0 | 0 at every corner | met |
| Split against the offset budget (own row) | at least 150 mV | 666 mV | 567 mV (ss) | met |

The model, the self-test controller and the drawn column are not built yet, and their rows stand in `signoff/pending`.

## Use

Only `signoff` judges the macro. It is a tool that the project needs and does not contain, and only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`, which also names every part not built yet.

Run the checkerboard and its inverse at the typical corner, and print the errors and the invariant figures:

    make netlists && signoff sim signoff/sram.toml pattern --corner tt

Run the tests, which build every netlist, check the generated files, run the unit tests of the measurement scripts and then the whole sign-off:

    make test

`.ci/run` installs what the tests need and runs `make test` from an empty HOME.

## Run time

Times are wall-clock minutes of one ngspice run on one thread. A whole-macro run spends one to four minutes setting up the kit's device models for about 2,900 transistors in the macro and 260 in the bench drivers and loads before its transient starts, which is most of a read run.

| Bench | Run | In CI (8 runs at once) | Alone or with 3 others |
|---|---|---|---|
| read | tt, 5 cycles | 1.6 | 1.5 |
| pattern | tt, 64 cycles at 100 MHz | 14 | 15 |
| pattern | tt, 64 cycles at 200 MHz | 11 | 12 |
| pattern | ss, 64 cycles at 100 MHz | 16 | 17 |
| power | tt, 33 cycles | 8 | 8 |
| standby | ff, 17 cycles and 60 ns stopped | 5 | 5 |
| sense_offset | one sample | 0.1 | |
| snm | one sample | 0.02 | |
| write_trip | one sample | 0.01 | |

A whole CI run holds 13 whole-macro transients (6 pattern, 5 read, power and standby), 450 mismatch samples and two planted faults (one pattern run and five read runs). It took 31 minutes on 8 cores in the run of 2026-12-24 on commit e2787f9 and 33 minutes in the run of 2026-12-25 on commit b9bbb8b, against an aim of 30 minutes.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem` | leaf cells as xschem schematics |
| `spice` | column, row decoder and macro netlists, typed out by `scripts/gen_array.tcl` |
| `benches` | ngspice decks, and their input sources typed out by `scripts/gen_stimulus.tcl` |
| `measure` | read-SNM and write-trip measurements in Python |
| `signoff` | sign-off configuration, the specification's locked limits and the pending list |
| `tests` | unit tests of the measurements and the planted faults |
| `doc` | design review and notes on design failures |
