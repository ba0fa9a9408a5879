# Comparison with the kit's cells

We measure every adder of the library beside a full adder built from the kit's own 1.2 V cells, on one bench and with one set of measurements. The two sides do not run under the same conditions. Ours run at 3.3 V and 27 °C on the thick-oxide devices `sg13_hv_nmos` and `sg13_hv_pmos`, and the kit's adder runs at 1.2 V and 25 °C on the thin-oxide devices `sg13_lv_nmos` and `sg13_lv_pmos`, the corner of the kit's typical Liberty `sg13g2_stdcell_typ_1p20V_25C`. The figures therefore say what our 3.3 V adders cost against the 1.2 V cells they stand in for, and not how two designs compare on one process option.

## The reference adder

The kit on this machine has no `sg13g2_fa_1`, so the reference adder `ref_adder` (in `benches/compare/ref_adder.spice`) is written by hand from four kit cells.

| Instance | Cell | Output | Inputs |
| --- | --- | --- | --- |
| `xp` | `sg13g2_xor2_1` | P = A ^ B | A, B |
| `xg` | `sg13g2_and2_1` | G = A & B | A, B |
| `xs` | `sg13g2_xor2_1` | S = P ^ CI | P, CI |
| `xco` | `sg13g2_a21o_1` | CO = (P & CI) \| G | A1 = P, A2 = CI, B1 = G |

Each of the four cells is simulated on the netlist that `signoff extract` writes for it, with its own wire capacitance. The wires between the four cells are ideal, because there is no layout of the adder as a whole, so the kit's figures leave out the capacitance of three short nets. The area of `ref_adder` is the sum of the four cells' SIZE in the kit's LEF.

## The bench

Every input of the adder under test is driven by an inverter of its own side, whose input is a straight rail-to-rail ramp of 100 ps on both sides. Every output carries four more inverters of the same side. The edge that reaches the adder's pin is then the edge a gate of that side would give it, so a heavy input such as the EMA's (18.9 fF) gets a slower edge, just as it would in a circuit. Delay is measured from the adder's own pin, so the driver's delay is not counted.

| Item | Ours | Kit |
| --- | --- | --- |
| models | `cornerMOShv.lib`, section `mos_tt` | `cornerMOSlv.lib`, section `mos_tt` |
| supply and temperature | 3.3 V, 27 °C (`tt_3p30V_27C`) | 1.2 V, 25 °C |
| netlists | `build/extracted/` from `make extract` | `build/compare/extracted/` from `signoff extract` into its own folders |
| driver and load | `evt_inv_1` | `sg13g2_inv_1` |

Drivers, adder and loads have separate supply sources, so the energy of a transition is drawn from the adder's supply alone. It includes the charge the adder puts on its loads when an output rises. Both sides load their models through the `.spiceinit` of the characteriser's run folders, whose `psp103.osdi` serves the thin-oxide devices as well as the thick ones.

## Measurement

For every input, each of the four states of the other two inputs and both edges, one transient starts from the operating point and moves the driver's ramp. That gives 24 transitions an adder. The measurement thresholds and the transient tolerances are those of our characteriser.

| Item | Value |
| --- | --- |
| delay | 50 % of the adder's input pin to 50 % of every output that the function switches, at the output's last crossing |
| energy | the adder supply's energy over the transient, less its static level before and after the input's 50 % point |
| tolerances | `method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=VDD·1e-9`, adaptive step |
| window | ramp end + 3 ns, doubled at most three times until every output is within 1 % of VDD of its rail |
| start | every output must start within 10 % of VDD of the rail its function gives |
| static levels | an operating point with drivers and loads attached, for each of the eight input vectors |
| swing | the lowest high level less the highest low level of an output over the eight vectors |

The functions are the Liberty functions of our cells. AMA2 has S = CI & (!A | B) and CO = A, and the EMA and `ref_adder` are exact. A static level on the wrong side of VDD/2, an output that has not settled after the retries, a missing crossing, a missing or garbled ngspice output and a failed ngspice run each stop the run. The message names the adder, the input, its edge and the side state.

The energy of one edge can be negative where the input moves no output, for example AMA2's B with CI low (about -24 fJ on the rising edge and +24 fJ on the falling one). The driver's edge then moves charge through the input's gate and wire capacitance into or out of the adder's supply, and the two edges together come to about zero. The mean over the 24 transitions includes these edges.

## Figures

All figures are from `make compare` on commit 275b79d, 2026-12-19, 8 cores and 8 workers. `build/compare/report.md` holds the same tables and every transition, and `build/compare/transitions.csv` holds every transition.

Worst delay over the 24 transitions, for each output:

