Design review
=============

This table holds the findings of the design reviews of the library plan and, for each, the fix and the test or run in this project that would fail if the fault came back. Rows DR1 to DR13 come from the plan's design review, rows R2-1 to R2-3 from a second reading of the plan, whose cases each held for the plan as written, rows L1 to L11 from the first review of the synthesiser and cells that had landed, rows DR14 to DR18 from the review of the plan's proof and characterisation, rows R3-1 to R3-8 from the third review, of the characteriser, the block and the comparison as they had landed, rows DR19 to DR29 from the plan's reviews of the next release, of EXA and AXA3 without a boost supply and of the synthesiser at compressor size, and rows R4-1 to R4-12 from the fourth review, of the buffer, the tie cells, SMA and AMA1 and of the block recipe as a user meets it.

A finding is high when a cell or the library is wrong or can't be built or signed off, medium when a check or figure can be wrong or can miss a fault, and low when only cost, budget or convenience is at stake.

Tests are tcltest cases in ``tests/synth/`` and pytest cases in ``tests/characterise/``, ``tests/study/`` and ``tests/block/``, all run by ``make test``. Where a part is not built yet, the last column says so and names the part's row on ``signoff/pending``. The second review's rules belong to the descriptions of their parts, and each of its cases stays on the pending list until its part is built and the case is run.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The rule reader finds no ThickGateOx, pSD-band or latch-up values in Magic's file, so every synthesiser run stops.
     - high
     - ``rules.tcl`` reads them from the kit's KLayout rule values by its source table.
     - Tests ``rules-missing-statement-stops``, ``rules-missing-source-entry-stops``, ``rules-every-asked-rule-has-source``, ``rules-origin-follows-table``, ``rules-klayout-edit-moves-klayout-rules-only``.
   * - DR2
     - Composite and repeated rule names collide, so the reader can file a value under the wrong rule.
     - high
     - Values are filed under the whole bracketed name, from statements on drawn types only.
     - Tests ``rules-composite-name-filed-apart``, ``rules-doubled-unequal-stops``, ``rules-doubled-equal-reads``, ``rules-thin-oxide-cnt-f-ignored``.
   * - DR3
     - Gates in series, one diffusion slot apart, are drawn closer than Gat.b1 allows.
     - high
     - Gat.b1 comes from the KLayout values, and ``row.tcl`` checks that gates one diffusion slot apart keep it.
     - Test ``place-stack-gate-gap`` measures 0.51 µm in a drawn two-high stack. Signoff's drc passes the EMA, whose stacks are three high.
   * - DR4
     - One straight gate shared by two devices can't be drawn at both of their minimum lengths.
     - high
     - Every netlist has L = 0.45 µm, and placement stops on any other L.
     - Tests ``place-unequal-l-not-shared``, ``place-gate-drawn-at-device-l``.
   * - DR5
     - The relaxed-spacing fault can catch nothing, because old views of ``evt_inv_1`` can stand in for a cell that was never rebuilt.
     - medium
     - The fault lowers only the thick-oxide Cnt.f statement, the synthesiser deletes a cell's views before it starts, and ``tests/faults/relaxed_tech.sh`` fails unless ``evt_inv_1`` was rebuilt.
     - Tests ``rules-thick-oxide-cnt-f-lowered``, ``views-failed-run-leaves-none``, ``views-crash-after-gds-leaves-none``. Signoff's faults check reports the fault caught by drc on ``evt_inv_1``/Cnt.f, which the clean run passes.
   * - DR6
     - ngspice can't load the kit's models, so no cell can be characterised.
     - high
     - Each characteriser run folder gets its own ``.spiceinit`` with absolute OSDI paths under ``$PDK_ROOT/ihp-sg13g2``, and ``SPICE_USERINIT_DIR`` points at it.
     - Test ``test_models_load_with_empty_home_and_another_pdk`` (``tests/characterise/test_spice.py``) runs a deck with an empty HOME and ``PDK=nokit``. ``.ci/run`` runs everything with the HOME it is given.
   * - DR7
     - ``make corners`` breaks the committed-view check, because the extra corners' Liberty lands beside the typical one and the check and ``specify.py`` can read the wrong file.
     - high
     - The characteriser writes each corner to the file that its ``lib`` entry in the locked limits names, so the four extra corners land in ``build/lib/corners/``. Each ``[[rebuilt]]`` entry for Liberty names its file, and ``specify.py`` opens ``lib/evt_hv_tt_3p30V_27C.lib`` by name. The corners are signed off through ``signoff/evertemp-corners.toml``, which has no ``[[rebuilt]]`` entry.
     - Tests ``test_corners_come_from_the_locked_limits`` (``test_cells.py``) and ``test_only_the_typical_corner_is_read`` (``test_specify.py``). Signoff's rebuilt check passes for ``lib/`` and ``verilog/``. ``make corners`` characterises the four corners into ``build/lib/corners/`` and signs them off through ``signoff/evertemp-corners.toml``. Its run on commit d920836 ended in SIGNOFF OPEN, with every failure an unbuilt cell (``doc/corners.md``).
   * - DR8
     - Nothing defines the site that the cells' LEF and the block's rows need.
     - high
     - ``row.tcl`` writes ``build/lef/evt_hv_site.lef``, every cell's LEF list starts with it, and ``tap = "evt_tap"``. ``block/flow.tcl`` makes its rows of ``evt_hv_site`` from that LEF.
     - Test ``row-site-lef`` checks the site's size, class and symmetry. The committed copy passes signoff's rebuilt check, signoff's lef check passes the site of every built cell, and its drc judges every cell between taps. Signoff's routed check passes the block (``doc/ripple4.md``).
   * - DR9
     - OpenROAD leaves row ends untapped, so the block can break the latch-up rules LU.a and LU.b.
     - high
     - ``block/flow.tcl`` gives ``tapcell`` ``evt_tap`` as its end cap and half the template's tap pitch (36 µm), which it reads from ``synth/row.tcl``. ``row::load`` checks the pitch against LU.a and LU.b.
     - In the run of commit 155812b both rows have end caps at both ends and taps 17.28 µm apart, and signoff's routed check passes the block's DRC (LU.a and LU.b among its rules) and LVS. Tests ``row-limit-tap-pitch``, ``row-limit-tap-pitch-past``, ``row-limit-lu-a-past``, ``row-limit-lu-b-past``.
   * - DR10
     - Rebuilt Verilog differs after each characterisation, so signoff's rebuilt check fails.
     - high
     - ``specify.py`` reads the committed typical Liberty, and the rebuilt Verilog in ``build/verilog/`` is made from it.
     - Test ``test_reproducible`` (``test_specify.py``). Signoff's rebuilt check passes the Verilog after a fresh characterisation in CI.
   * - DR11
     - Characterisation overruns its budget when every side state is swept over the whole table.
     - low
     - Every side state runs at three table points and only the slowest states are swept, with signoff's tolerances and an adaptive step. The 5 × 5 table was chosen from the cost per cell in ``doc/budget.md``.
     - Tests ``test_every_state_slowest_somewhere_is_swept``, ``test_probe_points_are_the_corners_and_the_middle`` (``test_slowest.py``). Signoff's arcs check passes every delay as that of the slowest state its ``when`` allows.
   * - DR12
     - Faults run late and whole, each rebuilding more than its own cell.
     - low
     - Each fault rebuilds its own cell only. The relaxed-spacing fault rebuilds ``evt_inv_1``. The AMA2 fault patches ``cells/evt_ama2_1.spice`` and the EXA restorer cut patches ``cells/evt_exa_1.spice``, and each rebuilds and extracts its own cell alone with ``tests/faults/rebuild_cell.sh``. ``doc/budget.md`` gives the faults check its own line.
     - ``tests/faults/rebuild_cell.sh`` fails unless the GDS, LEF and extraction are new. Signoff's faults check reports the AMA2 fault and the EXA restorer cut caught by logic.
   * - DR13
     - The exhaustive run's vector period has no margin over the block's delay, and the budget has no line for the block flow and the exhaustive runs.
     - medium
     - ``make exhaustive`` takes the vector period from OpenSTA's longest path on the slow Liberty times 2 (5.5 ns for 2.513 ns, B[0] to D[4], in the two-chain block of commit 6323312) and runs the two corners as two workers. ``doc/budget.md`` gives the block flow and each exhaustive run a line of their own beside the set-up, faults and reserve.
     - Tests ``test_period_is_twice_the_delay_rounded_up_to_half_a_nanosecond``, ``test_worst_of_two_paths_in_either_order``, ``test_longest_path_on_the_slow_liberty`` (``tests/block/test_period.py``).
   * - R2-1
     - Corners after a change. ``make corners`` runs the four corners that CI leaves out, but nothing makes it run again when a cell is added or redrawn. A cell that works at 27 and 125 °C and fails at ss, 3.0 V, -40 °C, where the thick-oxide thresholds are highest, could then be released.
     - high
     - Rule: a release is cut only after ``make corners`` passes on the release commit with every cell in its configuration, and the corner rows return to the pending list whenever a cell or the synthesiser changes.
     - Not built yet. Pending as ``library:review:release_corners``.
   * - R2-2
     - EXA and AXA3 inputs. The plan restores only the outputs of the XNOR adders. Where an input port drives the source of a pass transistor, that port's driver charges an internal node, and a Liberty arc measured from an ideal source can't show the delay this adds in a block.
     - medium
     - Rule: every input of EXA and AXA3 reaches transistor gates only, with inverters ahead of the pass network, and the added devices are reported with the reason.
     - ``cells/evt_exa_1.spice`` and ``cells/evt_axa3_1.spice``, where A, B and CI meet only gates (the inverters on every input, and CI also on the sum multiplexer's gates), and the section on each cell in ``doc/cells.md`` with its added devices. Test ``test_inputs_reach_gates_only`` (``tests/cells/test_inputs.py``).
   * - R2-3
     - The block's exhaustive run. The extracted simulation of the routed block is the only proof that the block works after routing, and the plan only lists vectors where the runs disagree, so a missing output, a missing vector or a level between the rails would go unnoticed.
     - medium
     - Rule: the run compares every output of the block, the second chain's too, at every vector and both corners, and fails on any difference, any level between the rails and any missing vector. ``make exhaustive`` reads all ten outputs of both chains (S, CO and D) at every vector in Icarus Verilog and at both CI corners in ngspice, and fails on any difference, any level more than 10 % of VDD from a rail and any missing vector. Its report gives the error rate, the mean and the largest error distance of each chain, recomputed from the outputs.
     - ``make exhaustive``. Tests in ``tests/block/test_transient.py`` and ``tests/block/test_cli.py`` cover the level band, a short waveform and a run that differs.
   * - L1
     - The saved ``.mag`` loses the ThickGateOx and pSD bands, because the mask hints were passed to ``property`` as one string. A reloaded ``evt_tap`` then fails TGO.e, and abutment fails TGO.e and pSD.b.
     - high
     - ``draw::mask_hints`` passes every coordinate as a word of its own.
     - ``tests/synth/test_reload.py``: every built ``.mag`` reloaded in Magic writes GDS equal to the built one layer by layer (KLayout XOR), and ``test_hint_as_one_string_is_caught`` plants the old call in a copy and sees layers 14/0 and 44/0 differ.
   * - L2
     - Rules named as bounds were read but never compared (TGO.a, TGO.f, LU.a, LU.b, M2.a), and others sat unused in the source table (Act.a to Act.d, Gat.a4, Cnt.b, M1.d, M2.d, NW.a, NW.b, NW.f1, pSD.b, pSD.k). A Metal2 piece with two vias (0.149 µm²) met M2.d only by chance.
     - medium
     - Every rule of the source table is compared where the drawing depends on it: template limits in ``row::load``, the tap's implants in ``draw::ties``, and the area of every Metal1, Metal2 and diffusion piece in ``draw::check_areas``. TGO.e, which no drawing depends on, left the table.
     - Tests ``checks-every-source-rule-compared``, ``checks-two-via-metal2-area``, ``checks-metal2-area-past-limit`` and a case at and just past each check in ``row.test`` and ``checks.test``.
   * - L3
     - A net that reaches only diffusion builds without complaint, so an inverter without Y on its ``.subckt`` line passes LVS against the same netlist.
     - medium
     - The netlist stage stops on a drain or source net that meets one terminal, or joins NMOS and PMOS unobserved, or reaches no port or gate through device channels.
     - Tests ``netlist-unported-output-stops``, ``netlist-dangling-drain-stops``, ``netlist-unported-transmission-gate-stops``, ``netlist-unobserved-nmos-branch-stops``, ``netlist-series-stack-loads``, ``netlist-built-cells-load``.
   * - L4
     - Error text before the netlist is read names no cell (``synth : rules: PDK_ROOT is not set``).
     - low
     - ``synth::run`` sets the cell's name first, and every stage's message comes from ``synth::fail``.
     - Test ``views-no-pdk-root-names-cell``.
   * - L5
     - A Magic crash after the GDS write leaves a target that make treats as current.
     - medium
     - ``views::write`` writes all three views under ``build/tmp`` and moves them into place with the GDS last, and the Makefile has ``.DELETE_ON_ERROR``.
     - Tests ``views-crash-after-gds-leaves-none``, ``views-make-deletes-failed-target``, ``views-make-without-delete-on-error-keeps-target``.
   * - L6
     - The tap's substrate tie was placed by TGO.c, which governs gates. Lowering TGO.c from 0.34 to 0.31 µm moved only the tie, which stayed legal, so the fault draw's survivor was caught by nothing.
     - medium
     - The tie stands TGO.a above the bottom edge, the rule for a diffusion's distance to the ThickGateOx edge.
     - Tests ``checks-substrate-tie-at-tgo-a``, ``checks-substrate-tie-follows-tgo-a``, ``checks-tgo-c-lowered-draws-the-same``. Rebuilt in Magic with TGO.c at 0.31 µm, all seven cells gave GDS equal to the clean build by KLayout XOR, so the fault is now equivalent; before the fix the tap's diffusion and pSD moved.
   * - L7
     - Dead code in the router and drawing, and the loop that finds contact tracks written three times.
     - low
     - The dead variables are gone, and ``row::tracks_within`` serves the channel, the regions' contacts and the tap's ties.
     - No test of its own. The layouts stayed equal by KLayout XOR after the change.
   * - L8
     - Limits with no case just past them, choices of a greatest or least with no test in both orders, and tests that accepted either of two behaviours.
     - medium
     - Each limit of the template, netlist, placement and router gets a case at it and just past it, region heights and the lone terminal's least-loaded node are tested in both orders, and the unequal-L tests assert the stop.
     - ``row.test``, ``netlist.test``, ``place.test``, ``route.test`` and ``checks.test``. ``doc/row.md`` names the three checks that another check always reaches first.
   * - L9
     - The LEF carried ``NOWIREEXTENSIONATPIN``, which OpenROAD reports as obsolete, and the tap and fill cells were plain CORE.
     - low
     - ``views::tidy_lef`` drops the statement, the tap is ``CORE WELLTAP`` and the fill cells ``CORE SPACER``, and ``lef/`` was regenerated.
     - Tests ``views-lef-conventions`` and ``views-tidy-lef``. Signoff's lef and rebuilt checks pass every built cell.
   * - L10
     - The review's results sat in two documents in two folders, without severity.
     - low
     - This one table.
     - None needed.
   * - L11
     - Most comments in ``synth/`` were full sentences, files opened by listing their steps, and names such as ``r(L)``, ``gx`` and ``cx`` were short.
     - low
     - Comments reworked to labels with a sentence only where the code surprises, and whole-word names.
     - The layouts stayed equal after the change (``.mag`` files compared without their timestamps).
   * - DR14
     - A ``[[spec]]`` row with ``samples`` runs only at the typical corner, so a sampled swing row alone never sees ss. A lone NMOS passes a high of 1.99 V at ss, 3.0 V, -40 °C against 2.34 V at tt.
     - high
     - Every adder has a plain swing row at both CI corners and three temperatures, and EXA and AXA3 have a sampled row beside it.
     - ``swing_ema`` and ``swing_ama2`` pass in signoff's spec check at both CI corners at -40, 27 and 125 °C, and in ``make corners``'s configuration at its four corners. The other adders' rows are pending until their cells are built (``evertemp*:spec:swing_sma`` and the rest).
   * - DR15
     - A restored output prints the same value in every mismatch sample, and signoff then refuses the sampled row, so a correct EXA fails and a fault on that row can't turn a pass into a fail.
     - medium
     - The sampled rows' benches also print the levels at the restoring stage's input. ``benches/swing`` takes ``--probe NODE=FUNCTION`` for a node inside the cell and prints its worst high and low.
     - Tests ``test_probe_samples_a_node_inside_the_cell`` and ``test_probe_reads_a_node_inside_the_cell`` (``tests/swing/``). The sampled rows stay pending until EXA and AXA3 are built (``evertemp*:spec:swing_exa_mismatch``, ``evertemp*:spec:swing_axa3_mismatch``).
   * - DR16
     - An operating point passes a restorer that does not restore, because an undriven pass node creeps to the rail through leakage (92.5 % 2.5 ns after the edge, 99.7 % at DC).
     - high
     - ``benches/swing`` runs one transient through all 56 changes between the eight input vectors and samples every output 5 ns after each change, with every high and low expected from the cell's Liberty function.
     - Tests ``test_walk_makes_each_of_the_56_changes_exactly_once``, ``test_each_output_is_sampled_5_ns_after_each_of_the_56_changes``, ``test_levels_that_arrive_after_the_sample_give_a_negative_swing`` and ``test_an_output_at_the_wrong_level_gives_a_negative_swing``.
   * - DR17
     - Only the slowest-delay state was swept, so 22 of 25 entries kept that state's slew, and the EMA's A to S transitions were up to 1.8 times low.
     - high
     - Every side state in which an input moves an output is swept over the whole table, and each entry takes the worst delay and the worst transition of the group's states, each on its own. See R3-1.
     - Tests ``test_delay_and_slew_each_take_their_own_worst_state`` and ``test_non_unate_group_takes_each_figure_on_its_own``, each in both orders, and ``test_jobs_sweep_every_moving_state_and_run_quiet_ones_at_the_smallest_load`` (``tests/characterise/test_choice.py``). signoff's arcs check passes every built cell's arcs against fresh runs.
   * - DR18
     - OpenSTA's ``report_power`` ignores ``when`` on an output's internal power and weights two groups alike, so energy grouped by ``when`` is mis-weighted.
     - medium
     - One ``internal_power`` group per output and input, without ``when``, holding the mean share over the side states in which the input moves that output. See R3-2.
     - Test ``test_output_energy_is_the_mean_share_over_moving_states`` and the block's energy comparison in ``make exhaustive``.
   * - R3-1
     - A table entry copied the transition of the slowest-delay state. The EMA's CI to CO ``fall_transition`` at ss, 0.6 ns and 10 fF was 0.2304 ns where the state A=1 B=0 gives 0.2455 ns, and its A to S ``non_unate`` ``rise_transition`` at tt, 2 ns and 1 fF was 0.0413 ns against 0.0754 ns.
     - high
     - As DR17. ``worst_of`` takes the larger delay and the larger transition of the two sense groups each on its own, and ``doc/characterise.md`` says so. The committed Liberty was regenerated. The two entries are now 0.2457 ns and 0.0758 ns, and the negative-unate group's ``fall_transition`` at the same tt point is 0.0514 ns, where the review's second simulation gave 0.0513 ns.
     - As DR17.
   * - R3-2
     - AMA2's A to CO internal power took the slowest state's share at each entry, which flipped between the whole energy and half of a shared one. At tt, 2 ns and 30 fF, ``rise_power`` was 131.5 fJ where three of the four states take 177 fJ.
     - high
     - As DR18. The entry is now 166 fJ, the mean of three whole energies and one half share, and the last row of the table falls smoothly with load.
     - Tests ``test_ama2_carry_energy_where_a_moves_carry_alone``, ``test_ama2_shared_energy_adds_up_over_both_outputs`` and ``test_committed_ama2_carry_power_is_the_mean_share`` against ngspice's own integrals (``tests/characterise/test_figures.py``), and ``make exhaustive``, which compares OpenSTA's ``report_power`` on the routed ``ripple4`` with the activity of the 512-vector Icarus run against ngspice's supply energy over the same vectors at tt, and fails outside 0.9 to 1.1. The vectors now follow a Gray code, so one input moves at a time as in the Liberty's tables. On commit a70c551 the ratio is 0.972. In counting order it was 0.862, because the energy of several inputs moving together is outside what a Liberty file describes, and the ripple4 document gives both runs.
   * - R3-3
     - The triangle-pulse test split its run at the middle, so swapped leakage windows gave the same baseline, and ``quiet_energy``, ``capacitance`` and the per-entry choice had no test with unequal values in both orders.
     - medium
     - The pulse now lies a third of the way into the run, with different leakage before and after, compared without pytest's absolute floor. The three choices have tests in both orders. Two bench tests that passed only through pytest's absolute floor of 1e-12 (an energy of 0 would have passed) now compare exactly, and one of them had a wrong hand sum.
     - ``test_supply_energy_of_a_triangle_pulse_less_leakage``, which fails with either window swapped in a copy of the measure code, and ``test_quiet_energy_is_the_largest_over_quiet_states``, ``test_capacitance_is_the_mean_over_side_states``, ``test_delay_and_slew_each_take_their_own_worst_state``.
   * - R3-4
     - The comparison bench took its workers from ``os.cpu_count()``, so a run pinned to two cores started eight workers and reported eight cores.
     - low
     - The default is the process's affinity count, and the report gives that count and the workers used.
     - ``tests/compare/test_jobs.py`` under a patched affinity of two cores.
   * - R3-5
     - signoff's spec check had no stated limit to judge.
     - high
     - The locked ``[[spec]]`` rows were copied, and ``benches/swing`` prints ``swing_ema`` and ``swing_ama2``, which pass at every corner and temperature of both configurations. Every other row stands on ``signoff/pending`` with its reason.
     - signoff's spec check in CI and in ``make corners``, and the tests in ``tests/swing/``. ``doc/corners.md`` gives the levels with their run.
   * - R3-6
     - The block flow and the stream knew only ``ripple4``. An 8-bit ripple routed with a copy of the flow stopped in the stream.
     - medium
     - ``block/flow.tcl`` and ``block/extract.tcl`` take the design's name, Verilog, rows, sites and results folder from the environment, and ``block/stream.py`` names the top cell after the DEF's ``DESIGN``. ``doc/blocks.md`` describes building one's own block, with the Yosys recipe for sums and what does not work yet.
     - ``tests/block/test_flow.py`` builds ``ripple8`` from ``tests/cases/block/`` with 0 violations and checks its GDS, taps and extraction. ``tests/block/test_stream.py`` and ``tests/block/test_yosys.py`` cover the stream and the recipe, with three listed misses for what does not map yet. ``ripple4``'s DEF came out byte for byte the same.
   * - R3-7
     - With Debian's own ``python3`` first on the PATH, ``pip install`` refuses and ``.ci/run`` stops before any test.
     - medium
     - Where pip refuses, ``.ci/run`` installs ``python3-pytest`` and ``python3-matplotlib`` from Debian, and then fails unless both import.
     - ``tests/ci/test_setup.py`` with a stand-in python3, apt-get and dpkg. The set-up part was also run with ``/usr/bin/python3`` first on the PATH, and it installed both packages.
   * - R3-8
     - Two changes of the review's fault draw survived every test: ``tree[1]`` for ``tree[2]`` in the error of ``logic.evaluate``, and ``!=`` for ``==`` in the study report's command line.
     - medium
     - The tests below were added while the two rows stood on ``signoff/pending``, each change was applied to a copy and failed its test, and the rows were removed.
     - ``test_pin_without_a_value_is_named`` in both orders (``tests/characterise/test_logic.py``) and ``test_report_first_line_is_the_committed_one`` (``tests/study/test_tables.py``).
   * - DR19
     - The landed synthesiser can't draw the fast-carry pair at its speed widths, because placement pairs fingers by gate net across devices and the router gives up after 160 rounds.
     - high
     - Fingers paired by device, a folded device's fingers side by side, and the carry devices and pins together, in the synthesiser's step before the pair.
     - Not built yet. ``library:cell:evt_emaf_1`` and ``library:cell:evt_emafi_1`` stand on ``signoff/pending``.
   * - DR20
     - The carry goal of 0.15 ns a bit assumed almost no wiring on the carry nets, where the EMA's layout puts 8.3 fF.
     - medium
     - The goal is measured on an extracted eight-bit chain of the pair, with the wiring it leaves stated.
     - Not built yet, as DR19.
   * - DR21
     - Characterising a pin of 16 side states at three points a state overruns the stage (about 1,890 transients a corner for the exact compressor).
     - low
     - Pins with more than four side states are probed at the middle of the table only, and each step enters its cost in the budget document before its cells land.
     - Not built yet. ``library:cell:evt_cmp42_1`` stands on ``signoff/pending``.
   * - DR22
     - ``csel16`` and ``mult4`` in ngspice would take 15 to 53 minutes of a stage of 8.
     - low
     - Both run in ngspice only in their own make targets, and CI runs their Icarus vectors.
     - Not built yet. ``library:block:csel16`` and ``library:block:mult4`` stand on ``signoff/pending``.
   * - DR23
     - signoff's routed check names one block that must use every row cell, and no planned block held every new cell.
     - high
     - Every new cell gets an instance in ``ripple4`` where it does real work, and ``evt_and2_1`` joins the release for the multiplier's partial products.
     - signoff's routed check in CI, which fails a row cell that ``ripple4`` does not use. The new cells' rows stand on ``signoff/pending``.
   * - DR24
     - With the compressors and their buffers the block's exhaustive run would grow to about twice its 689 s, while both corners already fill both cores.
     - medium
     - The exhaustive run splits the block into sections that share only inputs and supplies, each over its own inputs' vectors, with a whole-block run once a release.
     - Not built yet. It comes with the first compressor, ``library:cell:evt_cmp42_1``.
   * - DR25
     - Probing at the middle alone saves little while the energy mean needs every state swept.
     - low
     - As DR26, and every stage keeps both cores busy.
     - Not built yet, as DR21.
   * - DR26
     - The mean energy over 16 states is undefined where only the middle is probed, and copying the middle mean is up to 20 % off.
     - medium
     - The middle mean is scaled by the energy-worst state's own sweep.
     - Not built yet, as DR21.
   * - DR27
     - The approximate multiplier fails its own check as written, and an AMA1 compressor with X4 and CI tied low gives constant outputs.
     - medium
     - Each version is compared with its own gate-level source, its error against the exact product is reported, and approximate compressors go only where no input is tied.
     - Not built yet, as DR22.
   * - DR28
     - A restorer with a keeper pulls its input to the rail too, so over the mismatch samples both the swing and the restorer-input level print one value and signoff refuses the sampled row.
     - high
     - The swing bench's ``--probe`` counts a node as railed when it comes within 1 % of the supply of both rails, and then prints the walk's slowest delay (``slowest_delay_ns``) in place of the node's levels. A node short of a rail still prints its levels.
     - ``tests/swing/test_delays.py``, ``test_a_signal_is_railed_only_within_1_pct_of_both_rails`` and ``test_the_rail_margin_follows_the_supply`` (``tests/swing/test_levels.py``), and ``test_railed_probe_prints_the_slowest_delay_in_place_of_its_levels``, ``test_slowest_delay_moves_with_the_mismatch_seed_and_repeats_with_it``, ``test_probe_short_of_the_rail_prints_its_level_which_moves_with_the_seed`` and ``test_walk_delays_match_a_hand_written_deck`` on stand-in cells (``tests/swing/test_simulate.py``), and signoff's spec check in CI, whose rows ``swing_exa_mismatch`` and ``swing_axa3_mismatch`` print the slowest delay of every sample (EXA 0.777 to 0.807 ns at -40 °C over 30 samples, in the spec runs of commit 35927ab with the bench entries of commit 1d40b41).
   * - DR29
     - The synthesiser can't draw a cell beyond the EMA's size. The placement search opens every net before closing any, and a 20-device chain fails in the router after 40 rounds.
     - high
     - Open nets charged as they open, joined columns kept together, and a cell wider than the tap pitch refused, in the synthesiser's step before the compressor. The refusal of a wide cell landed with R4-9.
     - ``place-width-one-site-over-stops`` and ``place-chain-of-100-ends`` for the refusal. The placement rewrite is not built yet, and the compressor's row ``library:cell:evt_cmp42_1`` stands on ``signoff/pending``.
   * - R4-1
     - ``signoff/pending`` held no row for the next release's cells (the four compressors, the fast-carry pair, the four two-input gates) or its blocks ``mult4`` and ``csel16``, so the printed list said less than what is not built.
     - medium
     - A ``library:cell:`` row for each cell and a ``library:block:`` row for each block, each with its reason.
     - ``make pending``, which CI runs, prints them. These rows are our own keys, so no test fails if one is dropped.
   * - R4-2
     - The lock gained the compressors' swing rows, and the copies in ``signoff/`` lacked them.
     - high
     - The lock was copied, and each of ``swing_cmp42``, ``swing_cmp42s``, ``swing_cmp42a1`` and ``swing_cmp42a2`` stands on ``signoff/pending`` as ``evertemp*:spec:ROW`` with its reason.
     - signoff's lock and spec checks in CI. A changed lock fails the lock check, and a spec row that is not met and not on the list ends the run in SIGNOFF FAIL.
   * - R4-3
     - Constants and port buffers needed a copy of ``block/flow.tcl``, and without ``set_wire_rc`` the resizer warned EST-0018 and EST-0027 and fell back on wire-load models.
     - medium
     - ``INSERT_TIE_CELLS=1`` runs ``insert_tiecells`` with the tie cells, ``BUFFER_PORTS=1`` runs ``buffer_ports`` and ``repair_design`` with ``evt_buf_1`` and a second ``global_connect`` for the new buffers' supplies, and every run takes the wire RC of the kit's LibreLane configuration.
     - ``test_tie_cells_drive_the_constant_carries``, ``test_every_port_of_constant_carries_has_its_own_buffer``, ``test_resizer_of_constant_carries_takes_the_kit_wire_rc``, ``test_bad_setting_stops_the_flow``, ``test_garbled_or_missing_kit_file_stops_the_flow`` and ``test_wire_rc_just_above_zero_passes_the_check`` (``tests/block/test_flow.py``). ``ripple4``'s DEF was compared byte for byte with the flow's before the change.
   * - R4-4
     - The flow wrote no SPEF, a user had to write an RCX run, an SDC and an OpenSTA script to time a block, and no path through SMA, AMA1, the inverters or the buffer of ``ripple4`` was timed against the Liberty.
     - medium
     - The flow writes ``DESIGN.spef`` from RCX with the kit's rules, ``block/timing.tcl`` with ``block/block.sdc`` times any routed block at both CI corners, ``block/spice_path.py`` checks its longest path against ngspice on the extraction within 0.9 to 1.1, and the path comparison of ``make exhaustive`` adds B[1] to D[2] of chain 2, both edges.
     - ``test_ripple8_parasitics_cover_every_signal_net`` and ``test_ripple8_longest_path_agrees_with_ngspice`` (``tests/block/test_flow.py``), ``tests/block/test_timing.py``, and the B[1] to D[2] rows of ``tests/block/test_path.py`` and ``tests/block/test_path_extracted.py`` with a hand sum of the Liberty arcs. In the run of commit 4f0f7e0 add8c's longest path took 3.790 ns in OpenSTA and 3.902 ns in ngspice, and in that of 1caa22a B[1] to D[2] gave ratios of 1.060 and 0.995.
   * - R4-5
     - The block document did not say how to run signoff's drawn checks on a user's block, whose ``uses/CELL`` items fail by design for every cell it does not use.
     - low
     - ``block/signoff.toml`` is a configuration for one's own block, and the section "Signoff of one's own block" of the document "Building a block" gives the worked example and says which items fail by design.
     - The run of that example on commit 4f0f7e0, which the document quotes. No test runs it, because we do not test signoff's own checks.
   * - R4-6
     - Yosys turned ``A - B`` into ``~(~A + B)``, so ``sub8``'s carry chain held inverters and buffers between its adders.
     - medium
     - ``block/alu_map.v``, given to ``synth -extra-map``, lays every ``$alu`` out as one ripple of ``evt_ema_1``, a difference as ``A + ~B + 1`` with the inverters on B and the carry in from ``evt_tiehi``.
     - ``test_difference_is_one_chain_with_b_inverted_and_a_tied_carry``, ``test_cell_between_adders_is_found``, ``test_complement_beside_the_sum_maps_onto_inverters_on_b`` and ``test_eight_bit_sum_is_one_chain`` (``tests/block/test_yosys.py``).
   * - R4-7
     - Yosys warned once for every ``specify`` delay of our models (145 lines), because the delays were real numbers.
     - low
     - ``characterise/specify.py`` writes whole picoseconds under `` `timescale 1ps/1ps``, and the committed Verilog was regenerated. Icarus gave the same 483 output events at the same times before and after.
     - ``test_recipe_reads_every_model_without_warning``, ``test_model_with_a_real_delay_warns`` (``tests/block/test_yosys.py``) and the rounding and timescale cases of ``tests/characterise/test_specify.py``, with signoff's rebuilt check of the Verilog in CI.
   * - R4-8
     - Three changes of the review's fault draw survived every test: the second ``or`` to ``and`` and ``[-300:]`` to ``[-299:]`` in the tool check of ``block/exhaustive/power.py``, and the ``raise`` after a failed start-up file removed from the swing runner.
     - medium
     - The tests below were added while the rows stood on ``signoff/pending``, each change was applied to a copy and failed its test (commits f9865fd and a2855b4), and the rows were removed. The same two changes in the OpenSTA runner of ``block/exhaustive/period.py`` fail its new tests too.
     - ``test_tool_that_warns_and_exits_0_fails``, ``test_tool_without_its_closing_line_fails`` and ``test_failed_tool_gives_the_last_300_characters`` (``tests/block/test_power.py``), their counterparts for ``sta`` in ``tests/block/test_period.py``, and ``test_a_kit_missing_from_pdk_root_is_named_and_ngspice_never_starts`` (``tests/swing/test_bench.py``).
   * - R4-9
     - Bad inputs of a new user that ran without a word or without an end: a port listed twice, two devices with one name, nets that differ only in case and a drain on its own source were drawn; a 200-device chain ran for over 600 s; a ``PDK_ROOT`` without the kit gave ``rules: no aliases section``; a failed ngspice run named neither its netlist nor ngspice's error; a DEF cut short stayed newer than its sources and trapped ``make block``.
     - medium
     - The netlist reader stops on each of the four netlists, naming both spellings or the device and net. A cell wider than the 71 sites between two taps stops after placement, before routing. The rule reader names the kit folder, the tech that Magic loaded and the kit's start-up file. The characteriser's and the swing bench's runners name the included netlists and ngspice's first error line. The flow writes its results under temporary names and moves them into place with the DEF last, and the stream stops on a DEF that does not end with ``END DESIGN``.
     - ``netlist-port-listed-twice-stops``, ``netlist-device-named-twice-stops``, ``netlist-nets-differing-in-case-stop``, ``netlist-rail-differing-in-case-stops`` and ``netlist-drain-on-source-stops`` (``tests/synth/netlist.test``), ``place-chain-of-20-stops-on-width`` and ``place-chain-of-100-ends`` (``tests/synth/place.test``), ``views-missing-kit-names-kit-and-startup`` and ``rules-no-kit-folder-stops``, ``test_netlist_cut_short_names_the_netlist_and_the_error`` and ``test_unknown_model_names_the_netlist_and_the_error`` (``tests/characterise/test_spice.py``), ``test_a_netlist_cut_short_is_named_with_the_error`` (``tests/swing/test_bench.py``) and ``test_crash_while_writing_leaves_no_def_for_make`` (``tests/block/test_flow.py``). A cell within the width can still spend the router's 40 rounds before it stops (65 s for a chain of 18 inverters).
   * - R4-10
     - The README gave the exhaustive run's time from commit 6323312, before the 512-vector decks took ngspice's default ``trtol``.
     - low
     - The README names the run of the final CI of this change.
     - None. It is a figure of the README, and the budget keeps the stage times with their runs.
   * - R4-11
     - The placement search stopped past its 20,000-step limit without a message and kept the best order found.
     - medium
     - The search stops at exactly its limit, the synthesis line says ``placement search complete in N steps`` or ``placement search stopped at its 20000-step limit``, and the budget document gives the steps of every built cell and of inverter chains (section "Placement search"). SMA and the EMA stop at the limit.
     - ``place-search-complete-at-its-steps``, ``place-search-one-step-short-stopped`` (``tests/synth/place.test``), ``views-line-complete-search``, ``views-line-stopped-search`` and ``views-route-stop-after-stopped-search`` (``tests/synth/views.test``).
   * - R4-12
     - The fourth review's items had no rows in this table, and DR19 to DR29 of the plan's reviews had none either.
     - low
     - Rows DR19 to DR29 and R4-1 to R4-12.
     - This table.
