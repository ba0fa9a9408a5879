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

`make corners` on commit d920836 (2026-12-19, 8 cores, 186 s in all) ended in SIGNOFF OPEN. Every check passed for the seven built cells at all four corners, logic, liberty and arcs among them. Every failing item belongs to one of the seven cells that are not designed yet, and each is on `signoff/pending`. The rows of the unbuilt cells there are keyed `evertemp*`, so that they hold for both configurations. The corner rows `library:corners:*` stay until `make corners` ends in SIGNOFF PASS with every cell. A second run on commit 7702ab3, after the cell list had moved into `signoff/evertemp-library.toml`, ended in the same verdict and gave the same tables.

| Step | Time |
| --- | --- |
| characterise the four corners, 8 workers | 100 s |
| `signoff run signoff/evertemp-corners.toml` | 39 s |

At `ff_3p60V_m40C` two entries of AMA2's B to S rise table are negative (-42 ps and -20 ps at a 2 ns slew and 1 and 3 fF). The stage that B drives switches while B is still well below half the supply, so S crosses 50 % before B does. `doc/characterise.md` says how the characteriser treats such delays. signoff's arcs check passes both entries.

## Delay and leakage

The worst delay of a cell is the largest `cell_rise` or `cell_fall` of any of its timing groups at the middle entry of the table (slew 0.2 ns, load 10 fF), as in the datasheet. The figures are from the Liberty files of the run above. The two CI columns are the committed files, which the CI run of the same commit rebuilds and compares.

Worst delay (ps) at a slew of 0.2 ns and a load of 10 fF:

| Cell | tt_3p30V_27C | ss_3p00V_125C | tt_3p30V_m40C | tt_3p30V_125C | ss_3p00V_m40C | ff_3p60V_m40C |
| --- | --- | --- | --- | --- | --- | --- |
| `evt_inv_1` | 152 | 201 | 139 | 172 | 166 | 121 |
| `evt_ema_1` | 486 | 741 | 428 | 592 | 541 | 353 |
| `evt_ama2_1` | 388 | 560 | 345 | 457 | 428 | 289 |

Leakage (pW), the mean over the input vectors:

| Cell | tt_3p30V_27C | ss_3p00V_125C | tt_3p30V_m40C | tt_3p30V_125C | ss_3p00V_m40C | ff_3p60V_m40C |
| --- | --- | --- | --- | --- | --- | --- |
| `evt_inv_1` | 0.362 | 41.0 | 0.0273 | 139 | 0.00941 | 1.19 |
| `evt_ema_1` | 2.28 | 311 | 0.151 | 948 | 0.0543 | 6.58 |
| `evt_ama2_1` | 1.67 | 197 | 0.122 | 639 | 0.0407 | 5.51 |

The slow hot corner is the slowest, as CI assumes, and the fast cold corner the fastest. Delay rises with temperature at both tt and ss, so heat, not the higher thresholds at -40 °C, sets the worst case for these cells at the middle entry. Leakage is set by temperature. It is highest at `tt_3p30V_125C`, three times the slow hot corner's, because the slow process has the higher thresholds. The library has no fast hot corner, which would leak more still.
