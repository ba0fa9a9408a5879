# evertemp-adders

evertemp-adders is a 3.3 V standard-cell library for IHP SG13G2 built only from the kit's thick-oxide devices `sg13_hv_nmos` and `sg13_hv_pmos`. It serves a sensor-interface chip whose arithmetic runs straight from the 3.3 V supply between -40 and 125 °C, where the kit's 1.2 V cells can't go. Besides an inverter, a buffer, tie, tap and fill cells it holds full adders: the exact mirror adder (EMA) and the approximations SMA, AMA1 and AMA2 of the mirror-adder approximation study, and the XNOR exact adder (EXA) and its approximation AXA3, each with restoring outputs.

Every layout is drawn by our own synthesiser in Magic 8.3 Tcl (`synth/`). It reads a hand-written netlist from `cells/`, places and routes it on the row template described in `doc/row.md`, and writes `.mag`, GDS and LEF into `build/`. Every width, space and enclosure comes from the kit's rule values, read from the tech file that Magic has loaded and from the kit's KLayout rule values.

## Set-up and use

The machine needs Magic, KLayout, Netgen, ngspice, Icarus Verilog, OpenROAD, OpenSTA (`sta`), Yosys, Python 3.11 or later, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this workplace, which the project needs and does not ship. Only a `signoff run` that ends in SIGNOFF PASS signs the library off; SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`.

```
make          # synthesise every cell into build/
make check    # everything CI runs: cells, Liberty, Verilog, the block and its 512 vectors, the comparison with the kit, tests, study and signoff run
```

`make lib` extracts every cell with `signoff extract` and characterises it into `build/lib/` at the two CI corners, and `make verilog` writes the Verilog models with their `specify` delays into `build/verilog/`. `make test` runs the unit tests alone (tcltest and pytest), and `make study` checks our models against the study's tables. `make lef` refreshes the committed LEF in `lef/` from a build, and `make views` refreshes the committed LEF, Liberty and Verilog. `make datasheet` writes `doc/datasheet.md` from the committed Liberty and LEF, with plots of delay against load in `build/datasheet/`. `make corners` characterises and signs off the four corners that CI does not run. `.ci/run` installs the Debian and Python packages the project uses (pytest and matplotlib among them) before it calls `make check` and prints the pending list.

## Cells

| Cell | Function | Devices | Size (sites) | Area (µm²) |
| --- | --- | --- | --- | --- |
| `evt_inv_1` | Y = !A | 2 | 4 | 8.064 |
| `evt_buf_1` | X = A | 4 | 8 | 16.128 |
| `evt_tiehi` | HI = 1 | 3 | 6 | 12.096 |
| `evt_tielo` | LO = 0 | 3 | 6 | 12.096 |
| `evt_tap` | well and substrate ties | 0 | 4 | 8.064 |
| `evt_fill_1`, `_2`, `_4` | rails and bands | 0 | 1, 2, 4 | 2.016, 4.032, 8.064 |
| `evt_ema_1` | exact full adder, mirror style | 28 | 32 | 64.512 |
| `evt_sma_1` | S = CI & !(A ^ B), CO = B \| (A & CI) | 18 | 24 | 48.384 |
| `evt_ama1_1` | S = !(B \| (A & CI)), CO = B \| (A & CI) | 12 | 16 | 32.256 |
| `evt_ama2_1` | S = CI & (!A \| B), CO = A | 12 | 18 | 36.288 |
| `evt_exa_1` | exact full adder, XNOR pass network with restoring outputs | 25 | 38 | 76.608 |
| `evt_axa3_1` | S = CI & !(A ^ B), CO = (A & B) \| (CI & (A ^ B)) | 24 | 38 | 76.608 |

Areas are signoff's `CELL.area_um2` figures of `signoff run signoff/evertemp.toml` on commit 7aa039a, 2026-12-19, 8 cores, and for the buffer, the tie cells, SMA and AMA1 of `signoff run signoff/evertemp.toml --only drc,lvs,pex,lef,original` on the netlists of commit 194478a, 2026-12-20, 8 cores, and for EXA and AXA3 of `signoff run signoff/evertemp.toml --only drc,abutment,lvs,pex,lef,original` on commit 69c58e4, 2026-12-20, 8 cores. EXA and AXA3 take more devices than the study's 10 and 8 because every input goes through an inverter, the XNOR node gets an inverter and a keeper, the carry multiplexer uses transmission gates, and each output has an inverter of its own. `doc/cells.md` gives each cell's circuit and transistor count, and `doc/datasheet.md` its pin capacitances, delays and leakage. The EMA's 64.5 µm² meets our 66 µm² target and is 1.27 times the 50.8 µm² of the kit's four-cell 1.2 V adder.

## Timing and power views

`lib/evt_hv_tt_3p30V_27C.lib` and `lib/evt_hv_ss_3p00V_125C.lib` are written by our characteriser from the netlists that `signoff extract` gives, with 5 × 5 tables of delay, slew and internal energy, input capacitance and leakage by state. `doc/characterise.md` describes how they are measured. `verilog/` holds a model for every cell, written by hand from the function table, whose `specify` block `characterise/specify.py` generates from the committed typical Liberty, in whole picoseconds under `` `timescale 1ps/1ps``. In the `make check` run of commit 64f4bfe (2026-12-20, 8 cores), signoff's logic, liberty and arcs checks pass for `evt_inv_1`, `evt_ema_1` and `evt_ama2_1` at both CI corners, its rebuilt check passes for LEF, Liberty and Verilog, and its faults check catches A and CI swapped in AMA2. In `signoff run --only faults` on commit 7cd261d (2026-12-20, 2 cores), with EXA and AXA3 built, the faults check catches all three faults: the relaxed spacing by drc on `evt_inv_1`, and AMA2's swap and the EXA restorer cut by logic. In `signoff run signoff/evertemp.toml --only logic,liberty,arcs,rebuilt,lef` on commit 10864aa (2026-12-20, 8 cores) the same checks pass for the buffer, the tie cells, SMA and AMA1 too. A tie cell has no arc, and its Liberty gives its constant function and a leakage bound.

