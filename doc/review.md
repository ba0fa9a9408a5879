# Review table

Each finding of the plan's design review, with the test or run in this project that would fail if the fault came back. Tests are tcltest cases in `tests/synth/` and `tests/faults/` and pytest cases in `tests/characterise/`, `tests/study/` and `tests/block/`, all run by `make test`. Where the part is not built yet, the last column names the part of the plan that will cover it, and the part stands on the pending list.

| ID | Finding | Covered by |
| --- | --- | --- |
| DR1 | The rule reader finds no ThickGateOx, pSD-band or latch-up values in Magic's file | `rules.tcl` reads them from the kit's KLayout rule values by its source table. Tests `rules-missing-statement-stops`, `rules-missing-source-entry-stops`, `rules-every-asked-rule-has-source`, `rules-origin-follows-table`, `rules-klayout-edit-moves-klayout-rules-only` |
| DR2 | Composite and repeated rule names collide | Values are filed under the whole bracketed name, from statements on drawn types only. Tests `rules-composite-name-filed-apart`, `rules-doubled-unequal-stops`, `rules-doubled-equal-reads`, `rules-thin-oxide-cnt-f-ignored` |
| DR3 | Gates in series break Gat.b1 | Gat.b1 comes from the KLayout values and `row.tcl` checks that gates one diffusion slot apart keep it. Test `place-stack-gate-gap` measures 0.51 µm in a drawn two-high stack; signoff's drc passes the EMA, whose stacks are three high |
| DR4 | One straight gate can't be at both minimum lengths | Every netlist has L = 0.45 µm, and placement stops on any other L. Tests `place-unequal-l-not-shared`, `place-gate-drawn-at-device-l` |
| DR5 | The relaxed-spacing fault can catch nothing | The fault lowers only the thick-oxide Cnt.f statement, the synthesiser deletes a cell's views before it starts, and `tests/faults/relaxed_tech.sh` fails unless `evt_inv_1` was rebuilt. Tests `rules-thick-oxide-cnt-f-lowered`, `views-failed-run-leaves-none`; the fault run fails drc on `evt_inv_1`/Cnt.f, which `make caught` checks while signoff's own verdict on the fault is pending (see the pending list) |
| DR6 | ngspice can't load the kit's models | Each characteriser run folder gets its own `.spiceinit` with absolute OSDI paths under `$PDK_ROOT/ihp-sg13g2`, and `SPICE_USERINIT_DIR` points at it. Test `test_models_load_with_empty_home_and_another_pdk` (`tests/characterise/test_spice.py`) runs a deck with an empty HOME and `PDK=nokit`; `.ci/run` runs everything with the HOME it is given |
| DR7 | `make corners` breaks the committed-view check | The characteriser writes each corner to the file that its `lib` entry in the locked limits names, so the four extra corners land in `build/lib/corners/`. Each `[[rebuilt]]` entry for Liberty names its file, and `specify.py` opens `lib/evt_hv_tt_3p30V_27C.lib` by name. Tests `test_corners_come_from_the_locked_limits` (`test_cells.py`) and `test_only_the_typical_corner_is_read` (`test_specify.py`); signoff's rebuilt check passes for `lib/` and `verilog/`. `make corners` characterises the four corners into `build/lib/corners/` and signs them off through `signoff/evertemp-corners.toml`, which has no `[[rebuilt]]` entry. Its run on commit d920836 ended in SIGNOFF OPEN, with every failure an unbuilt cell (`doc/corners.md`) |
| DR8 | Nothing defines the site | `row.tcl` writes `build/lef/evt_hv_site.lef`, the committed copy passes signoff's rebuilt check, every cell's LEF list starts with it, and `tap = "evt_tap"`. Test `row-site-lef` checks the site's size, class and symmetry; signoff's lef check passes the site of every built cell and its drc judges every cell between taps. `block/flow.tcl` makes its rows of `evt_hv_site` from that LEF, and signoff's routed check passes the block (`doc/ripple4.md`) |
| DR9 | OpenROAD leaves row ends untapped | `block/flow.tcl` gives `tapcell` `evt_tap` as its end cap and half the template's 36 µm spacing. In the run of commit 155812b both rows have end caps at both ends and taps 17.28 µm apart, and signoff's routed check passes the block's DRC (LU.a and LU.b among its rules) and LVS |
| DR10 | Rebuilt Verilog differs after each characterisation | `specify.py` reads the committed typical Liberty, and the rebuilt Verilog in `build/verilog/` is made from it. Test `test_reproducible` (`test_specify.py`); signoff's rebuilt check passes the Verilog after a fresh characterisation in CI |
| DR11 | Characterisation overruns its budget | Every side state runs at three table points and only the slowest states are swept, with signoff's tolerances and an adaptive step. The 5 × 5 table was chosen from the cost per cell in `doc/budget.md`. Tests `test_every_state_slowest_somewhere_is_swept`, `test_probe_points_are_the_corners_and_the_middle` (`test_slowest.py`); signoff's arcs check passes every delay as that of the slowest state its `when` allows |
| DR12 | Faults run late and whole | Each fault rebuilds its own cell only. The relaxed-spacing fault rebuilds `evt_inv_1`, and the AMA2 fault patches `cells/evt_ama2_1.spice` and rebuilds and extracts `evt_ama2_1` alone with `tests/faults/rebuild_cell.sh`, which fails unless the GDS, LEF and extraction are new. signoff's faults check reports the AMA2 fault caught by logic, and `doc/budget.md` gives the faults check its own line |
| DR13 | The exhaustive run and the budget have no margin | `make exhaustive` takes the vector period from OpenSTA's longest path on the slow Liberty times 2 (2.5 ns for 1.103 ns) and runs the two corners as two workers. Tests `test_period_is_twice_the_delay_rounded_up_to_half_a_nanosecond`, `test_worst_of_two_paths_in_either_order`, `test_longest_path_on_the_slow_liberty` (`tests/block/test_period.py`); `doc/budget.md` gives the block flow and each exhaustive run a line of their own beside the set-up, faults and reserve |
