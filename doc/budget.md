# Budget

CI must finish within 60 minutes on a two-core machine. The figures below are measured, and each names its run. The whole of `.ci/run` took 3756 s (63 minutes) on a clean clone of commit e990e41 pinned to two cores (`taskset -c 0,1`, empty HOME, 2026-12-20, beside a second CI run on the other six cores), the first with EXA, AXA3 and the three-chain block, and the table takes its stage times from that run unless it names another. The run before, of commit eb351c9 without them, took 1475 s. The run is 156 s over the 60 minutes, and the row `library:budget:ci_two_cores` stands on `signoff/pending` until it fits again.

| Stage | Budget on two cores | Measured | Run |
| --- | --- | --- | --- |
| set-up in `.ci/run` | 3 min | 0.05 s with every package present (apt-get and pip are not called); 75 s where Debian's python3 refuses pip and apt-get installs python3-pytest and python3-matplotlib | the package check of `.ci/run`, 2026-12-19, 8 cores; the fallback on 2026-12-20, its set-up part alone with `/usr/bin/python3` first on the PATH |
| synthesise every cell | 4 min | 61 s for the fourteen cells, one after another | the two-core CI run |
| extract and characterise both corners | 14 min | 7 s extraction and 1019 s characterisation | the two-core CI run |
| route the block and run its exhaustive vectors | 8 min | 55 s block flow with its SPEF, stream and extraction, 1033 s exhaustive runs with the path and energy checks | the two-core CI run |
| compare with the kit's cells | 1 min, taken from the reserve | 65 s, kit extraction included | the two-core CI run |
| unit tests and study | 2 min | 319 s (222 tcltest and 1023 pytest cases, two of them listed misses), study under 1 s | the two-core CI run |
| `signoff run` without faults | 12 min | 1075 s, the spec rows included | the two-core CI run, its 1193 s less the 118 s of the faults check |
| spec rows | 6 min | 1073 s for the spec check, beside signoff's other checks | the two-core CI run |
| faults | 7 min | 118 s for the three faults | the two-core CI run |
| reserve | 3 min, the plan's 4 less the comparison's minute | none left, see below | the two-core CI run |

Four stages are over their lines, and together they take the whole run past its hour. The spec check takes 1073 s against 6 minutes, because the mismatch rows of EXA and AXA3 run 120 transients with probes, and a probe writes waveforms at tighter tolerances (section "Specification rows"). The block stage takes 1088 s against 8 minutes, because chain 3 brings the extraction to 324 devices and the period to 6 ns. The characterisation takes 1019 s against 14 minutes, because EXA and AXA3 add two large cells and every transient now runs until its supply energy has settled. The unit tests take 319 s against 2 minutes. The levers the plan names for these are not built yet: the exhaustive run split into sections that share only the block's inputs (measured for the compressors, and chain 3 would be a section of 512 vectors on its own), and probes only where a row samples. Until one of them lands, the next cells must not be added.