## The specification's limits

The locked limits state that S and CO of every adder swing at least 95 % of VDD into four `evt_inv_1`, taken 5 ns after each of the 56 changes between the eight input vectors, at -40, 27 and 125 °C at both CI corners, and that each tie cell holds its output within 5 % of its rail under 10 µA. signoff's spec check runs our bench `benches/swing` for every swing row and `benches/level` for the two tie rows. In the same run `swing_ema` and `swing_ama2` pass at all three temperatures of both CI corners, and the `make corners` run of the same commit passes them at its four corners. In the spec runs of commit 1e2a797, `swing_sma`, `swing_ama1`, `level_tiehi` and `level_tielo` pass as well, at both CI corners and at the four of `make corners`. EXA and AXA3 pass `swing_exa`, `swing_axa3` and their rows over 30 mismatch samples in both configurations (runs of commit 35927ab with the bench entries of commit 1d40b41), with a lowest swing of 99.9996 % (EXA at `ss_3p00V_125C` and 125 °C). Their benches also probe the pass nodes that feed their inverters, so that every sample prints the walk's slowest delay, which mismatch moves where the restored outputs do not. The rows of the cells not built yet stand on `signoff/pending`, and `doc/corners.md` gives the levels.

## The routed block

`ripple4` runs three ripple chains on the same 4-bit operands, placed and routed by OpenROAD from our cells. Chain 1 adds A + B + CI with the EMA in bits 0 and 3 and AMA2 in bits 1 and 2. Chain 2 gives D = A - B as a 5-bit two's-complement number, as A + ~B + 1 from four inverters, SMA and AMA1, with its carry in and the sign's constants from the tie cells, and the outputs of both chains leave through buffers. Chain 3 adds A + B + CI again into E with EXA in bits 0 and 3 and AXA3 in bits 1 and 2, and its outputs leave straight from the adders, so the block uses every row cell of the library. `make block` runs `block/flow.tcl` (rows of `evt_hv_site`, taps, rails, placement, fill, routing and the SPEF from RCX), streams the result to GDS with `block/stream.py` (KLayout) and extracts it with `block/extract.tcl` (Magic). `make exhaustive` runs all 512 input vectors in Icarus Verilog on the routed netlist and in ngspice on the extraction at both CI corners, reads every output of all three chains, and fails on any difference between them. The 512-vector decks take ngspice's default `trtol`. The two-chain block took 531 s for the whole of `make exhaustive`, 506 s for each corner as two workers, in the `.ci/run` of commit cfc63ba (2026-12-20, 8 cores, beside other jobs). With chain 3, in the `.ci/run` of commit e990e41 (2026-12-20, six cores under `taskset -c 2-7`, beside a two-core CI run) it took 1023 s, 953 s at tt and 878 s at ss, and all three runs agree on all three chains. The document "ripple4" gives the design, the flow, signoff's routed check and the error figures of each chain, each with its run. The same scripts build any design of our cells, and the document "Building a block" takes one's own block from plain Verilog to a routed, extracted and timed block: `block/map.tcl` maps it onto our cells with Yosys, `block/flow.tcl` places and routes it (with tie cells and port buffers on request), `block/timing.tcl` times it with OpenSTA at both CI corners, and `block/spice_path.py` checks its longest path against ngspice on the extraction.

