# Review table

Each finding of the plan's design review, with the test or run in this project that would fail if the fault came back. Tests are tcltest cases in `tests/synth/` and `tests/faults/`, run by `make test`. Where the part is not built yet, the last column names the part of the plan that will cover it, and the part stands on the pending list.

| ID | Finding | Covered by |
| --- | --- | --- |
| DR1 | The rule reader finds no ThickGateOx, pSD-band or latch-up values in Magic's file | `rules.tcl` reads them from the kit's KLayout rule values by its source table. Tests `rules-missing-statement-stops`, `rules-missing-source-entry-stops`, `rules-every-asked-rule-has-source`, `rules-origin-follows-table`, `rules-klayout-edit-moves-klayout-rules-only` |
| DR2 | Composite and repeated rule names collide | Values are filed under the whole bracketed name, from statements on drawn types only. Tests `rules-composite-name-filed-apart`, `rules-doubled-unequal-stops`, `rules-doubled-equal-reads`, `rules-thin-oxide-cnt-f-ignored` |
| DR3 | Gates in series break Gat.b1 | Gat.b1 comes from the KLayout values and `row.tcl` checks that gates one diffusion slot apart keep it. Test `place-stack-gate-gap` measures 0.51 µm in a drawn two-high stack; signoff's drc passes the EMA, whose stacks are three high |
| DR4 | One straight gate can't be at both minimum lengths | Every netlist has L = 0.45 µm, and placement stops on any other L. Tests `place-unequal-l-not-shared`, `place-gate-drawn-at-device-l` |
| DR5 | The relaxed-spacing fault can catch nothing | The fault lowers only the thick-oxide Cnt.f statement, the synthesiser deletes a cell's views before it starts, and `tests/faults/relaxed_tech.sh` fails unless `evt_inv_1` was rebuilt. Tests `rules-thick-oxide-cnt-f-lowered`, `views-failed-run-leaves-none`; the fault run fails drc on `evt_inv_1`/Cnt.f, which `make caught` checks while signoff's own verdict on the fault is pending (see the pending list) |
| DR6 | ngspice can't load the kit's models | The characteriser (not built yet): its own `.spiceinit` per run folder, with a test under an empty HOME and `PDK=nokit` |
| DR7 | `make corners` breaks the committed-view check | The characteriser and `make corners` (not built yet): extra corners in `build/lib/corners/`, `[[rebuilt]]` entries that name their files, `specify.py` opening the typical file by name |
| DR8 | Nothing defines the site | `row.tcl` writes `build/lef/evt_hv_site.lef`, the committed copy passes signoff's rebuilt check, every cell's LEF list starts with it, and `tap = "evt_tap"`. Test `row-site-lef` checks the site's size, class and symmetry; signoff's lef check passes the site of every built cell and its drc judges every cell between taps |
| DR9 | OpenROAD leaves row ends untapped | The block flow (not built yet): end caps at both ends of every row and `tapcell` at half the template's spacing, judged by signoff's routed check |
| DR10 | Rebuilt Verilog differs after each characterisation | `specify.py` (not built yet) reads the committed typical Liberty, so signoff's rebuilt check compares like with like |
| DR11 | Characterisation overruns its budget | The characteriser (not built yet): side states at three table points, the table size from the measured cost in `docs/budget.md` |
| DR12 | Faults run late and whole | Each fault rebuilds its own cell only; the relaxed-spacing fault rebuilds `evt_inv_1` alone, and `docs/budget.md` gives the faults check its own line |
| DR13 | The exhaustive run and the budget have no margin | The exhaustive runs (not built yet): vector period from the slow Liberty, two corners as two workers; `docs/budget.md` keeps the set-up, faults and reserve lines |
