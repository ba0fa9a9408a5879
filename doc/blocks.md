# Building a block

Any design made of our cells is placed, routed, streamed and extracted by the same three scripts that build `ripple4`. The design comes to the flow through environment variables, in the way OpenROAD-flow-scripts passes a design's settings to its scripts, and a run with none of them set builds `ripple4` exactly as `make block` does. `doc/ripple4.md` describes the steps of the flow itself.

## Settings

| Variable | Meaning | Default |
| --- | --- | --- |
| `DESIGN_NAME` | top module, which also names the results | `ripple4` |
| `VERILOG_FILES` | gate-level Verilog of our cells, separated by spaces | `block/ripple4.v` |
| `CORE_ROWS` | rows of `evt_hv_site` | 4 |
| `CORE_SITES` | sites in each row | 128 |
| `RESULTS_DIR` | folder for the odb, the DEF, the routed netlist and the router's violation report | `build/block` |

`DESIGN_NAME` and `VERILOG_FILES` are given together or not at all. The name must be a plain Verilog identifier, every file must exist, and one of them must hold the module. Rows and sites must be whole numbers above 0. The flow stops with a line starting `block:` that names the setting when any of this fails, and it also refuses a `RESULTS_DIR` in which the routed netlist would overwrite the design's own Verilog. Once the design is linked, every net other than VDD and VSS must be a signal net, so a constant must come from `evt_tiehi` or `evt_tielo` (see below). The die is the core plus 9 sites at each side and a row height above and below. `make block` clears all five variables, so it builds `ripple4` even when the shell has a design's settings exported.

An 8-bit ripple of `evt_ema_1` (`tests/cases/block/ripple8.v`) is built like this, after `make cells` has written the cells' GDS into `build/gds/`:

```
export DESIGN_NAME=ripple8 VERILOG_FILES=tests/cases/block/ripple8.v CORE_ROWS=4 CORE_SITES=112 RESULTS_DIR=build/ripple8
openroad -no_init -exit block/flow.tcl
python3 block/stream.py --def build/ripple8/ripple8.def
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc block/extract.tcl
```

`block/stream.py` names the top cell after the DEF's `DESIGN` statement and writes the GDS beside the DEF under that name unless `--out` is given. It stops on a DEF with no `DESIGN` or more than one, and when the streamed top cell does not hold every component of the DEF. `block/extract.tcl` reads `DESIGN_NAME` and `RESULTS_DIR` as the flow does and writes the extraction into the same folder.

## Views, tracks and taps

The flow reads the LEF in this order:

1. the kit's technology LEF, `libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef`, for the layers, vias and their rules,
2. our site LEF, `lef/evt_hv_site.lef`, because every cell LEF names the site `evt_hv_site`,
3. the cell LEF in `lef/`, one file a cell.

The design is linked against the typical Liberty, `lib/evt_hv_tt_3p30V_27C.lib`. The kit's own cell LEF and Liberty are never read, so no kit cell can end up in the block.

Tracks are made on every routing layer, Metal1 to Metal5, 0.48 µm across and 0.42 µm up from the die origin. These are the site width and the track pitch of the row template, so every Metal2 track lies on a site line, where our pins sit. The router uses Metal2 to Metal5 and leaves Metal1 to the cells and rails.

The row template allows ties at most 36 µm apart. `tapcell` puts its first tap one distance in and then one every two distances, so it is given half of that, 18 µm, and `evt_tap` is also the end cap at both ends of every row. In ripple8 the top and bottom rows got taps 17.28 µm and 34.56 µm from the row's start, and the two middle rows one tap each, at 34.56 µm and 17.28 µm, so no two ties in a row are more than 34.56 µm apart. Between two taps 17.28 µm apart there are exactly 32 free sites, the width of one EMA, so the core is best sized by counting such gaps rather than by area. Each row of 112 sites in ripple8 has room for three EMAs.

## Mapping a sum with Yosys