| Adder | Output | Ours (ps) | `ref_adder` (ps) | Ratio |
| --- | --- | ---: | ---: | ---: |
| `evt_ema_1` | CO | 437.5 | 253.1 | 1.73 |
| `evt_ema_1` | S | 514.4 | 265.3 | 1.94 |
| `evt_ama2_1` | CO | 228.4 | 253.1 | 0.90 |
| `evt_ama2_1` | S | 362.2 | 265.3 | 1.37 |

Energy per transition:

| Adder | Figure | Ours (fJ) | `ref_adder` (fJ) | Ratio |
| --- | --- | ---: | ---: | ---: |
| `evt_ema_1` | mean of 24 transitions | 232.3 | 32.9 | 7.06 |
| `evt_ema_1` | largest transition | 431.4 | 55.1 | 7.83 |
| `evt_ama2_1` | mean of 24 transitions | 94.6 | 32.9 | 2.88 |
| `evt_ama2_1` | largest transition | 269.5 | 55.1 | 4.89 |

Output swing:

| Adder | Output | Ours (V) | `ref_adder` (V) | Ratio |
| --- | --- | ---: | ---: | ---: |
| `evt_ema_1` | CO | 3.3000 | 1.2000 | 2.75 |
| `evt_ema_1` | S | 3.3000 | 1.2000 | 2.75 |
| `evt_ama2_1` | CO | 3.3000 | 1.2000 | 2.75 |
| `evt_ama2_1` | S | 3.3000 | 1.2000 | 2.75 |

Area:

| Adder | Ours (µm²) | `ref_adder` (µm²) | Ratio |
| --- | ---: | ---: | ---: |
| `evt_ema_1` | 64.512 | 50.803 | 1.27 |
| `evt_ama2_1` | 36.288 | 50.803 | 0.71 |

The EMA is 1.94 times as slow as the kit's adder in its sum and 1.27 times as large, and it takes 7.1 times the energy per transition. Most of that energy ratio is the supply, because the same capacitance costs (3.3 / 1.2)² = 7.6 times as much at 3.3 V. AMA2 is smaller than the kit's adder and its CO, a buffered copy of A, is faster than the kit's carry, but AMA2 is not exact. Every output of both sides reaches its rails in every vector, so the swing ratio is the supply ratio.

## Checks of our own

The tests in `tests/compare/` took about 5 s on 8 cores, with two ngspice runs and one kit extraction.

| Test file | What it checks |
| --- | --- |
| `test_bench.py` | delay and energy on synthetic waveforms, the 50 % level of input and output just reached and just missed, the settle share just inside, at and just outside, the start share, a waveform that never settles and one that settles on a retry, garbled and missing ngspice output, static levels at, just above and just below VDD/2, the lowest high, highest low, worst delay and largest energy in both orders, the bench's deck, the kit's port order, LEF areas, the ratio in both orders and to a kit figure of 0, a failed job and a missing kit netlist |
| `test_figures.py` | the energy of `evt_inv_1` on the bench against CV² of its load, and one kit delay against the kit's own Liberty |

For the energy check, C is four times the A capacitance of `evt_inv_1` in the committed typical Liberty (3.24 fF, which our characteriser measured in a simulation of its own) plus the extracted wire capacitance from Y to every node but VDD, 13.2 fF in all, so CV² is 144 fJ. The rising output must take between CV² and 1.3 CV², and on commit 275b79d it took 170 fJ. The falling output (about -9 fJ) must fall outside that band, and so would twice or half the rising energy.

For the delay check, `sg13g2_xor2_1` is driven straight from a ramp of slew / 0.6 on A, with B low and a capacitor on X, at the Liberty's point of 0.174 ns slew and 0.108 pF load. The Liberty gives 0.755 ns rising and 0.390 ns falling there, and the bench must agree within 10 %. On commit 275b79d it gave 0.746 ns and 0.378 ns. The two edges differ by a factor of 1.9, so a swapped edge or a factor of 2 fails the check.

## Running it

`python3 -m benches.compare` needs our netlists in `build/extracted/` and the kit cells' netlists in `build/compare/extracted/`, which this command writes in about 2.5 s:

```
signoff extract signoff/evertemp.toml --out build/compare/signoff --to build/compare/extracted sg13g2_xor2_1 sg13g2_and2_1 sg13g2_a21o_1 sg13g2_inv_1
```

The `--out` keeps signoff's own folder `build/signoff/evertemp` intact, because `signoff extract` empties its output folder first. The driver runs 21 ngspice jobs (a static-level run and six transient runs an adder), each one thread in a folder of its own under `build/compare/runs/`, in a pool of `--jobs` workers. Unless given, there are as many workers as the cores that the process may run on, which is two under `taskset -c 0,1`. The report's run line gives that core count and the number of workers used, at most one for each job. On commit 275b79d the whole of `make compare` took 12 s on 8 cores. `doc/budget.md` gives its time in the two-core CI run.
