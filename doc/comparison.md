# Comparison with the kit's cells

We measure every adder of the library beside a full adder built from the kit's own 1.2 V cells, and our buffer beside the kit's `sg13g2_buf_1`, on one bench and with one set of measurements. Our tie cells are compared with the kit's by area alone. The two sides do not run under the same conditions. Ours run at 3.3 V and 27 °C on the thick-oxide devices `sg13_hv_nmos` and `sg13_hv_pmos`, and the kit's cells run at 1.2 V and 25 °C on the thin-oxide devices `sg13_lv_nmos` and `sg13_lv_pmos`, the corner of the kit's typical Liberty `sg13g2_stdcell_typ_1p20V_25C`. The figures therefore say what our 3.3 V cells cost against the 1.2 V cells they stand in for, and not how two designs compare on one process option.

The kit's adder is exact. Of our adders the EMA and EXA are exact. SMA, AMA1, AMA2 and AXA3 are approximate, and each gives a wrong sum or carry on two or three of the eight input vectors. Every table below carries a Logic column that says which.

## The reference adder

The kit on this machine has no `sg13g2_fa_1`, so the reference adder `ref_adder` (in `benches/compare/ref_adder.spice`) is written by hand from four kit cells.

| Instance | Cell | Output | Inputs |
| --- | --- | --- | --- |
| `xp` | `sg13g2_xor2_1` | P = A ^ B | A, B |
| `xg` | `sg13g2_and2_1` | G = A & B | A, B |
| `xs` | `sg13g2_xor2_1` | S = P ^ CI | P, CI |
| `xco` | `sg13g2_a21o_1` | CO = (P & CI) \| G | A1 = P, A2 = CI, B1 = G |

Each of the four cells is simulated on the netlist that `signoff extract` writes for it, with its own wire capacitance. The wires between the four cells are ideal, because there is no layout of the adder as a whole, so the kit's figures leave out the capacitance of three short nets. The area of `ref_adder` is the sum of the four cells' SIZE in the kit's LEF.

## The buffer and the tie cells

`evt_buf_1` runs on the same bench as the adders, against `sg13g2_buf_1` on its own extracted netlist. A cell with one input has no side state, so each buffer gets two transitions, A rising and A falling, and two static vectors.

A tie cell has no input to drive and no output edge to time, so delay, energy and swing do not apply to it. `evt_tiehi` and `evt_tielo` are compared with `sg13g2_tiehi` and `sg13g2_tielo` by the SIZE in each side's LEF, and none of the four is simulated here.

## The bench

Every input of the cell under test is driven by an inverter of its own side, whose input is a straight rail-to-rail ramp of 100 ps on both sides. Every output carries four more inverters of the same side. The edge that reaches the cell's pin is then the edge a gate of that side would give it, so a heavy input such as the EMA's (18.9 fF) gets a slower edge, just as it would in a circuit. Delay is measured from the cell's own pin, so the driver's delay is not counted.

| Item | Ours | Kit |
| --- | --- | --- |
| models | `cornerMOShv.lib`, section `mos_tt` | `cornerMOSlv.lib`, section `mos_tt` |
| supply and temperature | 3.3 V, 27 °C (`tt_3p30V_27C`) | 1.2 V, 25 °C |
| netlists | `build/extracted/` from `make extract` | `build/compare/extracted/` from `signoff extract` into its own folders |
| driver and load | `evt_inv_1` | `sg13g2_inv_1` |

Drivers, cell and loads have separate supply sources, so the energy of a transition is drawn from the cell's supply alone. It includes the charge the cell puts on its loads when an output rises. Both sides load their models through the `.spiceinit` of the characteriser's run folders, whose `psp103.osdi` serves the thin-oxide devices as well as the thick ones.

## Measurement

For every input, each of the four states of the other two inputs and both edges, one transient starts from the operating point and moves the driver's ramp. That gives 24 transitions an adder and 2 a buffer. The measurement thresholds and the transient tolerances are those of our characteriser.

| Item | Value |
| --- | --- |
| delay | 50 % of the cell's input pin to 50 % of every output that the function switches, at the output's last crossing |
| energy | the cell supply's energy over the transient, less its static level before and after the input's 50 % point |
| tolerances | `method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=VDD·1e-9`, adaptive step |
| window | ramp end + 3 ns, doubled at most three times until every output is within 1 % of VDD of its rail |
| start | every output must start within 10 % of VDD of the rail its function gives |
| static levels | an operating point with drivers and loads attached, for each input vector (eight for an adder, two for a buffer) |
| swing | the lowest high level less the highest low level of an output over those vectors |

