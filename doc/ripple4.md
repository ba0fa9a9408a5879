# ripple4

`ripple4` is a 4-bit ripple-carry adder built from our own cells, placed and routed by OpenROAD. It has the exact mirror adder (`evt_ema_1`) in bits 0 and 3 and AMA2 (`evt_ama2_1`) in bits 1 and 2. The carry out leaves through two `evt_inv_1` in series until the buffer exists. The block is our proof that the cells abut, tap, fill and route in a real block, and that the routed layout still adds as the models say.

| Port | Direction | Width |
| --- | --- | --- |
| `A` | input | 4 |
| `B` | input | 4 |
| `CI` | input | 1 |
| `S` | output | 4 |
| `CO` | output | 1 |
| `VDD`, `VSS` | supply | 1 |

Note that CI never reaches CO. AMA2 drives its CO from its own A, so bit 1 cuts the carry chain and bit 2 starts a new one at A[2]. The longest paths run from A[2] through bit 3 to S[3] and to CO.

## Flow

`make block` runs three steps, each from the committed views and the cells' GDS.

1. `block/flow.tcl` (OpenROAD) reads the kit's technology LEF, `lef/evt_hv_site.lef`, our cell LEF and the typical Liberty, and links `block/ripple4.v`. The core is two rows of 90 `evt_hv_site` sites (43.2 µm by 8.4 µm), one row height inside a 51.84 µm by 16.8 µm die. Tracks follow the cells' own grid, 0.48 µm across and 0.42 µm up, so every Metal2 track lies on a site line where our pins sit.
2. `tapcell` puts `evt_tap` at both ends of every row as the end cap and gets half the row template's 36 µm tap spacing as its distance. The Metal1 rails follow the rows, and a VDD and VSS pair of Metal2 straps over the end caps at each side joins the rails of both rows and carries the block's supply pins. Pins go on Metal3 at the sides and Metal2 at the top and bottom. Global and detailed placement, then `filler_placement` with `evt_fill_4`, `evt_fill_2` and `evt_fill_1`. The router uses Metal2 to Metal5 and reaches our pins through Via1. The flow stops if detailed routing leaves any violation, and it writes `build/block/ripple4.odb`, a DEF and the routed netlist. The router's seed is fixed, and two runs gave the same DEF.
3. `block/stream.py` (KLayout) reads the DEF with the kit's layer map and fills every cell with its GDS from `build/gds/` into `build/block/ripple4.gds`. `block/extract.tcl` (Magic) flattens that GDS, keeping only the block's pin labels, and extracts it with coupling capacitance into `build/block/ripple4.spice`. Every device gets `pre_layout=0`, as in the netlists the cells were characterised on.

In the run of commit 155812b the block holds 27 instances: the four adders, the two inverters, four end caps, four taps and 13 fill cells, and every fill size is used. `tapcell` placed the taps 17.28 µm and 34.56 µm from the start of both rows, so no two taps in a row are more than 17.28 µm apart. Detailed routing ended with no violation, with 89 µm of Metal2, 115 µm of Metal3 and 36 vias.

## Sign-off

The `[routed]` section of `signoff/evertemp.toml` names the odb and the GDS. signoff's routed check passes in the run of commit 155812b: the block uses every row cell built so far as now drawn, the kit's KLayout DRC finds no violation and LVS matches 84 devices. The check also asks for a layout of every other listed cell, and those items stay on the pending list until the cells exist.

## Exhaustive runs

`make exhaustive` (`python3 -m block.exhaustive`) applies all 512 vectors v = (A << 5) | (B << 1) | CI, one a period, and reads the outputs at the end of each period. The vectors follow the reflected Gray code (period k applies k ^ (k >> 1)), so exactly one input moves at each step, which is the event that the Liberty's energy tables describe (see Energy below). It runs three times.

| Run | Netlist | Models |
| --- | --- | --- |
| Icarus Verilog | the routed netlist `build/block/ripple4.v` | `verilog/`, with their `specify` delays |
| ngspice tt_3p30V_27C | the extraction `build/block/ripple4.spice` | the kit's thick-oxide models |
| ngspice ss_3p00V_125C | the same extraction | the kit's thick-oxide models |

