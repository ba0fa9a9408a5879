# Characterisation

Our Liberty files come from our own characteriser in `characterise/`, which `make lib` runs at the two CI corners. It simulates the netlists that `signoff extract` writes to `build/extracted/`, because signoff's arcs check re-simulates those same netlists and any other extraction can differ by more than the 5 % it allows. Each ngspice 45 run is one thread in a folder of its own under `build/characterise/`, and the worker pool has as many workers as the machine has cores. The run writes `build/lib/evt_hv_CORNER.lib` for the CI corners. The other corners of the locked limits go to `build/lib/corners/`, because the corner's `lib` entry in the limits file names the output.

Every run folder gets its own `.spiceinit` that sets one thread and loads `psp103.osdi` and `psp103_nqs.osdi` by absolute path under `$PDK_ROOT/ihp-sg13g2`, and `SPICE_USERINIT_DIR` points at it. The kit's own `.spiceinit` builds its paths from `$PDK`, which names another kit on our machines, and CI has an empty HOME. The decks load `cornerMOShv.lib` with the corner's section (`mos_tt`, `mos_ss`, `mos_ff`).

## Measurement

The numbers below are written into every Liberty header, and the measurements read them from the same place in `characterise/simulate.py`.

| Item | Value |
| --- | --- |
| delay | 50 % of the input to 50 % of the output, at the output's last crossing |
| slew | 20 % to 80 %, `slew_derate_from_library` 1 |
| driver | a straight ramp from rail to rail lasting slew / 0.6 |
| load | one capacitor on every output, all of the table's value |
| tolerances | `method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=VDD·1e-9`, the same as signoff's re-simulation, with an adaptive step |
| stop time | ramp end + 1 ns + 60 ns/pF × load, doubled at most three times until every output is within 1 % of its rail and the supply energy has settled |
| table | 5 × 5, slews 0.02, 0.06, 0.2, 0.6 and 2 ns, loads 1, 3, 10, 30 and 100 fF |

The table size was chosen from the measured cost in `doc/budget.md`. A 7 × 7 grid is also defined in `characterise/tables.py` and can be asked for with `--size 7`.

A delay can be negative. At `ff_3p60V_m40C` a 2 ns input edge into AMA2's B, with the smallest load, moves S through 50 % about 40 ps before B gets there, because the stage that B drives switches while B is still well below half the supply. Liberty allows such entries, and signoff's arcs check compares them like any other. An output that crosses before its input has left the rail (by 1 % of VDD) can't be a response to it, so that stops the run.

A missing netlist, an ngspice run that exits with an error or stops early, a `wrdata` file that can't be read, an output that starts at the wrong rail, and an output or a supply energy that has not settled after the retries each stop the run. The message names the cell, the corner, the input and its edge, the side state and the table point, and no Liberty file is written. When ngspice exits with an error, the message also names the netlist that the deck includes and the first error line of ngspice's log, such as `Error: Mismatch of .subckt ... .ends statements!` for an extraction cut short.

## Arcs and side states

The arcs come from the Liberty function of each output (`characterise/cells.py`). For every output and input we find the side states in which the input moves the output, each with its sense. Where all such states have one sense the arc is one timing group without `when` (the inverter, the EMA carry). Where both senses occur, as for every input of the EMA sum, we write one group per sense whose `when` lists its states, and one more group without `when` marked `non_unate`. For example the EMA's A to S arc gets `when : "(!B&!CI)|(B&CI)"` (positive unate) and `when : "(!B&CI)|(B&!CI)"` (negative unate).

Every input is run in every side state in which it moves an output, at every entry of the table and for both edges. At each entry a timing group's delay is the largest delay of its states, and its transition the largest transition, each chosen on its own. The state with the longest delay need not have the slowest edge. At tt, slew 2 ns and 1 fF, the EMA's A to S rise is slowest with B=0 and CI=1 but has its slowest edge with B=0 and CI=0 (0.076 ns against 0.041 ns). The `non_unate` group takes the larger delay and the larger transition of the two sense groups at each entry, again each on its own.