Yosys maps a sum or a difference onto `evt_ema_1` with this recipe (the adder is `tests/cases/block/add4.v`):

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
write_verilog -noattr add4_mapped.v
```

Our models carry `specify` blocks with polarity arcs such as `(A +=> CO)`, which `read_verilog` rejects as a syntax error unless `-specify` is given, and `-lib` keeps the models as black boxes. The delays are whole picoseconds under `` `timescale 1ps/1ps``, because Yosys turns a real delay into a string parameter and warns once for each. A testbench compiled after the models must therefore set its own `timescale`, or it runs in picoseconds too.

`synth` turns every `+` and `-` into a `$alu` cell, and `-extra-map` makes its final `techmap` try `block/alu_map.v` before Yosys's own map. That file lays each `$alu` out as one ripple of `evt_ema_1`, with an adder for every result bit that has an operand bit which is not constant. A difference is taken as `A + ~B + 1`, with an inverter on each bit of B and the carry in tied high, as in chain 2 of `ripple4`. Every adder's CO then drives the next adder's CI with no cell between them. Without this map, `extract_fa` finds a difference's adders in the opposite polarity, as `~(~A + B)`, and leaves inverters and buffers between them. A bit above both operands adds only constants to its carry, and `opt` folds it into a wire or an inverter, so the sign of `sub8` is the inverse of the last carry. A `$alu` whose BI is a signal rather than a constant is left to Yosys's own map.

`extract_fa` then finds any full adders left among the gates and replaces each with a `$fa` cell, and `block/fa_map.v` maps every bit of a `$fa` onto one `evt_ema_1`. `opt_clean` removes the gates that the adders replaced, so `abc` is handed only the logic that is left, which is mostly the inverters on B. For `add4` nothing is left and Yosys skips ABC. `hilomap` replaces every constant with the output of a tie cell, and `-singleton` makes one `evt_tiehi` or `evt_tielo` serve all the constants of its value. A SystemVerilog design can be read with `read_slang` in place of the second `read_verilog`, and it gives the same four adders for `add4.v`. The approximate adders are never inferred, so AMA2, SMA and AMA1 are placed by instantiating them by hand, as in `ripple4`.

| Design | Cells after `synth` | Cells after the recipe |
| --- | --- | --- |
| `add4` (`{CO, S} = A + B + CI`, 4 bits) | 4 `evt_ema_1` | 4 `evt_ema_1` |
| `add8c` (`{CO, S} = A + B + CI`, 8 bits) | 8 `evt_ema_1` | 8 `evt_ema_1` |
| `add8_no_carry` (`S = A + B`, 8 bits) | 8 `evt_ema_1` | 8 `evt_ema_1`, and one `evt_tielo` for bit 0's CI |
| `add4_not_b` (`{CO, S} = A + ~B + CI`) | 4 `evt_ema_1`, 5 `$_NOT_` | 4 `evt_ema_1` and 5 `evt_inv_1`, four on B and one for CO |
| `sub8` (`D = A - B`, 8 bits, with the sign in `D[8]`) | 8 `evt_ema_1`, 9 `$_NOT_` | 8 `evt_ema_1`, 9 `evt_inv_1` (eight on B and one for `D[8]`) and one `evt_tiehi` for bit 0's CI |
| `add4_and` (`add4` and `ALL = &A`) | 4 `evt_ema_1`, 3 `$_AND_` | 4 `evt_ema_1` and 3 `$_AND_`, then `abc` stops |

These are the results of Yosys 0.69 on commit 1856255, 2026-12-20, one core. Icarus Verilog runs each mapped netlist beside its source over every input vector, and the two agree for every design but `add4_and`. The tests also follow the chains of `add4`, `add8c`, `add4_not_b` and `sub8` from bit to bit, and every CO is read by the next adder's CI alone. The logs of `add4`, `add8_no_carry` and `sub8` hold no warning about our models. When ABC runs (for `sub8` and `add4_not_b`), it prints three notes about our Liberty: the network is combinational, the genlib reader finds no AND2, NAND2, OR2 or NOR2 gate, and it sets aside the four multi-output adders.