The two ngspice runs go in parallel as two workers, one thread each, with signoff's transient tolerances, an adaptive step of at most 0.1 ns, 0.2 ns input slews and 10 fF on every output. The vector period comes from the slow Liberty. OpenSTA gives 1.103 ns for the longest path (A[2] fall to S[3] rise) on `lib/evt_hv_ss_3p00V_125C.lib`, and the period is twice that, rounded up to 2.5 ns. An output that is not within 10 % of VDD of a rail at the read, a missing vector, a failed simulation or any difference between the runs stops the run with the vector named.

The error distance of a vector is the difference between the 5-bit result (CO, S) and A + B + CI, computed from each run's result. All three runs of commit 155812b (vectors in counting order) and of commit a70c551 (Gray order, 2026-12-20, four cores) give the same 512 results.

| Run | Erroneous vectors | Error rate | Mean error distance | Largest | Smallest nonzero | Total |
| --- | --- | --- | --- | --- | --- | --- |
| Icarus Verilog | 304 of 512 | 59.4 % | 1.875 | 6 | 2 | 960 |
| ngspice tt_3p30V_27C | 304 of 512 | 59.4 % | 1.875 | 6 | 2 | 960 |
| ngspice ss_3p00V_125C | 304 of 512 | 59.4 % | 1.875 | 6 | 2 | 960 |

No vector differs between the runs. The largest distance, 6, occurs in 32 vectors, such as A = 0, B = 6, CI = 0 (vector 12), where AMA2 gives 0 for both S[1] and S[2]. The full report, with the vectors of the largest and the smallest distance, is written to `build/block/exhaustive/ripple4.md`.

## Path delays

