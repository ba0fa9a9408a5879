# Building a block

Any design made of our cells is placed, routed, streamed and extracted by the same three scripts that build `ripple4`, and timed by a fourth. The design comes to the flow through environment variables, in the way OpenROAD-flow-scripts passes a design's settings to its scripts, and a run with none of them set builds `ripple4` exactly as `make block` does. `doc/ripple4.md` describes the steps of the flow itself.

## Settings

| Variable | Meaning | Default |
| --- | --- | --- |
| `DESIGN_NAME` | top module, which also names the results | `ripple4` |
| `VERILOG_FILES` | gate-level Verilog of our cells, separated by spaces | `block/ripple4.v` |
| `CORE_ROWS` | rows of `evt_hv_site` | 6 |
| `CORE_SITES` | sites in each row | 128 |
| `INSERT_TIE_CELLS` | 1 gives every constant net its own `evt_tielo` or `evt_tiehi` | 0 |
| `BUFFER_PORTS` | 1 puts an `evt_buf_1` on every input and output port and then runs `repair_design` | 0 |
| `RESULTS_DIR` | folder for the odb, the DEF, the routed netlist, the SPEF and the router's violation report | `build/block` |

`DESIGN_NAME` and `VERILOG_FILES` are given together or not at all. The name must be a plain Verilog identifier, every file must exist, and one of them must hold the module. Rows and sites must be whole numbers above 0, and `INSERT_TIE_CELLS` and `BUFFER_PORTS` are 0 or 1. The flow stops with a line starting `block:` that names the setting when any of this fails, and it also refuses a `RESULTS_DIR` in which the routed netlist would overwrite the design's own Verilog. Once the design is linked, every net other than VDD and VSS must be a signal net, so a constant must come from `evt_tiehi` or `evt_tielo` (see below). The die is the core plus 9 sites at each side and a row height above and below. `make block` clears all seven variables, so it builds `ripple4` even when the shell has a design's settings exported.

With `INSERT_TIE_CELLS=1` the flow runs OpenROAD's `insert_tiecells` with `evt_tielo/LO` and `evt_tiehi/HI` right after linking, ahead of the check of the net types. Each constant net then gets one tie cell, which drives all of its loads through a net of type SIGNAL. This serves a netlist written by hand or by a tool that has no `hilomap` step, which does the same job in the Yosys recipe below. With `BUFFER_PORTS=1` the flow runs `buffer_ports` with `evt_buf_1` after global placement, so that every input port drives one buffer and every output port is driven by one, and then `repair_design`, which mends slew, capacitance and fanout against the Liberty's limits with the same buffer. The new buffers join VDD and VSS through a second `global_connect`. Without it their supply pins stay unconnected in the odb, and signoff's LVS of the routed block fails on them.