The functions are the Liberty functions of our cells, and both buffers have X = A. A static level on the wrong side of VDD/2, an output that has not settled after the retries, a missing crossing, a missing or garbled ngspice output and a failed ngspice run each stop the run. The message names the cell, the input, its edge and the side state.

The energy of one edge can be negative where the input moves no output, for example AMA2's B with CI low (about -24 fJ on the rising edge and +24 fJ on the falling one). The driver's edge then moves charge through the input's gate and wire capacitance into or out of the cell's supply, and the two edges together come to about zero. The mean over the 24 transitions includes these edges. Of the 24 transitions, SMA has 6 that move no output, AMA1 has 14, AMA2 has 8 and AXA3 has 4, and the EMA, EXA and `ref_adder` have none. AXA3's four are A and B edges with the other two inputs low. CI then holds S low, but the input inverters, the XNOR core and its inverter still switch, so each of the four costs between 200 and 351 fJ.

## Exactness

An approximate adder differs from the exact one, S = A ^ B ^ CI and CO = (A & B) | (CI & (A ^ B)), on the vectors below. The driver works them out from our Liberty functions and prints them at the head of its report, and the Logic column of every table gives their count.

| Cell | Function | A B CI | Ours CO S | Exact CO S | Wrong |
| --- | --- | --- | --- | --- | --- |
| `evt_sma_1` | S = CI & !(A ^ B), CO = B \| (A & CI) | 010 | 1 0 | 0 1 | CO, S |
| `evt_sma_1` | | 100 | 0 0 | 0 1 | S |
| `evt_ama1_1` | S = !(B \| (A & CI)), CO = B \| (A & CI) | 000 | 0 1 | 0 0 | S |
| `evt_ama1_1` | | 010 | 1 0 | 0 1 | CO, S |
| `evt_ama1_1` | | 111 | 1 0 | 1 1 | S |
| `evt_ama2_1` | S = CI & (!A \| B), CO = A | 010 | 0 0 | 0 1 | S |
| `evt_ama2_1` | | 011 | 0 1 | 1 0 | CO, S |
| `evt_ama2_1` | | 100 | 1 0 | 0 1 | CO, S |
| `evt_axa3_1` | S = CI & !(A ^ B), CO = (A & B) \| (CI & (A ^ B)) | 010 | 0 0 | 0 1 | S |
| `evt_axa3_1` | | 100 | 0 0 | 0 1 | S |

These are the failing vectors of Table 2 in the approximation study ("Comparison of Full Adder Topologies for Approximate Computing", section 2). They are also what the extracted netlists do on the bench, because the static-level run simulates every vector of every cell and stops when a level lies on the wrong side of VDD/2 for the cell's own function. `ref_adder` passes the same run against the exact functions.

## Figures

All figures are from `make compare` on commit fc22be1, 2026-12-20, pinned to two cores (`taskset -c 6,7`), with 2 workers. The worktree held uncommitted edits of other work at the time, none of them to code that the bench runs, so the report's run line reads "fc22be1 with uncommitted changes". `build/compare/report.md` holds the same tables and every transition, and `build/compare/transitions.csv` holds every transition. An earlier run of the same bench code, whose report names commit 4fc33ca, gave the same CSV to every digit, and the figures of the four earlier adders, the buffer and `ref_adder` are those of the run on commit b112f25 to every printed digit.

Worst delay over every transition, for each output:

