# Corners

The library is specified for 3.0 to 3.6 V and -40 to 125 °C. CI characterises and signs off the typical corner `tt_3p30V_27C` and the slow hot corner `ss_3p00V_125C`. `make corners` does the same for the other four corners of the specification, which CI does not run.

| Corner | Process | VDD | Temperature | Liberty | Run by |
| --- | --- | --- | --- | --- | --- |
| `tt_3p30V_27C` | tt | 3.3 V | 27 °C | `lib/evt_hv_tt_3p30V_27C.lib` | CI |
| `ss_3p00V_125C` | ss | 3.0 V | 125 °C | `lib/evt_hv_ss_3p00V_125C.lib` | CI |
| `tt_3p30V_m40C` | tt | 3.3 V | -40 °C | `build/lib/corners/evt_hv_tt_3p30V_m40C.lib` | `make corners` |
| `tt_3p30V_125C` | tt | 3.3 V | 125 °C | `build/lib/corners/evt_hv_tt_3p30V_125C.lib` | `make corners` |
| `ss_3p00V_m40C` | ss | 3.0 V | -40 °C | `build/lib/corners/evt_hv_ss_3p00V_m40C.lib` | `make corners` |
| `ff_3p60V_m40C` | ff | 3.6 V | -40 °C | `build/lib/corners/evt_hv_ff_3p60V_m40C.lib` | `make corners` |

`make corners` extracts the cells, builds the routed block, characterises the four corners with the same characteriser and settings as `make lib`, and then runs `signoff run signoff/evertemp-corners.toml`. That configuration includes the locked limits of the four corners and `signoff/evertemp-library.toml`, which lists the cells, their views and the routed block for the CI configuration too, so signoff runs its drawn checks again beside logic, liberty and arcs at each corner. The extra Liberty files stay in `build/lib/corners/` and are never committed, because the committed-view check compares only the two CI corners. `make corners` also writes the tables below into `build/corners/table.md` with `python3 characterise/datasheet.py corners`, reading the two CI corners from `lib/` and the other four from `build/lib/corners/`.

## Result

`make corners` on commit d920836 (2026-12-19, 8 cores, 186 s in all) ended in SIGNOFF OPEN. Every check passed for the seven built cells at all four corners, logic, liberty and arcs among them. Every failing item belongs to one of the seven cells that are not designed yet, and each is on `signoff/pending`. The rows of the unbuilt cells there are keyed `evertemp*`, so that they hold for both configurations. The corner rows `library:corners:*` stay until `make corners` ends in SIGNOFF PASS with every cell. A second run on commit 7702ab3, after the cell list had moved into `signoff/evertemp-library.toml`, ended in the same verdict and gave the same tables. A third run on commit 64f4bfe (2026-12-20, 8 cores), with every moving side state swept by the characteriser and the swing rows in the configuration, ended in the same verdict with `swing_ema` and `swing_ama2` passing at all four corners, and gave the same tables below. It took 141 s to characterise the four corners and 41 s for signoff.

A fourth run on commit 81e7c6d (2026-12-20, two cores under `taskset -c 6,7`), the first with the buffer, the tie cells, SMA and AMA1, took 1034 s in all, 748 s of it to characterise the four corners and 222 s for signoff. It ended in SIGNOFF FAIL. The routed check fails on `uses/evt_buf_1`, `uses/evt_tiehi`, `uses/evt_tielo`, `uses/evt_sma_1` and `uses/evt_ama1_1`, because `ripple4` has no instance of the five new cells, and the pending rows `evertemp*:routed:CELL` of those cells do not name these items. Every other failing item is on the pending list. Every item of the five new cells in the logic and liberty checks passes at all four corners, and so does every arcs item of the buffer, SMA and AMA1. The arcs check has no Liberty arc of the tie cells to simulate.