## Corners

CI characterises and signs off `tt_3p30V_27C` and `ss_3p00V_125C`. `make corners` characterises `tt_3p30V_m40C`, `tt_3p30V_125C`, `ss_3p00V_m40C` and `ff_3p60V_m40C` into `build/lib/corners/` and runs `signoff run signoff/evertemp-corners.toml`, whose locked part names those four. `doc/corners.md` gives the worst delay and the leakage of each cell at all six corners, and the verdict, with the run.

## Releases

A release is cut only when `signoff/pending` is empty and `make corners` has passed on the release commit with every cell in its configuration. The corner rows go back on the pending list whenever a cell or the synthesiser changes, because CI runs only the typical and the slow hot corner and the thick-oxide thresholds are highest at -40 °C.

## The kit's reference adder

The kit on this machine has no `sg13g2_fa_1`, so our adders are compared with a reference adder built from two `sg13g2_xor2_1`, one `sg13g2_and2_1` and one `sg13g2_a21o_1` at the kit's typical 1.2 V corner. Our buffer is compared with `sg13g2_buf_1` in the same way, and our tie cells with `sg13g2_tiehi` and `sg13g2_tielo` by area. `make compare` runs the benches in `benches/compare/` on both sides, and `doc/comparison.md` gives delay, energy, swing and area side by side with the run, and the failing vectors of each approximate adder.

## Layout of the repository

| Path | Holds |
| --- | --- |
| `cells/` | hand-written netlists, one `.subckt` per cell |
| `synth/` | the synthesiser: rules, row template, netlist, placement, routing, drawing, views |
| `characterise/` | the characteriser, the Liberty reader, the `specify` generator and the datasheet generator |
| `lef/`, `lib/`, `verilog/` | committed LEF, Liberty and Verilog, checked against rebuilt copies |
| `block/` | the Yosys mapping script and its maps, the block flow, stream, extraction and timing script, the routed block `ripple4`, the path check against ngspice and the exhaustive runs |
| `benches/` | our own SPICE benches: the comparison with the kit's cells, and the swing and level benches that signoff runs for the specification's swing and tie rows |
| `study/` | the check of the study's Tables 1 and 2 |
| `signoff/` | the sign-off configurations (CI and corners), the locked limits and the pending list |
| `doc/` | row template, cells, characterisation, datasheet, corners, the comparison, the block, building one's own block, the study's tables, budget and the design review table |
| `tests/` | unit tests, their cases and fixtures, and the fault patches and scripts |