| Cell | Logic | Output | Ours (ps) | Kit cell | Kit (ps) | Ratio |
| --- | --- | --- | ---: | --- | ---: | ---: |
| `evt_ema_1` | exact | CO | 437.5 | `ref_adder` | 253.1 | 1.73 |
| `evt_ema_1` | exact | S | 514.4 | `ref_adder` | 265.3 | 1.94 |
| `evt_sma_1` | approximate, 2 of 8 vectors wrong | CO | 373.2 | `ref_adder` | 253.1 | 1.47 |
| `evt_sma_1` | approximate, 2 of 8 vectors wrong | S | 434.3 | `ref_adder` | 265.3 | 1.64 |
| `evt_ama1_1` | approximate, 3 of 8 vectors wrong | CO | 332.2 | `ref_adder` | 253.1 | 1.31 |
| `evt_ama1_1` | approximate, 3 of 8 vectors wrong | S | 377.7 | `ref_adder` | 265.3 | 1.42 |
| `evt_ama2_1` | approximate, 3 of 8 vectors wrong | CO | 228.4 | `ref_adder` | 253.1 | 0.90 |
| `evt_ama2_1` | approximate, 3 of 8 vectors wrong | S | 362.2 | `ref_adder` | 265.3 | 1.37 |
| `evt_exa_1` | exact | CO | 837.9 | `ref_adder` | 253.1 | 3.31 |
| `evt_exa_1` | exact | S | 917.2 | `ref_adder` | 265.3 | 3.46 |
| `evt_axa3_1` | approximate, 2 of 8 vectors wrong | CO | 771.7 | `ref_adder` | 253.1 | 3.05 |
| `evt_axa3_1` | approximate, 2 of 8 vectors wrong | S | 848.1 | `ref_adder` | 265.3 | 3.20 |
| `evt_buf_1` | exact | X | 177.4 | `sg13g2_buf_1` | 75.0 | 2.37 |

Energy per transition:

| Cell | Logic | Figure | Ours (fJ) | Kit cell | Kit (fJ) | Ratio |
| --- | --- | --- | ---: | --- | ---: | ---: |
| `evt_ema_1` | exact | mean of 24 transitions | 232.3 | `ref_adder` | 32.9 | 7.06 |
| `evt_ema_1` | exact | largest transition | 431.4 | `ref_adder` | 55.1 | 7.83 |
| `evt_sma_1` | approximate, 2 of 8 vectors wrong | mean of 24 transitions | 143.4 | `ref_adder` | 32.9 | 4.36 |
| `evt_sma_1` | approximate, 2 of 8 vectors wrong | largest transition | 338.5 | `ref_adder` | 55.1 | 6.14 |
| `evt_ama1_1` | approximate, 3 of 8 vectors wrong | mean of 24 transitions | 109.9 | `ref_adder` | 32.9 | 3.34 |
| `evt_ama1_1` | approximate, 3 of 8 vectors wrong | largest transition | 306.7 | `ref_adder` | 55.1 | 5.57 |
| `evt_ama2_1` | approximate, 3 of 8 vectors wrong | mean of 24 transitions | 94.6 | `ref_adder` | 32.9 | 2.88 |
| `evt_ama2_1` | approximate, 3 of 8 vectors wrong | largest transition | 269.5 | `ref_adder` | 55.1 | 4.89 |
| `evt_exa_1` | exact | mean of 24 transitions | 437.3 | `ref_adder` | 32.9 | 13.29 |
| `evt_exa_1` | exact | largest transition | 743.0 | `ref_adder` | 55.1 | 13.49 |
| `evt_axa3_1` | approximate, 2 of 8 vectors wrong | mean of 24 transitions | 318.7 | `ref_adder` | 32.9 | 9.68 |
| `evt_axa3_1` | approximate, 2 of 8 vectors wrong | largest transition | 681.2 | `ref_adder` | 55.1 | 12.36 |
| `evt_buf_1` | exact | mean of 2 transitions | 151.0 | `sg13g2_buf_1` | 14.8 | 10.21 |
| `evt_buf_1` | exact | largest transition | 203.5 | `sg13g2_buf_1` | 21.8 | 9.33 |

Output swing:

| Cell | Logic | Output | Ours (V) | Kit cell | Kit (V) | Ratio |
| --- | --- | --- | ---: | --- | ---: | ---: |
| `evt_ema_1` | exact | CO, S | 3.3000 | `ref_adder` | 1.2000 | 2.75 |
| `evt_sma_1` | approximate, 2 of 8 vectors wrong | CO, S | 3.3000 | `ref_adder` | 1.2000 | 2.75 |
| `evt_ama1_1` | approximate, 3 of 8 vectors wrong | CO, S | 3.3000 | `ref_adder` | 1.2000 | 2.75 |
| `evt_ama2_1` | approximate, 3 of 8 vectors wrong | CO, S | 3.3000 | `ref_adder` | 1.2000 | 2.75 |
| `evt_exa_1` | exact | CO, S | 3.3000 | `ref_adder` | 1.2000 | 2.75 |
| `evt_axa3_1` | approximate, 2 of 8 vectors wrong | CO, S | 3.3000 | `ref_adder` | 1.2000 | 2.75 |
| `evt_buf_1` | exact | X | 3.3000 | `sg13g2_buf_1` | 1.2000 | 2.75 |