The resizer estimates its wires from the resistance and capacitance a micron of the router's layers. The flow reads them on every run from the `LAYERS_RC` and `VIAS_R` entries of the kit's LibreLane configuration, `libs.tech/librelane/config.tcl` (the values that OpenROAD-flow-scripts keeps in its platform's `setRC.tcl`), sets every layer and via listed there with `set_layer_rc`, and gives the resizer the mean of Metal2 to Metal5 with `set_wire_rc -signal -layers`. Without these values the resizer warns EST-0018 and EST-0027 and falls back on wire-load models. The flow stops when a value is not a number above 0, or when Metal2 to Metal5 or Via1 to Via4 has none. The two settings and the wire RC leave `ripple4` as it was. With every setting unset, the flow of commit 4f0f7e0 wrote the same `ripple4.def` and `ripple4.v`, byte for byte, as the flow of commit 97433e8 before them. Only the odb differs, because `set_layer_rc` also stores the values in its layers, and RCX on it gave the same SPEF as on the odb of commit 97433e8.

The flow writes its results under temporary names (`ripple4.def.partial` and the like) and moves them into place once all are written, the DEF last, because the DEF is the target of `make block`. A run also deletes the design's earlier results when it starts. A run that stops or crashes therefore leaves no DEF behind that make could take as up to date, and the next `make block` runs the flow again.

An 8-bit ripple of `evt_ema_1` (`tests/cases/block/ripple8.v`) is built like this, after `make cells` has written the cells' GDS into `build/gds/`:

```
export DESIGN_NAME=ripple8 VERILOG_FILES=tests/cases/block/ripple8.v CORE_ROWS=4 CORE_SITES=112 RESULTS_DIR=build/ripple8
openroad -no_init -exit block/flow.tcl
python3 block/stream.py --def build/ripple8/ripple8.def
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc block/extract.tcl
```

`block/stream.py` names the top cell after the DEF's `DESIGN` statement and writes the GDS beside the DEF under that name unless `--out` is given. It stops on a DEF that does not end with `END DESIGN` (`stream: FILE does not end with END DESIGN, so it was cut short; delete it and run the flow again`), on one with no `DESIGN` or more than one, and when the streamed top cell does not hold every component of the DEF. `block/extract.tcl` reads `DESIGN_NAME` and `RESULTS_DIR` as the flow does and writes the extraction into the same folder.

## Views, tracks and taps

The flow reads the LEF in this order:

1. the kit's technology LEF, `libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef`, for the layers, vias and their rules,
2. our site LEF, `lef/evt_hv_site.lef`, because every cell LEF names the site `evt_hv_site`,
3. the cell LEF in `lef/`, one file a cell.

The design is linked against the typical Liberty, `lib/evt_hv_tt_3p30V_27C.lib`. The kit's own cell LEF and Liberty are never read, so no kit cell can end up in the block. Two more files come from the kit's LibreLane folder, `config.tcl` with the wire RC (see above) and the RCX rules `openrcx/IHP_rcx_patterns.rules`, with which the flow extracts the routed wires into `DESIGN.spef` (see "Parasitics and timing" below).

Tracks are made on every routing layer, Metal1 to Metal5, 0.48 µm across and 0.42 µm up from the die origin. These are the site width and the track pitch of the row template, so every Metal2 track lies on a site line, where our pins sit. The router uses Metal2 to Metal5 and leaves Metal1 to the cells and rails.

The row template allows ties at most 36 µm apart. `tapcell` puts its first tap one distance in and then one every two distances, so it is given half of that, 18 µm, and `evt_tap` is also the end cap at both ends of every row. In ripple8 the top and bottom rows got taps 17.28 µm and 34.56 µm from the row's start, and the two middle rows one tap each, at 34.56 µm and 17.28 µm, so no two ties in a row are more than 34.56 µm apart. Between two taps 17.28 µm apart there are exactly 32 free sites, the width of one EMA, so the core is best sized by counting such gaps rather than by area. Each row of 112 sites in ripple8 has room for three EMAs.

## Mapping a sum with Yosys

Yosys maps a sum or a difference onto `evt_ema_1` with our recipe, the Yosys Tcl script `block/map.tcl`. It reads its settings from the environment as the flow does, and it writes the mapped netlist as `DESIGN_mapped.v` into `RESULTS_DIR`, where the flow can take it as `VERILOG_FILES`. For the adder `tests/cases/block/add4.v` it is run like this:

```
export DESIGN_NAME=add4 RTL_FILES=tests/cases/block/add4.v RESULTS_DIR=build/add4
yosys -c block/map.tcl
```

| Variable | Meaning | Default |
| --- | --- | --- |
| `DESIGN_NAME` | top module, which also names the netlist | none |
| `RTL_FILES` | the design's Verilog or SystemVerilog, separated by spaces | none |
| `RESULTS_DIR` | folder for `DESIGN_mapped.v` | `build/block` |

The script finds our models, its two maps and the Liberty from its own folder, so it runs from any working folder. A file that ends in `.sv` is read with `read_slang`, which is built into our Yosys, and any other file with `read_verilog`. For `add4` the script runs these commands, shown here with paths from the project's root:

```
read_verilog -specify -lib verilog/*.v
read_verilog tests/cases/block/add4.v
synth -top add4 -flatten -extra-map block/alu_map.v
extract_fa
techmap -map block/fa_map.v
opt_clean
abc -liberty lib/evt_hv_tt_3p30V_27C.lib
opt_clean
hilomap -singleton -hicell evt_tiehi HI -locell evt_tielo LO
write_verilog -noattr build/add4/add4_mapped.v
```

Our models carry `specify` blocks with polarity arcs such as `(A +=> CO)`, which `read_verilog` rejects as a syntax error unless `-specify` is given, and `-lib` keeps the models as black boxes. The delays are whole picoseconds under `` `timescale 1ps/1ps``, because Yosys turns a real delay into a string parameter and warns once for each. A testbench compiled after the models must therefore set its own `timescale`, or it runs in picoseconds too.

`synth` turns every `+` and `-` into a `$alu` cell, and `-extra-map` makes its final `techmap` try `block/alu_map.v` before Yosys's own map. That file lays each `$alu` out as one ripple of `evt_ema_1`, with an adder for every result bit that has an operand bit which is not constant. A difference is taken as `A + ~B + 1`, with an inverter on each bit of B and the carry in tied high, as in chain 2 of `ripple4`. Every adder's CO then drives the next adder's CI with no cell between them. Without this map, `extract_fa` finds a difference's adders in the opposite polarity, as `~(~A + B)`, and leaves inverters and buffers between them. A bit above both operands adds only constants to its carry, and `opt` folds it into a wire or an inverter, so the sign of `sub8` is the inverse of the last carry. A `$alu` whose BI is a signal rather than a constant is left to Yosys's own map.

`extract_fa` then finds any full adders left among the gates and replaces each with a `$fa` cell, and `block/fa_map.v` maps every bit of a `$fa` onto one `evt_ema_1`. `opt_clean` removes the gates that the adders replaced, so `abc` is handed only the logic that is left, which is mostly the inverters on B. For `add4` nothing is left, and the script skips `abc`. Otherwise the script writes the design out as RTLIL, runs `abc` on it in a second Yosys and reads the result back. A failing ABC ends Yosys at once, so in the script's own Yosys it would leave no chance to name the cells that ABC was given. `hilomap` replaces every constant with the output of a tie cell, and `-singleton` makes one `evt_tiehi` or `evt_tielo` serve all the constants of its value. `tests/cases/block/add4.sv`, the same adder in SystemVerilog, is read with `read_slang` and gives the same four adders. The approximate adders are never inferred, so AMA2, SMA and AMA1 are placed by instantiating them by hand, as in `ripple4`.

| Design | Cells after `synth` | Cells after the recipe |
| --- | --- | --- |
| `add4` (`{CO, S} = A + B + CI`, 4 bits) | 4 `evt_ema_1` | 4 `evt_ema_1` |
| `add8c` (`{CO, S} = A + B + CI`, 8 bits) | 8 `evt_ema_1` | 8 `evt_ema_1` |
| `add8_no_carry` (`S = A + B`, 8 bits) | 8 `evt_ema_1` | 8 `evt_ema_1`, and one `evt_tielo` for bit 0's CI |
| `add4_not_b` (`{CO, S} = A + ~B + CI`) | 4 `evt_ema_1`, 5 `$_NOT_` | 4 `evt_ema_1` and 5 `evt_inv_1`, four on B and one for CO |
| `sub8` (`D = A - B`, 8 bits, with the sign in `D[8]`) | 8 `evt_ema_1`, 9 `$_NOT_` | 8 `evt_ema_1`, 9 `evt_inv_1` (eight on B and one for `D[8]`) and one `evt_tiehi` for bit 0's CI |
| `add4_and` (`add4` and `ALL = &A`) | 4 `evt_ema_1`, 3 `$_AND_` | 4 `evt_ema_1` and 3 `$_AND_`, then `abc` stops |

The script stops with a line starting `map:` and a non-zero exit when `DESIGN_NAME` or `RTL_FILES` is missing, when the name is not a plain Verilog identifier, when a file does not exist, when none of the files holds the module, and when `RESULTS_DIR` would put the netlist over one of the design's own files. It deletes the earlier netlist when it starts and writes the new one only once every cell in it is one of ours, so a run that stops leaves no netlist for the flow. When ABC fails, the stop names the cells it was given, as for `add4_and`:

```
map: abc failed on the cells of add4_and that are not ours, 3 $_AND_ (ERROR: ABC failed with status 6)
```

A cell that ABC leaves alone stops the script after `hilomap`. The register of `tests/cases/block/add4_reg.v`, a sum held in flip-flops, gives `map: add4_reg keeps cells that are not ours, 5 $_DFF_P_`.

These are the results of Yosys 0.69 on commit 1856255, 2026-12-20, one core, from the commands run one by one. On commit 57a0fdc (2026-12-20, one core with `taskset -c 6`), `block/map.tcl` wrote the same netlists, byte for byte, as those commands for `add4`, `add8c`, `add8_no_carry`, `add4_not_b` and `sub8`, in 0.12 s to 0.42 s each. Icarus Verilog runs each mapped netlist beside its source over every input vector, and the two agree for every design but `add4_and`. The tests also follow the chains of `add4`, `add8c`, `add4_not_b` and `sub8` from bit to bit, and every CO is read by the next adder's CI alone. The logs of `add4`, `add8_no_carry` and `sub8` hold no warning about our models. When ABC runs (for `sub8` and `add4_not_b`), it prints three notes about our Liberty: the network is combinational, the genlib reader finds no AND2, NAND2, OR2 or NOR2 gate, and it sets aside the four multi-output adders.

In the same run, a difference with a borrow in, such as `A - B - BI`, reached `synth` as a sum of three terms, which Yosys lowers to a row of full adders in front of a `$alu`, so it took two rows of adders (8 `evt_ema_1` for 4 bits). Written as `A + ~B + !BI`, the same difference gave one `$alu` and one row of 4 `evt_ema_1` with 6 `evt_inv_1`.

The `add8_no_carry` mapped on commit bb92432, before `block/alu_map.v` and with the same cells, was built by the flow with 4 rows of 112 sites on that commit (one core, 47 s). Its `evt_tielo` drives bit 0's CI through a net of type SIGNAL, and detailed routing ended with no violation. We did not stream or extract it.

An earlier mapped `add4`, without the tie cells in the recipe, was built by the flow with 2 rows of 112 sites, streamed and extracted (commit a2dd799, one core, 50 s for the flow). Detailed routing ended with no violation, the block holds 4 `evt_ema_1`, 8 `evt_tap` and 16 `evt_fill_4`, and its extraction has 112 devices. We have not run the kit's DRC or LVS on either block.

## From Verilog to a timed block

A block of one's own goes from plain Verilog to a routed, extracted and timed block through the commands below, run from the project's root after `make cells`. Our example is `tests/cases/block/add8c.v`, which holds `{CO, S} = A + B + CI` on 8 bits. One set of settings serves every step. `block/map.tcl` maps `RTL_FILES` into `build/add8c/add8c_mapped.v`, which the flow then reads as `VERILOG_FILES`. The run in the table below mapped add8c before the script existed, with the same Yosys commands saved as `build/add8c/map.ys`. On commit 57a0fdc the script wrote the same `add8c_mapped.v`, byte for byte, as that run left in `build/add8c`.

```
export DESIGN_NAME=add8c RTL_FILES=tests/cases/block/add8c.v VERILOG_FILES=build/add8c/add8c_mapped.v CORE_ROWS=6 CORE_SITES=112 BUFFER_PORTS=1 RESULTS_DIR=build/add8c
yosys -q -c block/map.tcl
openroad -no_init -exit block/flow.tcl
python3 block/stream.py --def build/add8c/add8c.def
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc block/extract.tcl
sta -no_init -no_splash -exit block/timing.tcl
python3 -m block.spice_path --hold A=255 --hold B=0 --hold CI=0
signoff run block/signoff.toml --only routed
```

The 8 adders need 8 gaps of 32 sites between taps, and the 26 port buffers (17 inputs and 9 outputs) 208 sites more, so the core has 6 rows of 112 sites. We ran these commands on commit 4f0f7e0 (2026-12-20, one core with `taskset -c 4`, beside other jobs).

| Step | Result | Time |
| --- | --- | ---: |
| Yosys | 8 `evt_ema_1` | 0.2 s |
| flow | 17 input and 9 output buffers, nothing added by `repair_design`, no EST warning, 0 violations after detailed routing, 59 nets in the SPEF | 59 s |
| stream | 8 `evt_ema_1`, 26 `evt_buf_1`, 20 `evt_tap`, 30 `evt_fill_4`, 2 `evt_fill_2` and 4 `evt_fill_1` | 0.7 s |
| extraction | 380 devices | 1.2 s |
| timing | longest path 3.790 ns at tt_3p30V_27C and 5.761 ns at ss_3p00V_125C | 0.15 s |
| path in ngspice | 3.902 ns, 1.030 times OpenSTA's | 37 s |
| signoff | KLayout DRC without violation, LVS of 328 devices | 37 s |

The next two sections explain the last three steps.

## Parasitics and timing

After detailed routing the flow runs OpenROAD's RCX on the routed wires with the kit's `IHP_rcx_patterns.rules`, the rule set that the kit's own LibreLane configuration and `block/exhaustive/power.py` use, and writes `DESIGN.spef` into `RESULTS_DIR`. It holds a net for every signal net of the DEF.

`block/timing.tcl` is an OpenSTA script that times a routed block at both CI corners in one run. It reads `DESIGN_NAME` and `RESULTS_DIR` as the flow does, and it takes its constraints from `block/block.sdc` unless `SDC_FILE` names another file. It defines the two corners with the committed Liberty files `lib/evt_hv_tt_3p30V_27C.lib` and `lib/evt_hv_ss_3p00V_125C.lib`, reads the routed netlist `DESIGN.v`, the SDC and the one SPEF for both corners, and prints the longest path of each corner in full and then as one line.

`block/block.sdc` times every path from an input port to an output port against a virtual clock of 10 ns with no input or output delay, as a block without a clock of its own is usually constrained. The slack is then 10 ns less the arrival, and a block with a real budget gets an SDC of its own with that period. Every input has a 0.2 ns slew (20 to 80 %) and every output a 10 fF load, the figures of the ngspice runs of `ripple4`.

The script stops with a line starting `timing DESIGN:` and a non-zero exit on a missing Liberty, netlist, SPEF or SDC file, on any line from OpenSTA that starts with `Warning` or `Error` (such as a port of the SDC or a net of the SPEF that the netlist lacks), and on any net with two or more pins that the SPEF gives no wires. A driver whose net reaches nothing else, such as the supply ports or the open CO of `ripple4`'s sign cell, has no wires to annotate and is let through. OpenSTA sends Tcl's standard error to its own report, so the line appears on standard output. For add8c the script printed these lines:

```
timing add8c tt_3p30V_27C: longest path B[0] fall to S[7] rise, arrival 3.790 ns, slack 6.210 ns
timing add8c ss_3p00V_125C: longest path B[0] fall to S[7] rise, arrival 5.761 ns, slack 4.239 ns
```

The path runs through B[0]'s input buffer, the carries of bits 0 to 6, the sum of bit 7 and the output buffer of S[7].

`python3 -m block.spice_path` checks the longest path at tt_3p30V_27C against ngspice on the Magic extraction. It runs `block/timing.tcl`, takes the path that it names, and simulates `DESIGN.spice` once. In that transient the path's start moves in the same direction on a straight ramp with the SDC's slew, every other input is held at the level given with `--hold` (a bus takes a whole number, whose bit 0 goes to NAME[0]), and every output carries the SDC's load. The delay runs from the input's 50 % crossing to the output's last 50 % crossing. The run stops when the output does not go from one rail to the other, because the held levels then do not open the path, and it fails when ngspice over OpenSTA lies outside 0.9 to 1.1. The transient uses signoff's tolerances, as the carry paths of `ripple4` do. For add8c, A = 255, B = 0 and CI = 0 let the carry pass from bit 0 to bit 7, so a falling B[0] pulls every carry low and raises S[7].

| Path at tt_3p30V_27C | OpenSTA with the SPEF (ns) | ngspice on the extraction (ns) | Ratio |
| --- | ---: | ---: | ---: |
| B[0] fall to S[7] rise | 3.790 | 3.902 | 1.030 |

This is the run of commit 4f0f7e0 in the table above. Both sides carry the routed wires, OpenSTA from RCX and ngspice from Magic's extraction, so the band is narrower than the 0.75 to 1.33 of `ripple4`'s carry paths in the ripple4 document, where OpenSTA has no wires.

## Signoff of one's own block

signoff's routed check judges a routed block against the library's row cells. `signoff/evertemp.toml` points it at `ripple4`, which must use every row cell. A block of one's own is judged through a configuration of its own, with the library's cells and a `[routed]` section that names the block's odb and GDS. `block/signoff.toml` is such a configuration, with the block's name and folder as variables:

```toml
kind = "cells"
kit = "ihp-sg13g2"
name = "$design"

[vars]
design = "add8c"
results = "build/add8c"

[library]
cells = [
    "evt_inv_1", "evt_buf_1", "evt_tiehi", "evt_tielo",
    "evt_tap", "evt_fill_1", "evt_fill_2", "evt_fill_4",
    "evt_ema_1", "evt_ama2_1", "evt_sma_1", "evt_ama1_1",
]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"
lef = ["lef/evt_hv_site.lef", "lef/{cell}.lef"]
tap = "evt_tap"
verilog = "verilog/{cell}.v"

[routed]
odb = "$results/$design.odb"
gds = "$results/$design.gds"
```

`signoff run block/signoff.toml --only routed` runs the kit's KLayout DRC and signoff's LVS on `build/add8c`, and `-D design=NAME -D results=FOLDER` points it at another block. The check also has a `uses/CELL` item for every cell of `[library]`, which fails for every cell that the block does not use. The verdict on a block of one's own is therefore FAIL however clean its layout is, and its `lvs` and `drc/KLayout` items are read on their own. A `[library]` that lists only the block's cells has no such items to fail, but it has to follow the block, so the example keeps the library's whole list. The run of commit 4f0f7e0 in the table above, when the file was still `tests/cases/block/block_signoff.toml`, printed these lines:

```
signoff 1.6c: add8c (cells, ihp-sg13g2); logs in build/signoff/add8c
FAIL  routed       8 of 14 items passed, 36 s
        fail uses/evt_ama1_1: add8c has no instance of it
        fail uses/evt_ama2_1: add8c has no instance of it
        fail uses/evt_inv_1: add8c has no instance of it
        fail uses/evt_sma_1: add8c has no instance of it
        fail uses/evt_tiehi: add8c has no instance of it
        fail uses/evt_tielo: add8c has no instance of it
        note: the block's timing, antennas and density are not checked here
SIGNOFF FAIL add8c (not signed off): 0 passed; failed: routed; not run: lock, drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, spec, rebuilt, goals, faults
```

The eight items that passed are printed with `-v` and stand in `build/signoff/add8c/report.json`: `uses` of `evt_buf_1`, `evt_ema_1`, `evt_fill_1`, `evt_fill_2`, `evt_fill_4` and `evt_tap`, `lvs: 328 devices match` and `drc/KLayout: no violation`. LVS counts 52 devices fewer than the extraction, because signoff merges the two fingers of each buffer's output stage, which Magic extracts as devices of their own.

## What does not work yet

- Logic beside the adders that needs a gate of two or more inputs stops `abc`. ABC ignores multi-output cells, so of our Liberty it keeps `evt_inv_1` and `evt_buf_1` (and the tie cells, which it does not use), and it warns that it cannot find an AND2, NAND2, OR2 or NOR2 gate. The three `$_AND_` left in `add4_and` end the run with `ERROR: ABC failed with status 6`. Inverters alone are mapped since the buffer is in the Liberty, as in `add4_not_b` and in a design of nothing but `Y = ~A`, which gives one `evt_inv_1`.
- OpenSTA's `report_power` with our Liberty reads about 14 % low on a block whose cells see several inputs move at once, because a Liberty file holds the energy of one input at a time. On the one-chain `ripple4` in counting order it gave 0.862 of ngspice's supply energy, and 0.972 when one input moves at a time (the ripple4 document, section "Several inputs at once").
- A block of one's own gets no make rule and no exhaustive run. Its DRC and LVS run through a signoff configuration of its own, whose verdict is FAIL by design (section "Signoff of one's own block").

A constant written in the Verilog (`1'b0` or `1'b1`) reaches OpenROAD as a net of type GROUND or POWER, which the router cannot route (`[ERROR DRT-0305] Net zero_ of signal type GROUND is not routable by TritonRoute`). With the tie cells left off, the flow therefore stops right after linking, with `block: net zero_ is of type GROUND, not SIGNAL`, on any such net. The `hilomap` step of the recipe above and the flow's `INSERT_TIE_CELLS=1` each give every constant a tie cell, whose output is an ordinary signal net.

`tests/block/test_yosys.py` maps the six designs of the table above. Five must give the cells of the table and agree with their sources in Icarus, and `add4_and` is a listed miss (a strict expected failure) until the library has a logic cell of two inputs that ABC can use. The file also plants a buffer between two adders of `sub8`, which the chain check must find, and real-number delays in the inverter's model, which must make Yosys warn. Its other cases read `add4.sv` through `read_slang` into the same cells and run `block/map.tcl` into its stops.

## Tests and run time

`tests/block/test_flow.py` builds ripple8 with 4 rows of 112 sites, streams it and extracts it. It checks that routing ended with 0 violations, that no `.partial` file is left, that the SPEF holds every signal net of the DEF, that the log holds no EST warning, that the GDS has `ripple8` as its only top cell and holds every component of the DEF (8 `evt_ema_1`, 14 `evt_tap`, 34 `evt_fill_4`), that no two taps in a row are farther apart than the template's tap pitch, and that the extraction holds 8 × 28 devices. Two runs gave the same DEF. On the same build it checks the longest path (A[0] or B[0] falling to S[7] or CO) with `block/spice_path.py` within 0.9 to 1.1.

A second build, of `tests/cases/block/constant_carries.v` (two adders whose carries in are `1'b0` and `1'b1`) with `INSERT_TIE_CELLS=1` and `BUFFER_PORTS=1`, checks that one `evt_tielo` and one `evt_tiehi` drive the two CI pins through routed signal nets, that the net of every port reaches exactly one `evt_buf_1` of its own, whose supply pins are on VDD and VSS, and that the log holds no EST warning.

The other cases of the file give the flow a missing or garbled setting and expect it to stop before it reads a view. Others give it a copy of the kit whose LibreLane configuration has a value of 0, below 0 or not a number, or lacks a value, the whole file or the RCX rules, and expect the same. A value just above 0 takes the flow on to linking. Two give it an adder whose carry in is `1'b0` or `1'b1` (`tests/cases/block/constant_carry.v`) with the tie cells left off and expect it to stop after linking. One runs the flow through a wrapper that skips detailed routing and cuts the DEF short halfway through writing it, then expects no DEF under the design's name, the cut file beside it as `ripple8.def.partial`, and the stream's message above on that file. One reads the DEF of `make block` and checks that the nets of `ripple4`'s tie cells are routed signal nets.

`tests/block/test_timing.py` runs `block/timing.tcl` on `tests/cases/block/ripple4_routed.v` and `ripple4_routed.spef`, a SPEF that `make block` wrote for `ripple4`. It expects the paths B[0] rise to E[3] rise at tt and A[0] fall to E[3] rise at ss, both through chain 3, the slower at ss, and a longer arrival with the SPEF's capacitance than with it set to zero. It expects the script to stop on a garbled setting, a missing netlist, SPEF or SDC, a net without wires, a warning or an error from OpenSTA, and an SDC without a clock. The rest of the file checks the parts of `block/spice_path.py` that need no ngspice run, with cases on both sides of its limits and missing or garbled inputs.

A run of any block takes about a minute, nearly all of it in the detailed router's pin access. A design of one `evt_inv_1` took 61 s on one core, 57 s of it in pin access. In the run of commit 2c75244, 2026-12-20, on two cores (`taskset -c 6,7`, beside other jobs), `tests/block/test_flow.py` and `tests/block/test_timing.py` took 119 s together. Of that, the ripple8 build took 53 s, the constant_carries build 31 s and the ngspice path 22 s, and all the rest 13 s.
