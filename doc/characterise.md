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
| stop time | ramp end + 1 ns + 60 ns/pF × load, doubled at most three times until every output is within 1 % of its rail |
| table | 5 × 5, slews 0.02, 0.06, 0.2, 0.6 and 2 ns, loads 1, 3, 10, 30 and 100 fF |

The table size was chosen from the measured cost in `doc/budget.md`. A 7 × 7 grid is also defined in `characterise/tables.py` and can be asked for with `--size 7`.

A delay can be negative. At `ff_3p60V_m40C` a 2 ns input edge into AMA2's B, with the smallest load, moves S through 50 % about 40 ps before B gets there, because the stage that B drives switches while B is still well below half the supply. Liberty allows such entries, and signoff's arcs check compares them like any other. An output that crosses before its input has left the rail (by 1 % of VDD) can't be a response to it, so that stops the run.

A missing netlist, an ngspice run that exits with an error or stops early, a `wrdata` file that can't be read, an output that starts at the wrong rail, and an output that has not settled after the retries each stop the run. The message names the cell, the corner, the input and its edge, the side state and the table point, and no Liberty file is written.

## Arcs and side states

The arcs come from the Liberty function of each output (`characterise/cells.py`). For every output and input we find the side states in which the input moves the output, each with its sense. Where all such states have one sense the arc is one timing group without `when` (the inverter, the EMA carry). Where both senses occur, as for every input of the EMA sum, we write one group per sense whose `when` lists its states, and one more group without `when` marked `non_unate` that holds the worse of the two at each entry. For example the EMA's A to S arc gets `when : "(!B&!CI)|(B&CI)"` (positive unate) and `when : "(!B&CI)|(B&!CI)"` (negative unate).

Each table must hold the slowest state that its `when` allows. We run every side state of every input at three points of the table (smallest slew and load, the middle entry and largest slew and load), for both input edges. The state that is slowest at any of those points is then swept over the whole table, and each entry keeps the slowest swept state there. In the EMA 17 of the 24 combinations of input, side state and edge are swept, because the slowest state of an arc often changes across the table, and a corner takes 446 distinct transients against 600 when every state is swept. A state that is slowest only between the three points would be missed. To see whether that happens, we ran the EMA once with every state swept at both CI corners, on commit f26a972, by replacing the choice in `characterise/tables.py` in a scratch copy. All 1,200 delay and slew entries of each corner came out equal to those of the normal run. That run is not part of CI.

## Energy, capacitance and leakage

Internal energy is the energy that the VDD supply delivers during the transition, less its leakage before and after the input's midpoint, and less VDD times the charge that reached the load of each output that rises. When the run has settled this is the load's CV². When one input edge switches two outputs, as in the EMA, the energy is shared equally between the two outputs' `internal_power` groups, so that a power tool adding the outputs counts it once. An input gets its own `rise_power` and `fall_power` for the side states in which it moves no output (AMA2's B when CI is low, for example), taking the largest of those states at each slew and the smallest load.

Input capacitance is the charge the input source delivers over its edge divided by VDD, at the smallest slew and load, averaged over every side state. `rise_capacitance` and `fall_capacitance` are the two edges, and `capacitance` is their mean.

Leakage is one DC operating point for every input vector, with `gmin` and `abstol` at 1e-15 because the thick-oxide leakage at 27 °C is well under a picoampere. It counts the power of every source, the inputs included. `cell_leakage_power` is the mean over the vectors.

## Figures

The middle entry (slew 0.2 ns, load 10 fF) of each cell's slowest table, with its input capacitance and mean leakage. The figures are read from `lib/` as committed with commit f26a972 (`make lib` on 8 cores, 2026-12-19).

| Cell | Slowest arc | tt 3.3 V 27 °C | ss 3.0 V 125 °C | Input capacitance at tt (fF) | Leakage tt / ss (pW) |
| --- | --- | --- | --- | --- | --- |
| `evt_inv_1` | A to Y fall | 152 ps | 201 ps | A 3.24 | 0.36 / 41 |
| `evt_ema_1` | B to S rise, when A differs from CI | 486 ps | 741 ps | A 18.9, B 18.3, CI 12.5 | 2.3 / 311 |
| `evt_ama2_1` | A to S fall | 388 ps | 560 ps | A 3.36, B 3.68, CI 3.63 | 1.7 / 197 |

The EMA's inputs are six times as heavy as an inverter's, because each drives four or five gates of the mirror network at its widest. A ripple chain of EMAs loads each carry output with 12.5 fF.

## Checks of our own

signoff's arcs check re-simulates delays and slews to 5 % or 2 ps, and capacitance, three leakage states and each pin's rise plus fall energy to a factor of 1.35. The tests in `tests/characterise/` cover what it does not.

| Test file | What it checks |
| --- | --- |
| `test_measure.py` | delay and slew on synthetic ramps, each threshold just missed and just crossed, a glitch ahead of the edge, energy of a triangle pulse less leakage |
| `test_slowest.py` | the slowest state with unequal values in both orders, ties, and the states swept |
| `test_logic.py` | function parsing and precedence, garbled functions, groups and `when` of the EMA, AMA2 and the inverter |
| `test_simulate.py` | errors that name cell, arc and point, the settle limit just inside and outside, the retry count, garbled `wrdata`, a negative delay, and an output that crosses just before and just after its input leaves the rail |
| `test_spice.py` | the models load under an empty HOME with `PDK=nokit`, ngspice errors, a deck that stops early, a missing ngspice or `PDK_ROOT` |
| `test_cells.py` | a missing netlist or LEF, a missing port, corners read from the locked limits |
| `test_figures.py` | leakage by state against the off transistor simulated alone (within 2 %), and internal rise and fall energy at the middle entry against ngspice's own `meas integ` of the supply and load currents (within 0.5 fJ) |
| `test_specify.py`, `test_libread.py` | the `specify` generator and the Liberty reader |
| `test_datasheet.py` | the committed datasheet against a fresh run, the worst arc with unequal values in both orders, the middle entry of odd and even indices, units, missing and garbled Liberty and LEF, the plots, the corner table, and one area and one delay by hand from the LEF and the Liberty |

The two tests in `test_figures.py` run on a copy of the extracted inverter kept in `tests/fixtures/characterise/`. A swapped leakage state is caught there because the two states differ by a factor of 2.6, and a swapped energy edge because the falling edge's energy is negative at that point while the rising edge's is positive.