Area:

| Cell | Logic | Ours (µm²) | Kit cell | Kit (µm²) | Ratio |
| --- | --- | ---: | --- | ---: | ---: |
| `evt_ema_1` | exact | 64.512 | `ref_adder` | 50.8032 | 1.27 |
| `evt_sma_1` | approximate, 2 of 8 vectors wrong | 48.384 | `ref_adder` | 50.8032 | 0.95 |
| `evt_ama1_1` | approximate, 3 of 8 vectors wrong | 32.256 | `ref_adder` | 50.8032 | 0.63 |
| `evt_ama2_1` | approximate, 3 of 8 vectors wrong | 36.288 | `ref_adder` | 50.8032 | 0.71 |
| `evt_exa_1` | exact | 76.608 | `ref_adder` | 50.8032 | 1.51 |
| `evt_axa3_1` | approximate, 2 of 8 vectors wrong | 76.608 | `ref_adder` | 50.8032 | 1.51 |
| `evt_buf_1` | exact | 16.128 | `sg13g2_buf_1` | 7.2576 | 2.22 |
| `evt_tiehi` | area only | 12.096 | `sg13g2_tiehi` | 7.2576 | 1.67 |
| `evt_tielo` | area only | 12.096 | `sg13g2_tielo` | 7.2576 | 1.67 |

The EMA is 1.94 times as slow as the kit's adder in its sum and 1.27 times as large, and it takes 7.1 times the energy per transition. Most of that energy ratio is the supply, because the same capacitance costs (3.3 / 1.2)² = 7.6 times as much at 3.3 V. SMA, AMA1 and AMA2 trade exactness for size and energy. SMA is within 5 % of the kit's area and takes 4.4 times its mean energy with two wrong vectors. AMA1 is the smallest of our adders at 0.63 of the kit's area, and AMA2 has the fastest carry, a buffered copy of A that beats the kit's carry, but both are wrong on three vectors. Every output of both sides reaches its rails in every vector, so the swing ratio is the supply ratio.

EXA, our second exact adder, is 3.46 times as slow as the kit's adder in its sum and 1.51 times as large, and it takes 13.3 times the mean energy. Against the EMA it is 1.78 times as slow, 1.19 times as large and takes 1.88 times the energy. Its slowest edges start at A or B, which reach the outputs through the input inverter, the pass-transistor XNOR core with its keeper, a transmission gate and the output inverter. From CI, which skips the core, both outputs switch within 429 ps. What EXA gives in return is light inputs, because every port reaches gates only. The typical Liberty gives 3.3 fF on A and B and 7.2 fF on CI (evertemp-adders datasheet, section evt_exa_1), against 18.9, 18.3 and 12.5 fF on the EMA's A, B and CI.

AXA3 has EXA's input inverters, XNOR core and carry, and the same area. Its carry and its sum are both about 8 % faster than EXA's, its mean energy is 0.73 of EXA's, and S is wrong at 010 and 100. Against the exact EMA, though, AXA3 is 1.65 times as slow in its sum, 1.19 times as large and takes 1.37 times the mean energy, so on this bench its approximation buys nothing over our other exact adder.

The buffer is 2.37 times as slow as `sg13g2_buf_1` and 2.22 times as large. Its energy ratio, 10.2 on the mean, is above the 7.6 of the supply alone. Our buffer's output stage has two fingers (NMOS 1.30 µm and PMOS 2.90 µm in all), and each of its four load inverters takes 3.24 fF against 2.87 fF for `sg13g2_inv_1` in the two typical Liberty files, but we have not split the ratio between these. The tie cells are 1.67 times as large as the kit's, 2.88 by 4.20 µm against 1.92 by 3.78 µm.

## Checks of our own

The tests in `tests/compare/` (74 cases) took 7.4 s on two cores (`taskset -c 6,7`, commit d7a93d2, 2026-12-20), with three ngspice runs, one extraction of the four kit cells and one of `evt_buf_1`.