An EMA corner takes 600 transients (3 inputs, 4 side states, 2 edges and 25 entries) and AMA2 440. Until commit 5506bfd only the state with the longest delay at three probe points was swept (446 transients for the EMA, 280 and 302 for AMA2), and each entry copied that state's transition. Against the Liberty of that commit, 362 of the 850 transition entries at tt rose, by up to 84 %, and 368 at ss, by up to 61 %. No entry fell. Fourteen delay entries at tt and one at ss rose too, by up to 1.5 %, because a state slowest only between the probe points had not been swept. The run times are in `doc/budget.md`.

## Energy, capacitance and leakage

Internal energy is the energy that the VDD supply delivers during the transition, less its leakage before and after the input's midpoint, and less VDD times the charge that reached the load of each output that rises. When the run has settled this is the load's CV². When one input edge switches two outputs, as in the EMA, the energy is shared equally between the two outputs, so that a power tool adding the outputs counts it once.

A cell's supply can go on drawing current after its outputs have reached their rails, while inner nodes finish moving. At ss 3.0 V 125 °C AXA3's supply still drew 18.6 µA 0.3 ns after S had settled, and an energy taken there was 69 to 109 fJ low. A run therefore counts as settled only when its supply energy to the end of the run and to halfway between the ramp's end and the run's end agree within 1 % of all the energy the supply moves in either direction (plus VDD times `abstol` over the run), and otherwise it is doubled like a run whose output has not settled. The energy that moves both ways counts, because an edge can return nearly as much charge to the supply as it draws, as the EMA's A does with B and CI high at ss.