A fifth run on commit 6c1c859 (2026-12-20, 8 cores, beside two other ngspice runs, 430 s in all), with the two-chain `ripple4` that uses every built cell, ended in SIGNOFF OPEN. It took 67 s for the block flow, 269 s to characterise the four corners and 86 s for signoff. Every item of every built cell passed at all four corners, the routed check included, and every failing item belongs to EXA or AXA3 and is on `signoff/pending`. The corner tables below were the same to every printed digit.

A sixth run on commit 46cf651 (2026-12-20, four cores under `taskset -c 4-7`, beside a CI run on all eight, 1406 s in all), the first with EXA, AXA3 and the three-chain `ripple4`, ended in SIGNOFF OPEN. It took 907 s to characterise the four corners and 396 s for signoff. Every other check passed with every item (drc, abutment, lvs, pex, lef, original, routed, logic, liberty and arcs), and the spec check passed 10 of its 14 rows. The four open rows are the compressors' swing rows, which stand on `signoff/pending` because the compressors are not designed yet. The corner rows `library:corners:*` stay until a run ends in SIGNOFF PASS, which needs the compressors.

| Step | Time |
| --- | --- |
| characterise the four corners, 8 workers | 100 s |
| `signoff run signoff/evertemp-corners.toml` | 39 s |

At `ff_3p60V_m40C` two entries of AMA2's B to S rise table are negative (-42 ps and -20 ps at a 2 ns slew and 1 and 3 fF). The stage that B drives switches while B is still well below half the supply, so S crosses 50 % before B does. `doc/characterise.md` says how the characteriser treats such delays. signoff's arcs check passes both entries.

## Delay and leakage

The worst delay of a cell is the largest `cell_rise` or `cell_fall` of any of its timing groups at the middle entry of the table (slew 0.2 ns, load 10 fF), as in the datasheet. The tables below are the output of `python3 characterise/datasheet.py corners` in the run of `make corners` on commit 46cf651 (2026-12-20, four cores), the first with EXA and AXA3. The rows of the other cells are those of the run on commit 81e7c6d to every printed digit. The two CI columns are the committed files, which the CI run of the same commit rebuilds and compares. The tie cells have no timing group and are not listed, and their leakage is given in the datasheet.

Worst delay (ps) at a slew of 0.2 ns and a load of 10 fF:

| Cell | tt_3p30V_27C | ss_3p00V_125C | tt_3p30V_m40C | tt_3p30V_125C | ss_3p00V_m40C | ff_3p60V_m40C |
| --- | --- | --- | --- | --- | --- | --- |
| `evt_inv_1` | 152 | 201 | 139 | 172 | 166 | 121 |
| `evt_buf_1` | 207 | 280 | 187 | 238 | 221 | 164 |
| `evt_ema_1` | 486 | 741 | 428 | 592 | 541 | 353 |
| `evt_ama2_1` | 388 | 560 | 345 | 457 | 428 | 289 |
| `evt_sma_1` | 442 | 657 | 386 | 534 | 480 | 321 |
| `evt_ama1_1` | 379 | 563 | 338 | 448 | 427 | 284 |
| `evt_exa_1` | 955 | 1450 | 832 | 1160 | 1030 | 699 |
| `evt_axa3_1` | 888 | 1330 | 775 | 1080 | 954 | 654 |

Leakage (pW), the mean over the input vectors:

| Cell | tt_3p30V_27C | ss_3p00V_125C | tt_3p30V_m40C | tt_3p30V_125C | ss_3p00V_m40C | ff_3p60V_m40C |
| --- | --- | --- | --- | --- | --- | --- |
| `evt_inv_1` | 0.362 | 41.0 | 0.0273 | 139 | 0.00941 | 1.19 |
| `evt_buf_1` | 1.26 | 139 | 0.0884 | 464 | 0.0279 | 4.07 |
| `evt_ema_1` | 2.28 | 311 | 0.151 | 948 | 0.0543 | 6.58 |
| `evt_ama2_1` | 1.67 | 197 | 0.122 | 639 | 0.0407 | 5.51 |
| `evt_sma_1` | 1.92 | 258 | 0.134 | 772 | 0.0442 | 6.12 |
| `evt_ama1_1` | 1.66 | 217 | 0.122 | 662 | 0.0402 | 5.58 |
| `evt_exa_1` | 4.46 | 546 | 0.317 | 1710 | 0.105 | 14.2 |
| `evt_axa3_1` | 4.01 | 493 | 0.291 | 1530 | 0.0932 | 13.4 |