| Test file | What it checks |
| --- | --- |
| `test_bench.py` | delay and energy on synthetic waveforms, the 50 % level of input and output just reached and just missed, the settle share just inside, at and just outside, the start share, a waveform that never settles and one that settles on a retry, garbled and missing ngspice output, static levels at, just above and just below VDD/2, the lowest high, highest low, worst delay and largest energy in both orders, the bench's deck, the kit's port order, LEF areas, the ratio in both orders and to a kit figure of 0, a failed job and a missing kit netlist |
| `test_bench.py`, exactness, buffer, tie cells and report | the failing vectors of every adder against a hand calculation, with the level of each wrong output on both sides, functions with other outputs or a missing input, the buffer's two transitions and two static vectors, a missing kit buffer netlist, the areas of both buffers and all four tie cells against their SIZE by hand, the report's Logic column and tables, transitions of unequal count or other outputs in one table, and the CSV's columns |
| `test_jobs.py` | the workers and cores reported, the six adders by name, which of our cells is set beside which kit cell, and that the run's commit is read before the run |
| `test_figures.py` | the energy of `evt_inv_1` on the bench against CV² of its load, one kit delay against the kit's own Liberty, and the delay of `evt_buf_1` against our typical Liberty |

For the failing vectors, the test lists by hand the vectors on which each adder's S or CO differs from the exact adder, and which of the two differ. The report's own rows give both levels, so a wrong output shown the other way round fails too. The areas are checked as products worked out by hand, 1.92 × 3.78 = 7.2576 µm² for each of the three kit cells and 2.880 × 4.200 = 12.096 µm² and 3.840 × 4.200 = 16.128 µm² for our tie cells and buffer.

For the energy check, C is four times the A capacitance of `evt_inv_1` in the committed typical Liberty (3.24 fF, which our characteriser measured in a simulation of its own) plus the extracted wire capacitance from Y to every node but VDD, 13.2 fF in all, so CV² is 144 fJ. The rising output must take between CV² and 1.3 CV², and on commit 275b79d it took 170 fJ. The falling output (about -9 fJ) must fall outside that band, and so would twice or half the rising energy.

For the delay check, `sg13g2_xor2_1` is driven straight from a ramp of slew / 0.6 on A, with B low and a capacitor on X, at the Liberty's point of 0.174 ns slew and 0.108 pF load. The Liberty gives 0.755 ns rising and 0.390 ns falling there, and the bench must agree within 10 %. On commit 275b79d it gave 0.746 ns and 0.378 ns. The two edges differ by a factor of 1.9, so a swapped edge or a factor of 2 fails the check.

For the buffer check, `evt_buf_1` on the netlist from `signoff extract` is driven straight from a ramp of slew / 0.6 with a capacitor on X, at the first point of our typical Liberty's table, 0.02 ns slew and 1 fF load. There the Liberty gives 122.96 ps rising and 105.91 ps falling, the point of the table where the two edges differ most (by 16 %), and the bench must agree within 5 %. On commit b112f25 it gave 122.96 ps and 105.91 ps, because the bench and our characteriser drive and measure the same way. A swapped edge misses by 14 % or more, and a factor of 2 by far more. An inverting netlist fails on its starting level, and the test also requires X to move with A.

## Running it

`python3 -m benches.compare` needs our netlists in `build/extracted/` and the kit cells' netlists in `build/compare/extracted/`, which this command writes in about 2.5 s:

```
signoff extract signoff/evertemp.toml --out build/compare/signoff --to build/compare/extracted sg13g2_xor2_1 sg13g2_and2_1 sg13g2_a21o_1 sg13g2_inv_1 sg13g2_buf_1
```

The `--out` keeps signoff's own folder `build/signoff/evertemp` intact, because `signoff extract` empties its output folder first. The driver runs 55 ngspice jobs (a static-level run and six transient runs for each of the seven adders, and a static-level run and two transient runs for each buffer), each one thread in a folder of its own under `build/compare/runs/`, in a pool of `--jobs` workers. Unless given, there are as many workers as the cores that the process may run on, which is two under `taskset -c 0,1`. The report's run line gives that core count and the number of workers used, at most one for each job. On commit fc22be1 the whole of `make compare` took 96 s on two cores (`taskset -c 6,7`, 2026-12-20, with the machine's other jobs running), 91 s of it in the driver. We ran it as `make -o extract compare`, so the netlists in `build/extracted/` were those that `make lib` had just extracted from the same cells, and only the kit cells were extracted again. The earlier run took 164 s under a heavier load. On commit b112f25, with 41 jobs, it took 77 s. With the 21 jobs of the three earlier adders it took 12 s on 8 cores (commit 275b79d). The Budget, section "The comparison and the corners", gives its time in the two-core CI run.