Each output has one `internal_power` group for each input that moves it, without `when`. Its `rise_power` holds, at each entry, the mean of the output's share over the side states in which that input makes the output rise, and `fall_power` likewise. OpenSTA's `report_power` ignores `when` on an output's internal power and weights every group alike, so groups split by state would be mis-weighted whatever the states' probability. For AMA2's A to CO the mean is over four states. A moves S as well only with B=0 and CI=1, so one of the four shares is half of its event's energy. At tt, slew 2 ns and 30 fF the CO `rise_power` is 166 fJ, the mean of three whole energies near 177 fJ and one half share. An input gets its own `rise_power` and `fall_power` for the side states in which it moves no output (AMA2's B when CI is low, for example), taking the largest of those states at each slew and the smallest load.

Input capacitance is the charge the input source delivers over its edge divided by VDD, at the smallest slew and load, averaged over every side state. `rise_capacitance` and `fall_capacitance` are the two edges, and `capacitance` is their mean.

Leakage is one DC operating point for every input vector, with `gmin` and `abstol` at 1e-15 because the thick-oxide leakage at 27 °C is well under a picoampere. It counts the power of every source, the inputs included. `cell_leakage_power` is the mean over the vectors.

The operating point does not resolve a current under its `abstol`, so a state's leakage is never written below `abstol` times VDD (3.3 fW at 3.3 V), and a power further below zero than that stops the run. The tie cells reach this bound at both CI corners. No device in them has a voltage across it once the output has settled (in `evt_tiehi` the pull-down of `lo` and the output PMOS are on with no drain-source voltage, and the diode-connected NMOS has none), so their Liberty leakage is the bound, not a measured figure.

A tie cell has no input. Its Liberty cell holds the output's constant function (`"1"` or `"0"`), its area and `cell_leakage_power`, and no timing or energy group. Its output level under a load is the level bench's figure (`benches/level`).

## Figures

The middle entry (slew 0.2 ns, load 10 fF) of each cell's slowest table, with its input capacitance and mean leakage. The figures of the inverter and the two adders are read from `lib/` as committed with commit a166d94 (`make lib` on 4 cores, 2026-12-20), and are the same as those of commit f26a972, because sweeping every state moved none of these figures. The buffer, SMA and AMA1 figures are from the Liberty of commit 10864aa (`make lib` on 8 cores beside other jobs, 2026-12-20), which gave the older cells' entries unchanged. The tie cells have no arc.

| Cell | Slowest arc | tt 3.3 V 27 °C | ss 3.0 V 125 °C | Input capacitance at tt (fF) | Leakage tt / ss (pW) |
| --- | --- | --- | --- | --- | --- |
| `evt_inv_1` | A to Y fall | 152 ps | 201 ps | A 3.24 | 0.36 / 41 |
| `evt_ema_1` | B to S rise, when A differs from CI | 486 ps | 741 ps | A 18.9, B 18.3, CI 12.5 | 2.3 / 311 |
| `evt_ama2_1` | A to S fall | 388 ps | 560 ps | A 3.36, B 3.68, CI 3.63 | 1.7 / 197 |
| `evt_buf_1` | A to X rise | 207 ps | 280 ps | A 3.43 | 1.3 / 139 |
| `evt_sma_1` | A to S fall, when B is 0 and CI is 1 | 442 ps | 657 ps | A 7.37, B 9.36, CI 8.34 | 1.9 / 258 |
| `evt_ama1_1` | B to S rise | 379 ps | 563 ps | A 3.16, B 4.19, CI 3.23 | 1.7 / 217 |

The EMA's inputs are six times as heavy as an inverter's, because each drives four or five gates of the mirror network at its widest. A ripple chain of EMAs loads each carry output with 12.5 fF.

## Checks of our own

signoff's arcs check re-simulates delays and slews to 5 % or 2 ps, and capacitance, three leakage states and each pin's rise plus fall energy to a factor of 1.35. The tests in `tests/characterise/` cover what it does not.

| Test file | What it checks |
| --- | --- |
| `test_measure.py` | delay and slew on synthetic ramps, each threshold just missed and just crossed, a glitch ahead of the edge, energy of a triangle pulse less leakage |
| `test_choice.py` | on made-up results without ngspice: delay and transition each the worst of the group's states in both orders, the `non_unate` group's choice in both orders, the output energy as the mean share over the moving states with a shared event halved, the output edge by each state's sense, the quiet energy as the largest state in both orders, the capacitance as the mean in both orders, the transients planned, and a missing run |
| `test_logic.py` | function parsing and precedence, garbled functions, groups and `when` of the EMA, AMA2 and the inverter |
| `test_simulate.py` | errors that name cell, arc and point, the settle limit just inside and outside, the retry count, garbled `wrdata`, a negative delay, an output that crosses just before and just after its input leaves the rail, and leakage under the operating point's resolution, over it and just past its negative bound |
| `test_spice.py` | the models load under an empty HOME with `PDK=nokit`, ngspice errors, the messages for a netlist cut short and for an unknown model, a deck that stops early, a missing ngspice or `PDK_ROOT` |
| `test_cells.py` | a missing netlist or LEF, a missing port, corners read from the locked limits, a tie cell loaded as a constant, and a cell without inputs whose output is not constant, which must stop |
| `test_liberty.py` | a tie cell's constant function with no timing or energy group, its leakage with no empty `when`, and a cell of two states that keeps a leakage group each |
| `test_figures.py` | leakage by state against the off transistor simulated alone (within 2 %), the inverter's internal rise and fall energy at the middle entry against ngspice's own `meas integ` of the supply and load currents (within 0.5 fJ), and AMA2's A rising at slew 2 ns and 30 fF: CO's energy where A moves CO alone, the sum of both outputs' shares where A moves both, and the committed `rise_power` of CO against the mean of the four states from the second simulation (within 1 %, 1 % and 2 %) |
| `test_specify.py`, `test_libread.py` | the `specify` generator and the Liberty reader |
| `test_datasheet.py` | the committed datasheet against a fresh run, the worst arc with unequal values in both orders, the middle entry of odd and even indices, units, missing and garbled Liberty and LEF, the plots, the corner table, and one area and one delay by hand from the LEF and the Liberty |

The tests in `test_figures.py` run on copies of the extracted inverter and AMA2 kept in `tests/fixtures/characterise/`. A swapped leakage state is caught there because the two states differ by a factor of 2.6, and a swapped energy edge because the falling edge's energy is negative at that point while the rising edge's is positive.
