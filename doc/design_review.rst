Design review
=============

This table holds the findings of the design reviews of the library plan and, for each, the fix and the test or run in this project that would fail if the fault came back. Rows DR1 to DR13 come from the plan's design review, rows R2-1 to R2-3 from a second reading of the plan, whose cases each held for the plan as written, rows L1 to L11 from the first review of the synthesiser and cells that had landed, rows DR14 to DR18 from the review of the plan's proof and characterisation, and rows R3-1 to R3-8 from the third review, of the characteriser, the block and the comparison as they had landed.

A finding is high when a cell or the library is wrong or can't be built or signed off, medium when a check or figure can be wrong or can miss a fault, and low when only cost, budget or convenience is at stake.

Tests are tcltest cases in ``tests/synth/`` and ``tests/faults/`` and pytest cases in ``tests/characterise/``, ``tests/study/`` and ``tests/block/``, all run by ``make test``. Where a part is not built yet, the last column says so and names the part's row on ``signoff/pending``. The second review's rules belong to the descriptions of their parts, and each of its cases stays on the pending list until its part is built and the case is run.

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
     - Tests ``rules-thick-oxide-cnt-f-lowered``, ``views-failed-run-leaves-none``, ``views-crash-after-gds-leaves-none``. The fault run fails drc on ``evt_inv_1``/Cnt.f, which ``make caught`` checks. Signoff's own verdict on the fault is pending (``evertemp:faults:relaxed_spacing``).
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
     - Each fault rebuilds its own cell only. The relaxed-spacing fault rebuilds ``evt_inv_1``, and the AMA2 fault patches ``cells/evt_ama2_1.spice`` and rebuilds and extracts ``evt_ama2_1`` alone with ``tests/faults/rebuild_cell.sh``. ``doc/budget.md`` gives the faults check its own line.
     - ``tests/faults/rebuild_cell.sh`` fails unless the GDS, LEF and extraction are new. Signoff's faults check reports the AMA2 fault caught by logic.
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
     - Not built yet, because EXA and AXA3 are not designed. Pending as ``library:review:exa_axa3_inputs``.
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