The slow hot corner is the slowest, as CI assumes, and the fast cold corner the fastest. Delay rises with temperature at both tt and ss, so heat, not the higher thresholds at -40 °C, sets the worst case for these cells at the middle entry. Leakage is set by temperature. It is highest at `tt_3p30V_125C`, three times the slow hot corner's, because the slow process has the higher thresholds. The library has no fast hot corner, which would leak more still. EXA and AXA3 are the slowest cells at every corner, at about twice the EMA's delay, because every path passes an input inverter, a pass network and an output inverter, and with 25 and 24 devices they leak about twice as much as the EMA.

## Swing

The specification's swing rows (`swing_ema`, `swing_ama2`, `swing_sma`, `swing_ama1` and those of the adders still to come) are measured by `benches/swing`, which signoff runs as a [[bench]] command of `signoff/evertemp-library.toml` once for each corner and temperature, on the extracted cells. CI takes every row at -40, 27 and 125 °C at both of its corners, and `make corners` at the temperature of each of its four.

The bench is one transient. Every input of the adder is driven by an `evt_inv_1`, whose input is an ideal source with a 0.1 ns edge (0 to 100 %), and S and CO each carry four `evt_inv_1`. The inputs step through an Eulerian circuit of the complete directed graph on the eight vectors of (A, B, CI), so the run makes each of the 56 changes exactly once and starts and ends at A = B = CI = 0. The circuit is Hierholzer's walk from vector 0 that always takes the lowest unused successor, so it is the same on every run. The changes are 6 ns apart, and S and CO are sampled 5 ns after the source edge of each change. The adder's inputs cross half the supply about 0.08 ns after the source edge begins (tt, 27 °C), so the adder itself gets slightly less than 5 ns, which is the stricter reading. ngspice integrates with gear and a longest step of 0.2 ns, because trapezoidal integration rang on the settled levels at long steps (by 17 mV on the EMA's CO at 1 ns). Whether a sample is a high or a low comes from the output's function in `lib/evt_hv_tt_3p30V_27C.lib`, so an output at the wrong level drives the swing low or negative instead of being skipped. The swing is the lowest high less the highest low over both outputs, as a share of the supply. A missing or garbled measure, a failed ngspice run or a Liberty file without the cell stops the command with an error, and it prints no figure. `samples.csv` in each run folder lists every sample with its vector and expected level.

The levels below are from the runs of commit 1e2a797 on 2026-12-20: `taskset -c 0,1 signoff run signoff/evertemp.toml --only spec -j 2` on two cores (the six CI rows of each cell), and `taskset -c 0,1 signoff run signoff/evertemp-corners.toml --only spec -j 2` on two cores (the `make corners` rows). Both ended in SIGNOFF PARTIAL with the spec check OPEN, where the four swing rows and the two level rows passed and the four failing rows (`swing_exa`, `swing_axa3` and their mismatch rows) belong to cells not designed yet. The EMA and AMA2 levels are the same to every printed digit as in the runs of commit 01d1afb. The corner Liberty files of `build/lib/corners/` are not needed for these rows. The rows of EXA and AXA3 come from later runs, named after the table. A high is given as its distance below VDD, in µV. ngspice prints a measure to 7 digits, so the highs are resolved to 1 µV.

| Cell | Corner | Temperature | S high (µV below VDD) | S low (µV) | CO high (µV below VDD) | CO low (µV) | Swing (%) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| `evt_ema_1` | `tt_3p30V_27C` | -40 °C | 0 | 0.029 | 3 | 2.2 | 99.9998 |
| `evt_ema_1` | `tt_3p30V_27C` | 27 °C | 0 | 0.069 | 4 | 3.8 | 99.9998 |
| `evt_ema_1` | `tt_3p30V_27C` | 125 °C | 1 | 0.47 | 6 | 7.4 | 99.9996 |
| `evt_ema_1` | `ss_3p00V_125C` | -40 °C | 0 | 0.017 | 4 | 2.6 | 99.9998 |
| `evt_ema_1` | `ss_3p00V_125C` | 27 °C | 0 | 0.057 | 5 | 4.4 | 99.9997 |
| `evt_ema_1` | `ss_3p00V_125C` | 125 °C | 1 | 0.38 | 9 | 8.7 | 99.9994 |
| `evt_ema_1` | `tt_3p30V_m40C` | -40 °C | 0 | 0.029 | 3 | 2.2 | 99.9998 |
| `evt_ema_1` | `tt_3p30V_125C` | 125 °C | 1 | 0.47 | 6 | 7.4 | 99.9996 |
| `evt_ema_1` | `ss_3p00V_m40C` | -40 °C | 0 | 0.017 | 4 | 2.6 | 99.9998 |
| `evt_ema_1` | `ff_3p60V_m40C` | -40 °C | 0 | 0.022 | 2 | 2 | 99.9999 |
| `evt_ama2_1` | `tt_3p30V_27C` | -40 °C | 0 | < 0.001 | 0 | < 0.001 | 100.0000 |
| `evt_ama2_1` | `tt_3p30V_27C` | 27 °C | 0 | < 0.001 | 0 | 0.0018 | 100.0000 |
| `evt_ama2_1` | `tt_3p30V_27C` | 125 °C | 0 | 0.3 | 0 | 0.29 | 100.0000 |
| `evt_ama2_1` | `ss_3p00V_125C` | -40 °C | 0 | < 0.001 | 0 | < 0.001 | 100.0000 |
| `evt_ama2_1` | `ss_3p00V_125C` | 27 °C | 0 | < 0.001 | 0 | 0.0015 | 100.0000 |
| `evt_ama2_1` | `ss_3p00V_125C` | 125 °C | 0 | 0.14 | 0 | 0.13 | 100.0000 |
| `evt_ama2_1` | `tt_3p30V_m40C` | -40 °C | 0 | < 0.001 | 0 | < 0.001 | 100.0000 |
| `evt_ama2_1` | `tt_3p30V_125C` | 125 °C | 0 | 0.3 | 0 | 0.29 | 100.0000 |
| `evt_ama2_1` | `ss_3p00V_m40C` | -40 °C | 0 | < 0.001 | 0 | < 0.001 | 100.0000 |
| `evt_ama2_1` | `ff_3p60V_m40C` | -40 °C | 0 | 0.0017 | 0 | 0.0023 | 100.0000 |
| `evt_sma_1` | `tt_3p30V_27C` | -40 °C | 0 | 0.063 | 0 | < 0.001 | 100.0000 |
| `evt_sma_1` | `tt_3p30V_27C` | 27 °C | 0 | 0.11 | 0 | 0.0025 | 100.0000 |
| `evt_sma_1` | `tt_3p30V_27C` | 125 °C | 0 | 0.54 | 0 | 0.3 | 100.0000 |
| `evt_sma_1` | `ss_3p00V_125C` | -40 °C | 0 | 0.08 | 0 | < 0.001 | 100.0000 |
| `evt_sma_1` | `ss_3p00V_125C` | 27 °C | 0 | 0.15 | 0 | 0.0032 | 100.0000 |
| `evt_sma_1` | `ss_3p00V_125C` | 125 °C | 0 | 0.51 | 0 | 0.14 | 100.0000 |
| `evt_sma_1` | `tt_3p30V_m40C` | -40 °C | 0 | 0.063 | 0 | < 0.001 | 100.0000 |
| `evt_sma_1` | `tt_3p30V_125C` | 125 °C | 0 | 0.54 | 0 | 0.3 | 100.0000 |
| `evt_sma_1` | `ss_3p00V_m40C` | -40 °C | 0 | 0.08 | 0 | < 0.001 | 100.0000 |
| `evt_sma_1` | `ff_3p60V_m40C` | -40 °C | 0 | 0.041 | 0 | 0.0018 | 100.0000 |
| `evt_ama1_1` | `tt_3p30V_27C` | -40 °C | 0 | < 0.001 | 0 | < 0.001 | 100.0000 |
| `evt_ama1_1` | `tt_3p30V_27C` | 27 °C | 0 | < 0.001 | 0 | 0.0025 | 100.0000 |
| `evt_ama1_1` | `tt_3p30V_27C` | 125 °C | 0 | 0.29 | 0 | 0.31 | 100.0000 |
| `evt_ama1_1` | `ss_3p00V_125C` | -40 °C | 0 | < 0.001 | 0 | < 0.001 | 100.0000 |
| `evt_ama1_1` | `ss_3p00V_125C` | 27 °C | 0 | < 0.001 | 0 | 0.0012 | 100.0000 |
| `evt_ama1_1` | `ss_3p00V_125C` | 125 °C | 0 | 0.13 | 0 | 0.14 | 100.0000 |
| `evt_ama1_1` | `tt_3p30V_m40C` | -40 °C | 0 | < 0.001 | 0 | < 0.001 | 100.0000 |
| `evt_ama1_1` | `tt_3p30V_125C` | 125 °C | 0 | 0.29 | 0 | 0.31 | 100.0000 |
| `evt_ama1_1` | `ss_3p00V_m40C` | -40 °C | 0 | < 0.001 | 0 | < 0.001 | 100.0000 |
| `evt_ama1_1` | `ff_3p60V_m40C` | -40 °C | 0 | 0.0017 | 0 | 0.0033 | 100.0000 |
| `evt_exa_1` | `tt_3p30V_27C` | -40 °C | 0 | < 0.001 | 0 | < 0.001 | 100.0000 |
| `evt_exa_1` | `tt_3p30V_27C` | 27 °C | 0 | < 0.001 | 0 | < 0.001 | 100.0000 |
| `evt_exa_1` | `tt_3p30V_27C` | 125 °C | 0 | 0.57 | 0 | 0.31 | 100.0000 |
| `evt_exa_1` | `ss_3p00V_125C` | -40 °C | 0 | 0.0016 | 0 | < 0.001 | 100.0000 |
| `evt_exa_1` | `ss_3p00V_125C` | 27 °C | 0 | 0.57 | 0 | 0.043 | 100.0000 |
| `evt_exa_1` | `ss_3p00V_125C` | 125 °C | 0 | 13 | 0 | 1.3 | 99.9996 |
| `evt_exa_1` | `tt_3p30V_m40C` | -40 °C | 0 | < 0.001 | 0 | < 0.001 | 100.0000 |
| `evt_exa_1` | `tt_3p30V_125C` | 125 °C | 0 | 0.57 | 0 | 0.31 | 100.0000 |
| `evt_exa_1` | `ss_3p00V_m40C` | -40 °C | 0 | 0.0016 | 0 | < 0.001 | 100.0000 |
| `evt_exa_1` | `ff_3p60V_m40C` | -40 °C | 0 | 0.0017 | 0 | 0.0017 | 100.0000 |
| `evt_axa3_1` | `tt_3p30V_27C` | -40 °C | 0 | < 0.001 | 0 | < 0.001 | 100.0000 |
| `evt_axa3_1` | `tt_3p30V_27C` | 27 °C | 0 | < 0.001 | 0 | 0.0022 | 100.0000 |
| `evt_axa3_1` | `tt_3p30V_27C` | 125 °C | 0 | 0.29 | 0 | 0.3 | 100.0000 |
| `evt_axa3_1` | `ss_3p00V_125C` | -40 °C | 0 | < 0.001 | 0 | < 0.001 | 100.0000 |
| `evt_axa3_1` | `ss_3p00V_125C` | 27 °C | 0 | < 0.001 | 0 | < 0.001 | 100.0000 |
| `evt_axa3_1` | `ss_3p00V_125C` | 125 °C | 0 | 0.13 | 0 | 0.14 | 100.0000 |
| `evt_axa3_1` | `tt_3p30V_m40C` | -40 °C | 0 | < 0.001 | 0 | < 0.001 | 100.0000 |
| `evt_axa3_1` | `tt_3p30V_125C` | 125 °C | 0 | 0.29 | 0 | 0.3 | 100.0000 |
| `evt_axa3_1` | `ss_3p00V_m40C` | -40 °C | 0 | < 0.001 | 0 | < 0.001 | 100.0000 |
| `evt_axa3_1` | `ff_3p60V_m40C` | -40 °C | 0 | 0.0018 | 0 | 0.0025 | 100.0000 |

All four adders are static CMOS, so every output settles within microvolts of its rail long before the sample. The EMA's CO has the worst high and low, 9 µV below VDD and 8.7 µV above ground at `ss_3p00V_125C` and 125 °C. The levels follow leakage, so the hot runs are the worst. The rows at `tt_3p30V_m40C`, `tt_3p30V_125C` and `ss_3p00V_m40C` repeat the CI runs at the same process, supply and temperature, and agree with them to every printed digit.

The EXA and AXA3 rows are from `taskset -c 6,7 signoff run CONFIG --only spec -j 2` on two copies of the configurations, each including the same limits and `signoff/evertemp-library.toml`, on commit 35927ab with the bench entries of commit 1d40b41 (2026-12-20, two cores). Every row of the two cells passed, mismatch rows included, in both runs, and both ended in SIGNOFF FAIL only because the four pending rows of these specification rows had nothing left to fail. Those rows have since left `signoff/pending`. Both cells end in restoring inverters, so their outputs reach the rails as the static adders do. Every high reads exactly VDD to the seven printed digits, and the highest low is EXA's S, 13 µV above ground at `ss_3p00V_125C` and 125 °C, a swing of 99.9996 %. As for the other adders, the `make corners` rows agree with the CI runs of the same process, supply and temperature to every printed digit.

### Probes for the sampled rows

A restored output reaches its rail in every mismatch sample, so its swing prints one value over all of them, and signoff refuses a sampled row in which nothing moves. The bench of a sampled row therefore also prints a figure that mismatch moves. `--probe NODE=FUNCTION` samples a node inside the cell, such as the restoring stage's input, at the same times as the outputs, with its expected level from the Liberty function given. Where the node stops short of a rail, as behind an NMOS pass network, the bench prints its lowest high and highest low (`NODE_high` and `NODE_low`). A restorer with a keeper pulls its input to the rail as well, and then the bench prints the walk's slowest delay (`slowest_delay_ns`) in place of the node's levels.

A node is railed when its lowest high is within 1 % of the supply below VDD and its highest low within 1 % above ground. A static stage or a keeper holds a node within microvolts of its rail (the outputs in the table above are within 9 µV), while a pass node stops about a threshold short, so the margin lies far from both.

The delay of a change runs from the first of its changing inputs to cross half the supply to the last crossing of each output that the change moves, both taken before the next change, so a glitch ahead of the real edge is not counted. The inputs here are the cell's pins behind the drivers. An output that does not cross in time stops the bench with an error. `delays.csv` in the run folder lists every timed change, and `slowest_delay_ns` is the largest delay in it. A deck with probes writes the pins' waveforms and runs with `reltol=1e-4 trtol=1`, because at ngspice's default tolerances the delay's error is larger than the spread that mismatch gives it. On commit 01e8fd5 (2026-12-20, one core by `taskset -c 7`), the EMA schematic at tt and 27 °C with the probe on `con` gave a slowest delay (change 24, S rising) of 0.5916 ns at the defaults in 5.4 s, 0.5702 ns at these tolerances in 17.5 s and 0.5691 ns at the characteriser's in 34.4 s. The same walk without a probe took 6.2 s, so a probe roughly triples the run time.

The tests use two stand-in cells in which an NMOS passes A to an inner node `n` and an `evt_inv_1` restores it, one with a weak PMOS keeper and one without. With the kit's `mos_tt_mismatch` section and seeds 1 and 2 (`.options seed=N` in the header), the kept cell printed a swing of 99.9999998 % both times and slowest delays of 0.3232 and 0.3178 ns, and the cell without a keeper printed `n_high` at 2.3911 and 2.4045 V. The stand-in's two delays agree within 1 % with those that ngspice's own `.measure` gives on a deck written by hand at the characteriser's tolerances.

EXA and AXA3 probe the three pass nodes that feed an inverter. `xnor` is the XNOR of A and B, which the inverter to `x` reads and the keeper holds at VDD, `con` is the complement of CO and `sn` the complement of S. A command bench gets the extracted netlist without signoff's renaming of inner nodes, so each probe names its node as Magic's extraction does. The functions are `!(A^B)` for `xnor`, `!((A&B)+(CI&(A^B)))` for `con`, and `!(A^B^CI)` for EXA's `sn` or `!(CI&!(A^B))` for AXA3's. In every run of the table above and in every mismatch sample all three nodes were railed, so both benches printed the slowest delay and no probe levels. The farthest from its rail was EXA's `sn`, 1.7 mV below VDD at `ss_3p00V_125C` and 125 °C, against a margin of 30 mV at that supply.

The sampled rows run at the typical corner with the kit's mismatch sections and seeds 1 to 30. The slowest delays in the CI run of the table above were:

| Cell | Temperature | Without mismatch (ns) | Fastest sample (ns) | Slowest sample (ns) | Standard deviation (ps) | Lowest swing of the samples (%) |
| --- | --- | --- | --- | --- | --- | --- |
| `evt_exa_1` | -40 °C | 0.7880 | 0.7771 | 0.8069 | 5.6 | 100 in every sample |
| `evt_exa_1` | 125 °C | 1.1359 | 1.1154 | 1.1651 | 9.8 | 99.9999787 |
| `evt_axa3_1` | -40 °C | 0.7291 | 0.7183 | 0.7391 | 4.9 | 100 in every sample |
| `evt_axa3_1` | 125 °C | 1.0515 | 1.0316 | 1.0692 | 8.6 | 99.9999888 |

The swing moves by less than 0.00001 % at 125 °C and not at all at -40 °C, so the delay is the figure that shows mismatch acting. In the `make corners` configuration signoff samples these rows at `tt_3p30V_m40C` alone, not at `tt_3p30V_125C`, and its 30 samples repeat the CI samples at -40 °C to every printed digit. Mismatch at 125 °C is therefore sampled by the CI configuration only.

## Level

The tie cells' rows (`level_tiehi` and `level_tielo`) are measured by `benches/level`, which signoff runs as a [[bench]] command of `signoff/evertemp-library.toml` on the extracted cell, at the same corners and temperatures as the swing rows.

The bench is one transient from a power-up. VDD ramps linearly from 0 V to the corner's supply in 10 µs, and a current source loads the output from the start, drawing current from HI to ground or pushing it from ground into LO. The load is 10 µA times V(VDD) over the corner's supply, so it is exactly 10 µA once VDD is up, and it pulls the output towards the wrong rail for the whole ramp, so a tie that could settle in the wrong state would show it as a low figure. A fixed 10 µA from the start would drive the output tens of volts beyond its rail while VDD is near 0 V (-28 V for HI at tt and 27 °C, in a first version of the bench), where the kit's junction models break down. The level is read 10 µs after the ramp ends, and ngspice integrates with gear and a longest step of 10 ns. If the output moves by more than 0.01 % of VDD over the last 5 µs, the bench stops with an error instead of printing a level.

The output pin and its rail come from the output's function in `lib/evt_hv_tt_3p30V_27C.lib`, which is "1" for `evt_tiehi` and "0" for `evt_tielo`. A cell with inputs or more than one output, or whose function is not a constant, stops the bench. For a constant 1 the figure `level_pct` is the level as a share of the supply, and for a constant 0 it is VDD less the level as a share of the supply. The bench also prints the level in volts and the supply. A missing header or netlist, a failed ngspice run and a missing or garbled measure stop it with an error, and it prints no figure.

The levels below are from the same two runs of commit 1e2a797 as the swing table. The bench's load then was a fixed 10 µA from the start. With the load that follows the supply up, the same two commands on commit 6ab79ce (2026-12-20, two cores) gave every level below to the printed digit. The distance from the rail is HI's drop below VDD or LO's rise above ground.

| Cell | Corner | Temperature | VDD (V) | Output (V) | Distance from its rail (mV) | Level (%) |
| --- | --- | --- | --- | --- | --- | --- |
| `evt_tiehi` | `tt_3p30V_27C` | -40 °C | 3.3 | 3.2644 | 35.56 | 98.92 |
| `evt_tiehi` | `tt_3p30V_27C` | 27 °C | 3.3 | 3.2591 | 40.95 | 98.76 |
| `evt_tiehi` | `tt_3p30V_27C` | 125 °C | 3.3 | 3.2504 | 49.58 | 98.50 |
| `evt_tiehi` | `ss_3p00V_125C` | -40 °C | 3 | 2.9503 | 49.71 | 98.34 |
| `evt_tiehi` | `ss_3p00V_125C` | 27 °C | 3 | 2.9433 | 56.66 | 98.11 |
| `evt_tiehi` | `ss_3p00V_125C` | 125 °C | 3 | 2.9324 | 67.59 | 97.75 |
| `evt_tiehi` | `tt_3p30V_m40C` | -40 °C | 3.3 | 3.2644 | 35.56 | 98.92 |
| `evt_tiehi` | `tt_3p30V_125C` | 125 °C | 3.3 | 3.2504 | 49.58 | 98.50 |
| `evt_tiehi` | `ss_3p00V_m40C` | -40 °C | 3 | 2.9503 | 49.71 | 98.34 |
| `evt_tiehi` | `ff_3p60V_m40C` | -40 °C | 3.6 | 3.5731 | 26.87 | 99.25 |
| `evt_tielo` | `tt_3p30V_27C` | -40 °C | 3.3 | 0.0294 | 29.38 | 99.11 |
| `evt_tielo` | `tt_3p30V_27C` | 27 °C | 3.3 | 0.0372 | 37.25 | 98.87 |
| `evt_tielo` | `tt_3p30V_27C` | 125 °C | 3.3 | 0.0504 | 50.37 | 98.47 |
| `evt_tielo` | `ss_3p00V_125C` | -40 °C | 3 | 0.0327 | 32.69 | 98.91 |
| `evt_tielo` | `ss_3p00V_125C` | 27 °C | 3 | 0.0421 | 42.09 | 98.60 |
| `evt_tielo` | `ss_3p00V_125C` | 125 °C | 3 | 0.0577 | 57.72 | 98.08 |
| `evt_tielo` | `tt_3p30V_m40C` | -40 °C | 3.3 | 0.0294 | 29.38 | 99.11 |
| `evt_tielo` | `tt_3p30V_125C` | 125 °C | 3.3 | 0.0504 | 50.37 | 98.47 |
| `evt_tielo` | `ss_3p00V_m40C` | -40 °C | 3 | 0.0327 | 32.69 | 98.91 |
| `evt_tielo` | `ff_3p60V_m40C` | -40 °C | 3.6 | 0.0264 | 26.45 | 99.27 |

Under 10 µA the output transistor of each tie is in its linear region, so the distance from the rail is the load times its on-resistance, 41.0 mV for HI and 37.2 mV for LO at tt and 27 °C (about 4.1 kΩ and 3.7 kΩ). The on-resistance rises with temperature and falls with supply, so the worst levels are at `ss_3p00V_125C` and 125 °C, where HI is 67.6 mV below VDD (97.75 %) and LO 57.7 mV above ground (98.08 %). The rows allow 5 % of VDD, 150 mV at 3.0 V. As for the swing, the three `make corners` rows that repeat a CI process, supply and temperature agree with the CI runs to every printed digit.