In the same run, a difference with a borrow in, such as `A - B - BI`, reached `synth` as a sum of three terms, which Yosys lowers to a row of full adders in front of a `$alu`, so it took two rows of adders (8 `evt_ema_1` for 4 bits). Written as `A + ~B + !BI`, the same difference gave one `$alu` and one row of 4 `evt_ema_1` with 6 `evt_inv_1`.

The `add8_no_carry` mapped on commit bb92432, before `block/alu_map.v` and with the same cells, was built by the flow with 4 rows of 112 sites on that commit (one core, 47 s). Its `evt_tielo` drives bit 0's CI through a net of type SIGNAL, and detailed routing ended with no violation. We did not stream or extract it.

An earlier mapped `add4`, without the tie cells in the recipe, was built by the flow with 2 rows of 112 sites, streamed and extracted (commit a2dd799, one core, 50 s for the flow). Detailed routing ended with no violation, the block holds 4 `evt_ema_1`, 8 `evt_tap` and 16 `evt_fill_4`, and its extraction has 112 devices. We have not run the kit's DRC or LVS on either block.

## What does not work yet

- Logic beside the adders that needs a gate of two or more inputs stops `abc`. ABC ignores multi-output cells, so of our Liberty it keeps `evt_inv_1` and `evt_buf_1` (and the tie cells, which it does not use), and it warns that it cannot find an AND2, NAND2, OR2 or NOR2 gate. The three `$_AND_` left in `add4_and` end the run with `ERROR: ABC failed with status 6`. Inverters alone are mapped since the buffer is in the Liberty, as in `add4_not_b` and in a design of nothing but `Y = ~A`, which gives one `evt_inv_1`.
- OpenSTA's `report_power` with our Liberty reads about 14 % low on a block whose cells see several inputs move at once, because a Liberty file holds the energy of one input at a time. On the one-chain `ripple4` in counting order it gave 0.862 of ngspice's supply energy, and 0.972 when one input moves at a time (the ripple4 document, section "Several inputs at once").
- signoff's routed check covers `ripple4` alone. A block of one's own gets no DRC, LVS or exhaustive run from the project's make rules.

A constant written in the Verilog (`1'b0` or `1'b1`) reaches OpenROAD as a net of type GROUND or POWER, which the router cannot route (`[ERROR DRT-0305] Net zero_ of signal type GROUND is not routable by TritonRoute`). The flow therefore stops right after linking, with `block: net zero_ is of type GROUND, not SIGNAL`, on any such net. The `hilomap` step of the recipe above gives every constant a tie cell, whose output is an ordinary signal net.

`tests/block/test_yosys.py` runs the recipe on the four designs. `add4`, `add8_no_carry` and `add4_not_b` must give the cells of the table and agree with their sources in Icarus, and `add4_and` is listed as an expected failure until the library has a logic cell of two inputs that ABC can use.

## Tests and run time

`tests/block/test_flow.py` builds ripple8 with 4 rows of 112 sites, streams it and extracts it. It checks that routing ended with 0 violations, that the GDS has `ripple8` as its only top cell and holds every component of the DEF (8 `evt_ema_1`, 14 `evt_tap`, 34 `evt_fill_4`), that no two taps in a row are farther apart than the template's tap pitch, and that the extraction holds 8 × 28 devices. Two runs gave the same DEF. The other cases of the file give the flow a missing or garbled setting and expect it to stop before it reads a view. Two more give it an adder whose carry in is `1'b0` or `1'b1` (`tests/cases/block/constant_carry.v`) and expect it to stop after linking, and one reads the DEF of `make block` and checks that the nets of `ripple4`'s tie cells are routed signal nets.

A run of any block takes about a minute, nearly all of it in the detailed router's pin access. A design of one `evt_inv_1` took 61 s on one core, 57 s of it in pin access. In the run of commit 5c4ae03, 2026-12-20, on two cores (`taskset -c 3,4`, beside other jobs), the whole of `tests/block` took 76 s, and the ripple8 build 55 s of it.