In the run of 1ade78b the synthesiser's tcltest cases took about 40 of the unit tests' 82 s. Most of it is `tests/synth/checks.test`, which draws every built cell twice without Magic (once with the kit's rules and once with TGO.c lowered), and the EMA's routing takes about 9 s of each drawing.

## The block

`make block` runs OpenROAD once, on one core. In the two-core CI run of commit 155812b the flow took 51 s, most of it in detailed routing, and KLayout's stream and Magic's extraction took 0.4 s and 0.8 s on 8 cores (`make build/block/ripple4.gds` and `make build/block/ripple4.spice` alone, same commit).

`make exhaustive` runs Icarus Verilog first and then the two ngspice corners as two workers, one thread each. In the two-core CI runs the runs took:

| Run | Commit 155812b | Commit f2ec32e | Commit 1ade78b |
| --- | --- | --- | --- |
| Icarus Verilog, 512 vectors | under 0.1 s | under 0.1 s | under 0.1 s |
| ngspice tt_3p30V_27C, 512 vectors at 2.5 ns | 336 s | 356 s | 407 s |
| ngspice ss_3p00V_125C, 512 vectors at 2.5 ns | 307 s | 327 s | 377 s |
| the whole of `make exhaustive`, with the path comparison | 342 s | 361 s | 412 s |

Neither the block nor the exhaustive run changed between the first two commits. On 1ade78b the tap's substrate tie is taller and has one more contact, and the block's extraction differs from that of f2ec32e only in a few capacitances in their fifth digit, with the same 84 devices. The ngspice time moves with the machine's other load. The tt run of the unchanged commit 5413b15 took 366 s and, in a second run beside other jobs, 585 s on 8 cores on 2026-12-20. With the figures of 1ade78b the stage takes 7.7 of its 8 minutes. The ngspice time hardly depends on the maximum step, because most steps fall on the input edges. The slow corner took 320 s with a 0.5 ns maximum step and 323 s with 0.25 ns, each on a core of its own (`taskset`, commit 155812b, the step set by a script that imports the module, 2026-12-19), against 307 s with the 0.1 ns that the run uses.

The energy comparison adds an OpenROAD run of RCX on the routed database and one OpenSTA run, 0.5 s together, and the Icarus run now writes its VCD in the same under 0.1 s. The charge of the VDD source is measured inside the tt transient, once the transient has finished, so the stage needs no second 512-vector run. On commit 39472ec the whole of `make exhaustive` took 391 s on two cores of the shared 8-core machine (`taskset -c 5,6`, 2026-12-20), with 383 s for tt and 355 s for ss, and an earlier run of the same decks, before the commit, took 419 s. That is within the spread of the runs above, and the stage stays under its 8 minutes.

The two-chain ripple4 adds chain 2, four inverters, ten buffers and the tie cells, which bring the extraction from 84 to 226 devices, and its longest path on the slow Liberty (2.513 ns, B[0] to D[4]) brings the vector period from 2.5 ns to 5.5 ns. On commit 6323312 (2026-12-20, `taskset -c 0-2 make exhaustive` on the shared 8-core machine) the whole of `make exhaustive` took 2264 s, with 2243 s for tt and 2030 s for ss as two workers side by side, under 0.1 s for Icarus and 0.5 s for the energy comparison. The block flow took 61 s on commit be393f6 (same day, same cores). That is about 38 minutes against the stage's 8. The 512-vector runs now take ngspice's default `trtol` of 7 in place of signoff's 0.15, which gave the same results at a third of the time (705 s at tt and 771 s at ss, each on a core of its own beside other jobs, 2026-12-20). The document "ripple4" gives the comparison under Run time.

The three-chain ripple4 adds chain 3, two EXAs and two AXA3s without buffers, which bring the extraction from 226 to 324 devices, and its longest path on the slow Liberty (2.971 ns, A[0] to E[3], on the Liberty characterised with the supply energy settled) brings the vector period from 5.5 ns to 6 ns. On commit fb27c5d (2026-12-20, `taskset -c 4-7 make exhaustive` on the shared 8-core machine, beside other jobs' ngspice runs) the whole of `make exhaustive` took 744 s, with 703 s for tt and 631 s for ss as two workers side by side, 0.1 s for Icarus and 0.4 s for the energy comparison. The block flow took 61 s on the sources of commit 4a43312 (same day, same cores), with six rows of 128 sites in place of four. The two-chain block took 506 s a corner in the `.ci/run` of commit cfc63ba on 8 cores, so chain 3 costs about 1.4 times (703 against 506 s at tt). Scaled by the same factor, the 644 s of the two-core CI run above would become about 900 s, and the block stage would stand about 8 minutes over its 8 in place of 4. We have not measured it in a two-core CI run.

## Specification rows

The plan gives the spec rows 6 minutes on two cores, within the 12 minutes of `signoff run`. On commit 01d1afb (2026-12-20) `taskset -c 0,1 signoff run signoff/evertemp.toml --only spec` took 36.5 s, 35 s of it in the spec check, for the twelve runs of `swing_ema` and `swing_ama2` (two corners at three temperatures each). That is 66 s of processor time, about 5.5 s a run, nearly all of it ngspice's transient over the 56 changes. The same rows of `signoff/evertemp-corners.toml` took 17 s on three cores (`-j 3`, same commit and day).

The rows still to come will need 24 more runs of the same kind for SMA, AMA1, EXA and AXA3 at the CI corners, 120 for the two mismatch rows (30 samples at -40 and at 125 °C each) and a few short ones for the tie cells. At 5.5 s a run that is about 7 minutes on two cores, over the plan's 6, and the mismatch rows are most of it. We will measure again when EXA lands. The longest time step is the one setting of the bench that moves the cost without changing the walk. With 0.5 ns in place of 0.2 ns the EMA's transient took 2.9 s against 3.4 s (the deck of the run above with only its .tran changed, one core, same day), and the levels moved by well under a millivolt.

The tests in `tests/swing/` (61 cases, seven of them ngspice runs) took 17.5 s on two cores (`taskset -c 0,1`, same commit and day).

With the SMA and AMA1 swing rows and the two level rows, `taskset -c 0,1 signoff run signoff/evertemp.toml --only spec -j 2` took 65 s on commit 1e2a797 (2026-12-20), all but 1 s of it in the spec check, for 36 runs. ngspice took 3.5 to 5.2 s for a swing run (the EMA's the longest) and about 0.5 s for a level run, whose circuit is three transistors and one load. The same rows of `signoff/evertemp-corners.toml` took 46 s on the same two cores (`-j 2`). The tests in `tests/level/` (47 cases, seven of them ngspice runs) took 2.2 s on two cores (`taskset -c 0,1`, same commit and day).

With EXA and AXA3, `taskset -c 6,7 signoff run --only spec -j 2` on a copy of `signoff/evertemp.toml` took 1050 s on commit 35927ab with the bench entries of commit 1d40b41 (2026-12-20, two cores of the shared 8-core machine beside other jobs), 1049 s of it in the spec check and 1716 s of processor time, for 168 runs. Of these, 132 are EXA's and AXA3's, 66 a cell, of which six are at the three temperatures of the two corners and 60 are the mismatch row's (30 samples at -40 and at 125 °C). Their probes make every one of these runs write the pins' waveforms at the tighter tolerances, so it costs about 12 s of processor time against the 5.5 s of the estimate above. Outside signoff, EXA's run at tt and 27 °C took 10.0 s with its probes and 3.4 s without (one core each, same day). The spec rows therefore take 17.5 minutes against their 6, and the spec check alone is longer than the 12 minutes of the whole `signoff run` without faults. The plan's 7 minutes did not count the probes. The same rows of `signoff/evertemp-corners.toml` took 395 s on the same two cores, 394 s of it in the spec check and 768 s of processor time, for 92 runs, because signoff samples its mismatch rows at `tt_3p30V_m40C` alone.

## Synthesis per cell

One Magic process pinned to one core (`taskset -c 0`), wall time of the whole run including Magic's start-up, commit 7aa039a, 2026-12-19.

| Cell | Time |
| --- | --- |
| `evt_inv_1` | 0.42 s |
| `evt_tap` | 0.35 s |
| `evt_fill_4` | 0.37 s |
| `evt_ama2_1` | 2.06 s |
| `evt_ema_1` | 4.81 s |

The same measure on commit d4e67df (2026-12-20, `taskset -c 7`, while other jobs ran on the other cores) for the cells added since:

| Cell | Time | Router rounds |
| --- | --- | --- |
| `evt_buf_1` | 1.03 s | 4 |
| `evt_tiehi` | 0.85 s | 1 |
| `evt_tielo` | 0.92 s | 1 |
| `evt_ama1_1` | 3.27 s | 6 |
| `evt_sma_1` | 8.78 s | 6 |

The EMA is well under the 60 s we allow it on one core. Most of its time is the router, which finished in 6 rounds. SMA takes longer than the EMA's 4.81 s of the older run with fewer devices. We have not measured the EMA again beside the same load, so the two figures are not a fair comparison.

## Placement search

The placement search counts one step for every partial column order it extends, and it stops after 20,000 steps with the best order found by then. Its cost is 1000 for each diffusion break plus the spans of the nets in columns. The steps of each built cell at that limit are the ones its synthesis line gives. For the two stopped searches the table adds a longer search, made by sourcing the synthesiser's stages into tclsh and calling `place::search` with `place::step_limit` raised to 2,000,000. These runs were on commit 427a730 (2026-12-20), one process a core on the shared 8-core machine beside other jobs, not pinned.

| Cell | Devices | Columns | Steps at the limit | Cost | Longer search |
| --- | --- | --- | --- | --- | --- |
| `evt_inv_1` | 2 | 1 | 2, complete | 0 | |
| `evt_tiehi`, `evt_tielo` | 3 | 2 | 8, complete | 2 | |
| `evt_buf_1` | 4 | 3 | 51, complete | 3 | |
| `evt_ama1_1` | 12 | 6 | 7,993, complete | 1008 | |
| `evt_ama2_1` | 12 | 6 | 18,689, complete | 2007 | |
| `evt_sma_1` | 18 | 9 | 20,000, stopped | 2029 | complete in 242,038 steps, cost 2027 |
| `evt_ema_1` | 28 | 14 | 20,000, stopped | 1058 | stopped at 2,000,000 steps after 879 s, cost 1056 |

Both stopped cells keep their breaks in the longer search and shorten their net spans by only 2 columns, so their layouts lose little by the limit. AMA2 uses 93 % of it. Chains of inverters, one column each, show the growth more cleanly (same commit, day and machine, the limit raised to 4,000,000).

| Inverters | Devices | Steps of a complete search | Breaks, complete | Breaks at the 20,000 limit |
| --- | --- | --- | --- | --- |
| 2 | 4 | 11 | 0 | 0 |
| 3 | 6 | 112 | 1 | 1 |
| 4 | 8 | 593 | 1 | 1 |
| 5 | 10 | 6,664 | 2 | 2 |
| 6 | 12 | 38,455 | 2 | 2 |
| 7 | 14 | 569,399 | 3 | 3 |
| 8 | 16 | 3,494,888 | 3 | 5 |

A complete search grows by a factor of 5 to 15 for each column added, so it fits in the limit only for the smallest cells, chains of up to 5 inverters and the 6 columns of AMA1 and AMA2. Beyond 7 columns the stopped search leaves more breaks than needed. The chain of 8 keeps 5 where the complete search finds 3, and the chains of 9 and 10 keep 6 and 7 where 4 are possible (an inverter shares a diffusion with at most one neighbour, so n inverters need at least ⌈n/2⌉ − 1 breaks). In chains of 20 to 100 inverters the last improvement came within the first 450 steps, so the search kept the first orders it completed. The next release's compressors have about twice the EMA's 28 devices, roughly 28 columns, and the EMA's 14 columns did not finish in 2,000,000 steps, so at compressor size the 20,000 steps cover only a small corner of the orders. The steps cost time as well. In Magic on the same commit the EMA's placement took 8.8 s and its routing 1.2 s of a 16 s run, and SMA's 6.8 s and 0.5 s (stages timed inside one Magic process a cell, same machine and day).

## Runs that can't succeed

A chain of inverters shows where a run that can't succeed spends its time. Before the width bound (commit 97433e8, tclsh with the synthesiser's stages, same machine, 2026-12-20) the placement search took 3.6 to 4.5 s at every chain length, and the router took the rest. Its rounds grow with the cell's width, because each net's search covers more of a wider grid.

| Inverters | Devices | Sites | Node expansions a round | Time a round | Outcome |
| --- | --- | --- | --- | --- | --- |
| 10 | 20 | 36 | 4,800 to 9,000 | 0.17 to 0.62 s | nets still share nodes after 40 rounds, 11 s of routing |
| 20 | 40 | 76 | 30,000 to 43,000 | 1.2 to 3.2 s | nets still share nodes after 40 rounds, 82 s of routing |
| 40 | 80 | 156 | 145,000 to 184,000 | 10.5 to 11.8 s | stopped by hand after 3 rounds |
| 100 | 200 | 396 | 1.0 to 1.3 million | 63 s and 89 s | stopped by hand after 2 rounds, about an hour for 40 rounds at that rate |

The EMA's routing, for comparison, took 3,100 to 4,300 node expansions a round and 1.1 s for its 6 rounds in the same run. The run now stops on a cell wider than the 71 sites between two taps before routing. On commit 427a730 (Magic, same machine, 2026-12-20) the chain of 20 stopped on its 76 sites in 3.8 s and the chain of 100 on its 396 sites in 3.8 s. A cell within the width can still fail in the router, and the round limit bounds it. The chain of 18 inverters (36 devices, 68 sites) failed after 40 rounds in 65 s, the longest such run we have measured.

## Faults

Each fault rebuilds only its own cell. The relaxed-spacing fault rebuilds `evt_inv_1` with the copied tech file, and signoff then runs drc on the copy. The AMA2 fault and the EXA restorer cut each patch their cell's netlist and rebuild and extract that cell alone, and signoff then runs logic on the copy. Signoff also runs drc and logic once on a clean copy, which each fault's items are compared with. Every build includes a 1 s wait that keeps the file times apart.

The three faults took 171 s of wall time in `signoff run --only faults -j 2` on commit 7cd261d (2026-12-20, 2 cores of the 8, beside other jobs). The configuration was `signoff/evertemp.toml` with the EXA fault's entry, run from an uncommitted copy so that its output folder was its own. Signoff ran two of these steps at a time, after about 11 s spent copying the project.

| Step | Build | Check |
| --- | --- | --- |
| relaxed spacing | 2.1 s | drc, 32 s |
| AMA2 with A and CI swapped | 8.5 s | logic, 45 s |
| EXA restorer cut | 13.5 s | logic, 50 s |
| clean copy | none | drc 26 s, logic 53 s |

The line "faults" in the table above is from the two-core CI run of commit 7ff6928, before EXA was built.

## Characterisation per cell

One characteriser process with one worker (`--jobs 1`) pinned to a core of its own (`taskset`), each cell alone, on commit 2a765c3, 2026-12-20, while other jobs ran on the other cores of the machine. The time is the whole run, nearly all of it in ngspice. Every side state in which an input moves an output is swept over the whole 5 × 5 table.

| Cell | Corner | Transients | Time |
| --- | --- | --- | --- |
| `evt_inv_1` | tt 3.3 V 27 °C | 50 | 1.6 s |
| `evt_inv_1` | ss 3.0 V 125 °C | 50 | 1.4 s |
| `evt_ama2_1` | tt 3.3 V 27 °C | 440 | 47 s |
| `evt_ama2_1` | ss 3.0 V 125 °C | 440 | 34 s |
| `evt_ema_1` | tt 3.3 V 27 °C | 600 | 165 s |
| `evt_ema_1` | ss 3.0 V 125 °C | 600 | 149 s |

The cells added since, measured the same way on commit d4e67df (2026-12-20, `taskset -c 7`, while other jobs ran on the other cores). A tie cell runs only its leakage operating point.

| Cell | Corner | Transients | Time |
| --- | --- | --- | --- |
| `evt_buf_1` | tt 3.3 V 27 °C | 50 | 3.8 s |
| `evt_buf_1` | ss 3.0 V 125 °C | 50 | 3.6 s |
| `evt_tiehi` | tt 3.3 V 27 °C | 0 | 0.4 s |
| `evt_tiehi` | ss 3.0 V 125 °C | 0 | 0.4 s |
| `evt_tielo` | tt 3.3 V 27 °C | 0 | 0.4 s |
| `evt_tielo` | ss 3.0 V 125 °C | 0 | 0.4 s |
| `evt_ama1_1` | tt 3.3 V 27 °C | 320 | 41 s |
| `evt_ama1_1` | ss 3.0 V 125 °C | 320 | 42 s |
| `evt_sma_1` | tt 3.3 V 27 °C | 480 | 109 s |
| `evt_sma_1` | ss 3.0 V 125 °C | 480 | 92 s |

The tap and fill cells are only read for their area. The three cells take 398 s of one core for both corners. On commit f26a972, when only the slowest states were swept (446 transients for the EMA and 280 or 302 for AMA2), the same runs took 390 s, and 7 × 7 tables took 1.7 times as long, so the library keeps 5 × 5 tables. The EMA's 600 transients took about as long as its 446 did then. We have not measured why, and the machine's other load differed between the two runs. The buffer, the tie cells, SMA and AMA1 added 293 s of one core for both corners, against the 800 s we allowed the six cells still to come then, so the characterisation of the ten logic cells takes about 690 s of one core, near 6 minutes on two cores against the stage's 14. EXA and AXA3 remain.

## The comparison and the corners

`make compare` extracts the five kit cells (about 2 s) and runs 55 ngspice jobs, one static-level run and six transient runs for each of our six adders and `ref_adder`, and one static-level run and two transient runs for each of the two buffers, with as many workers as the cores the process may use. On commit fc22be1 it took 96 s on two cores (`taskset -c 6,7`, 2026-12-20, beside other jobs), 91 s of it in the driver. That is more than the comparison's 1 minute in the table above, and we have no time from the two-core CI run with EXA and AXA3 yet. With the 21 jobs of the first three adders it took 34 s in the two-core CI run of commit f2ec32e and 12 s on 8 cores (commit 275b79d). Each new adder adds seven jobs.

`make corners` is not part of CI. On commit d920836 with 8 cores it took 186 s: 100 s to characterise the four corners, 39 s for `signoff run signoff/evertemp-corners.toml`, and the rest to extract the cells and build the block.