The same run times two carry paths at tt_3p30V_27C on the extraction, with the side inputs held (A[0] = 1 and B[0] = 0 pass CI to bit 0's CO, A[1] = 0 opens bit 1's S to its CI, A[3] = 1 and B[3] = 0 pass bit 3's CI to CO). OpenSTA gives the sum of the committed typical Liberty's delays for the same edges with the same slew and loads. The run fails when a ratio lies outside 0.75 to 1.33.

| Path | Edge | ngspice (ns) | Liberty (ns) | Ratio |
| --- | --- | --- | --- | --- |
| CI to S[1] | rise | 0.485 | 0.455 | 1.07 |
| CI to S[1] | fall | 0.548 | 0.521 | 1.05 |
| A[2] to CO | rise | 0.702 | 0.664 | 1.06 |
| A[2] to CO | fall | 0.777 | 0.754 | 1.03 |

The extraction is 3 to 7 % slower because it carries the routed wires' capacitance, which the Liberty sum leaves out. Since CI does not reach CO in this block, the carry path into CO is timed from A[2].

## Energy

The same run checks the Liberty's energies where a user meets them, in OpenSTA's `report_power`, against the supply energy in ngspice. The Icarus bench writes a VCD of every cell pin (`build/block/exhaustive/icarus/ripple4.vcd`), from the read of vector 0 at 2.499 ns to the end of the last period at 1280 ns. OpenROAD's RCX extracts the routed wires of `build/block/ripple4.odb` into SPEF with the kit's `IHP_rcx_patterns.rules`, the rule set that the kit's own LibreLane configuration uses. OpenSTA then reads the typical Liberty, the routed netlist, that SPEF and the VCD, with the 0.2 ns input slew and the 10 fF output loads of the ngspice run, and the total power times the VCD's 1277.5 ns is its energy. The tt_3p30V_27C transient measures the charge that its VDD source delivers over the same window, so no second 512-vector run is needed. The scripts and logs stay in `build/block/exhaustive/power/`.

Both sides count the block's VDD supply only.

| Share | OpenSTA | ngspice |
| --- | --- | --- |
| 10 fF on each output | switching power | drawn from VDD |
| Routed wires and the input pins they drive | switching power, wires from RCX | drawn from VDD, wires from the Magic extraction |
| Inside the cells | internal power from the Liberty | drawn from VDD |
| Leakage | from the Liberty | drawn from VDD |
| Input nets, driven by the ideal input sources | not counted, since no cell drives them | not counted, since the sources are not VDD |

In the run of commit a70c551 (2026-12-20, `taskset -c 0-3 make exhaustive` on the shared 8-core machine), with the Liberty that takes each output's energy as the mean share over its states:

| Figure | Energy (pJ) |
| --- | ---: |
| OpenSTA internal | 61.00 |
| OpenSTA switching | 45.13 |
| OpenSTA leakage | 0.000011 |
| OpenSTA total | 106.13 |
| ngspice VDD source at tt_3p30V_27C | 109.23 |

OpenSTA gives 0.972 of the ngspice energy. The run fails when this ratio lies outside 0.9 to 1.1. The internal part is 57 % of OpenSTA's total, so the band catches the total off by a factor of 1.3 either way and the Liberty's internal energies off by 1.3 either way too (1.14 and 0.84).

The band of ±10 % leaves room for what the two sides do not share. Where we could measure these differences, they are small.

- RCX gives the five output nets 7.1 fF of wire in all. The Magic extraction, less what the cells' own extraction has on their pin nets, gives 9.2 fF on the same nets. With the toggles of the VCD of commit 39472ec, the difference was 2.3 pJ that OpenSTA does not count. The carry nets cannot be compared, because the flat extraction does not name them.
- The leakage is 0.000011 pJ.
- ngspice integrates the supply current with the gear method. On the first 64 vectors it gives 14.435 pJ, and the trapezoidal method gives 14.439 pJ (the same deck cut to 160 ns by a script that imports the module, one core each, commit 39472ec, 2026-12-20).

### Several inputs at once

A Liberty file holds the energy of one input moving at a time. When several inputs of a cell move together, the cell's internal nodes can switch while its output stays, and a ripple adder's sums can glitch while the carry settles. Icarus gives every path a fixed delay and drops a pulse shorter than it, so those glitches are also missing from its VCD. In counting order CI and B[0] move together at every second vector, and up to all nine inputs move at once. We ran the same check in that order before the run moved to the Gray code:

| Run | Order | Liberty | OpenSTA (pJ) | ngspice (pJ) | Ratio |
| --- | --- | --- | --- | --- | ---: |
| commit 39472ec, `taskset -c 5,6` | counting | slowest state's share | 113.50 | 127.40 | 0.891 |
| commit 2a765c3, `taskset -c 3-7` | counting | mean share | 109.81 | 127.40 | 0.862 |
| commit a70c551, `taskset -c 0-3` | Gray | mean share | 106.13 | 109.23 | 0.972 |

The same 512 vectors cost ngspice 18.2 pJ more in counting order than in the Gray order, 14 % of its energy, while OpenSTA's figure moves by 3.7 pJ. That difference comes from events that a Liberty file cannot describe, so the check runs on single-input changes, where it tests the Liberty's sum. A user who runs `report_power` on a block whose inputs move together should expect a figure about 14 % low, as in the second row. The first row's Liberty took the slowest state's share, which is larger than the mean here (67.6 against 63.9 pJ of internal energy in OpenSTA), so it came closer in counting order without being right. We did not run the Gray order on that Liberty.

`read_vcd` needs a clock, so the script creates a virtual one with the vector period. The VCD holds the cell pins only, because OpenSTA 3.1.0's `read_vcd` misreads a bus value whose leading zeros the VCD leaves out (it counted 115 toggles on S[3] where bit 3's S pin has 29). The dump starts once vector 0 has settled, so that the unknown values of the first nanosecond do not count as half toggles. The run stops when any cell pin lacks activity, any signal net lacks parasitics, or a report cannot be read.

Both figures were checked by hand. One inverter with A toggled ten times in 100 ns into 10 fF gets 5.445 µW of switching power from OpenSTA, which is CV² for each of the five charges. Its internal power is the mean of the Liberty's rise and fall entries at 0.2 ns and 10 fF for each toggle, and its leakage the mean of the two states. On the ngspice side, a 100 fF capacitor charged three times from 3.3 V through a switch draws CV² a charge within 2 %. The gear method reads 1 % low on the ideal switch's edges.
