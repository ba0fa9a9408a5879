# ripple4

`ripple4` is a small arithmetic block built from our own cells, placed and routed by OpenROAD. From the same 4-bit operands A and B it forms a sum and a difference in two ripple chains. Chain 1 gives {CO, S} = A + B + CI with the exact mirror adder (`evt_ema_1`) in bits 0 and 3 and AMA2 (`evt_ama2_1`) in bits 1 and 2. Chain 2 gives D = A - B as a 5-bit two's-complement number from SMA (`evt_sma_1`) and AMA1 (`evt_ama1_1`). Every output leaves through its own `evt_buf_1`. The block is our proof that every row cell abuts, taps, fills and routes in a real block, and that the routed layout still computes what the models say.

| Port | Direction | Width | Meaning |
| --- | --- | --- | --- |
| `A` | input | 4 | first operand of both chains |
| `B` | input | 4 | second operand of both chains |
| `CI` | input | 1 | carry in of chain 1 |
| `S` | output | 4 | sum bits of chain 1 |
| `CO` | output | 1 | carry out of chain 1 |
| `D` | output | 5 | A - B from chain 2, read as a signed number |
| `VDD`, `VSS` | supply | 1 | |

## Chain 1

Bit 0 and bit 3 are EMAs, bits 1 and 2 are AMA2, and the carry in is the port CI. Note that CI never reaches CO. AMA2 drives its CO from its own A, so bit 1 cuts the carry chain and bit 2 starts a new one at A[2]. The carry out c4 leaves through `co_buf`, and each sum bit through `s_buf0` to `s_buf3`.

## Chain 2

Chain 2 computes A + ~B + 1. Four `evt_inv_1` (`b_inv0` to `b_inv3`) invert B, SMA sits in bits 0 and 2 and AMA1 in bits 1 and 3, each with A[i] and ~B[i] on its A and B pins, and `evt_tiehi` (`tie_one`) gives bit 0 its carry in of 1. The carries are d1 to d4.

The sign bit D[4] is the sum bit of the operands' extensions, 0 for A and ~0 = 1 for the inverted B, plus d4, so D[4] = !d4. A fifth AMA1 (`sign`) forms it with A = d4, B from `evt_tielo` (`tie_zero`) and CI from `tie_one`. AMA1 gives S = !(B | (A & CI)), which differs from an exact adder only at A B CI = 000, 010 and 111. The sign cell only ever sees 001 and 101, where S is !d4 as an exact adder gives. Its CO is left open. So `tie_one` drives two CI pins and `tie_zero` drives one real input.

| Cell | Differs from an exact full adder at A B CI |
| --- | --- |
| SMA, S = CI & !(A ^ B), CO = B \| (A & CI) | 010 and 100 |
| AMA1, S = !(B \| (A & CI)), CO = B \| (A & CI) | 000, 010 and 111 |

As an example, A = 0 and B = 5 (vector 10) put AMA1 at 010 in bits 1 and 3, where it sets CO and clears S. Chain 2 gives D = 00101, +5 in place of -5, and the sign comes out positive because d4 is set.

The tie outputs are ordinary signal nets. OpenROAD turns a `1'b0` or `1'b1` written in Verilog into a net of type GROUND or POWER, which the router cannot route, so `block/flow.tcl` stops on any net other than VDD and VSS that is not of type SIGNAL, once after linking and again before routing.

The longest path runs from B[0] through its inverter, the four carries of chain 2, the sign cell and its buffer to D[4].

## Flow

`make block` runs three steps, each from the committed views and the cells' GDS.

1. `block/flow.tcl` (OpenROAD) reads the kit's technology LEF, `lef/evt_hv_site.lef`, our cell LEF and the typical Liberty, and links `block/ripple4.v`. The core is four rows of 128 `evt_hv_site` sites (61.44 µm by 16.8 µm), one row height and 9 sites inside a 70.08 µm by 25.2 µm die. The 25 logic cells take 304 of the 512 sites, and global placement reports 70 % utilisation with the taps, under its target density of 0.75. Tracks follow the cells' own grid, 0.48 µm across and 0.42 µm up, so every Metal2 track lies on a site line where our pins sit.
2. `tapcell` puts `evt_tap` at both ends of every row as the end cap and gets half the row template's 36 µm tap spacing as its distance. The Metal1 rails follow the rows, and a VDD and VSS pair of Metal2 straps over the end caps at each side joins the rails of all rows and carries the block's supply pins. Pins go on Metal3 at the sides and Metal2 at the top and bottom. Global and detailed placement, then `filler_placement` with `evt_fill_4`, `evt_fill_2` and `evt_fill_1`. The router uses Metal2 to Metal5 and reaches our pins through Via1. The flow stops if detailed routing leaves any violation, and it writes `build/block/ripple4.odb`, a DEF and the routed netlist. The router's seed is fixed, and a trial run of the same design and core, made before commit be393f6 with the same flow less its check of the net types, gave the same DEF.
3. `block/stream.py` (KLayout) reads the DEF with the kit's layer map and fills every cell with its GDS from `build/gds/` into `build/block/ripple4.gds`. `block/extract.tcl` (Magic) flattens that GDS, keeping only the block's pin labels, and extracts it with coupling capacitance into `build/block/ripple4.spice`. Every device gets `pre_layout=0`, as in the netlists the cells were characterised on.

In the run of commit be393f6 (2026-12-20, `taskset -c 0-2 make block` on the shared 8-core machine, 61 s for the flow) the block holds 89 instances.

| Instances | Count |
| --- | ---: |
| `evt_ema_1`, `evt_ama2_1`, `evt_sma_1` | 2 each |
| `evt_ama1_1` | 3 |
| `evt_inv_1` | 4 |
| `evt_buf_1` | 10 |
| `evt_tiehi`, `evt_tielo` | 1 each |
| `evt_tap` (8 end caps and 9 taps) | 17 |
| `evt_fill_4`, `evt_fill_2`, `evt_fill_1` | 28, 9 and 10 |

`tapcell` placed taps 17.28 µm, 34.56 µm and 51.84 µm from the start of the bottom and top rows, one at 34.56 µm in the second row and two at 17.28 µm and 51.84 µm in the third, so no two ties in a row are more than 34.56 µm apart. Detailed routing ended with no violation, with 270 µm of Metal2, 236 µm of Metal3 and 107 vias. In the DEF the nets `one` and `zero` of the tie cells are routed signal nets (`+ USE SIGNAL`), and only VDD and VSS are special nets. Magic's extraction holds 226 devices, because it counts each finger of the buffers' two-finger output stage as a device of its own.

## Sign-off

The `[routed]` section of `signoff/evertemp.toml` names the odb and the GDS. In `signoff run signoff/evertemp.toml --only routed` on commit d0c2660 (2026-12-20, `taskset -c 0-2`, 15 s) 14 of the 16 items pass: the block uses every row cell built so far as now drawn, the kit's KLayout DRC finds no violation and LVS matches 206 devices. The two items that fail ask for the layouts of `evt_exa_1` and `evt_axa3_1`, which are not built yet and stand on the pending list.

## Exhaustive runs

`make exhaustive` (`python3 -m block.exhaustive`) applies all 512 vectors v = (A << 5) | (B << 1) | CI, one a period, and reads every output of both chains at the end of each period. The vectors follow the reflected Gray code (period k applies k ^ (k >> 1)), so exactly one input moves at each step, which is the event that the Liberty's energy tables describe (see Energy below). It runs three times.

| Run | Netlist | Models |
| --- | --- | --- |
| Icarus Verilog | the routed netlist `build/block/ripple4.v` | `verilog/`, with their `specify` delays |
| ngspice tt_3p30V_27C | the extraction `build/block/ripple4.spice` | the kit's thick-oxide models |
| ngspice ss_3p00V_125C | the same extraction | the kit's thick-oxide models |

The two ngspice runs go in parallel as two workers, one thread each, with signoff's transient tolerances but for the truncation-error factor (`trtol` 7, ngspice's default, in place of signoff's 0.15, as under Run time), an adaptive step of at most 0.1 ns, 0.2 ns input slews and 10 fF on every output. The vector period comes from the slow Liberty. OpenSTA gives 2.513 ns for the longest path from an input to an output (B[0] rise to D[4] rise) on `lib/evt_hv_ss_3p00V_125C.lib`, and the period is twice that, rounded up to 5.5 ns. The sign cell's open CO is left out as an endpoint, because no output of the block follows it. The run fails on an output of either chain that is not within 10 % of VDD of a rail at the read, a missing vector, a failed simulation, or any difference on either chain between Icarus and either ngspice corner, and it names the vector.

The error distance of a vector is computed from each run's outputs. For chain 1 it is the difference between the 5-bit result (CO << 4) | S and A + B + CI, and for chain 2 the difference between D, read as a signed 5-bit number, and A - B. The error rate counts the vectors whose distance is not zero, and the mean is taken over all 512. In the run of commit 6323312 (2026-12-20, `taskset -c 0-2 make exhaustive` on the shared 8-core machine) all three runs give the same 512 results on both chains.

| Chain | Run | Erroneous vectors | Error rate | Mean error distance | Largest | Smallest nonzero |
| --- | --- | --- | --- | --- | --- | --- |
| 1, A + B + CI | Icarus Verilog | 304 of 512 | 59.4 % | 1.875 | 6 | 2 |
| 1, A + B + CI | ngspice tt_3p30V_27C | 304 of 512 | 59.4 % | 1.875 | 6 | 2 |
| 1, A + B + CI | ngspice ss_3p00V_125C | 304 of 512 | 59.4 % | 1.875 | 6 | 2 |
| 2, A - B | Icarus Verilog | 318 of 512 | 62.1 % | 3.234 | 10 | 2 |
| 2, A - B | ngspice tt_3p30V_27C | 318 of 512 | 62.1 % | 3.234 | 10 | 2 |
| 2, A - B | ngspice ss_3p00V_125C | 318 of 512 | 62.1 % | 3.234 | 10 | 2 |

The figures of chain 1 are those of the one-chain block before it. Its largest distance, 6, occurs in 32 vectors, such as A = 0, B = 6, CI = 0 (vector 12), where AMA2 gives 0 for both S[1] and S[2]. Chain 2's largest distance, 10, occurs in 26 vectors, such as vector 10 above. Chain 2 does not use CI, so each of its figures counts every pair of A and B twice. The full report, with the vectors of the largest and the smallest distance of each chain, is written to `build/block/exhaustive/ripple4.md`.

## Path delays

The same run times three carry paths at tt_3p30V_27C on the extraction, two in chain 1 and one in chain 2. Each input moves up and then down in a 5 ns window of its own while the other inputs are held, and every path ends in an output buffer. OpenSTA gives the sum of the committed typical Liberty's delays for the same edges with the same slew and loads. The run fails when a ratio lies outside 0.75 to 1.33.

| Path | Through | Side inputs that open it |
| --- | --- | --- |
| CI to S[1] | bit 0's CO, bit 1's S, `s_buf1` | A[0] = 1 and B[0] = 0 pass CI to bit 0's CO, A[1] = 0 opens bit 1's S to its CI |
| A[2] to CO | bit 2's CO, bit 3's CO, `co_buf` | A[3] = 1 and B[3] = 0 pass bit 3's CI to CO |
| B[1] to D[2] | `b_inv1`, `sub1`'s CO, `sub2`'s S, `d_buf2` | A[1] = 0 makes `sub1`'s CO its B (~B[1]), A[2] = 0 and B[2] = 1 put 0 on both of `sub2`'s operands, so its S is its CI |

The path of chain 2 inverts, so a rising B[1] gives a falling D[2]. It times the inverter, AMA1's B to CO, SMA's CI to S and the buffer. Each moving input rests at 0 outside its own windows. B[2] was 0 in the runs before chain 2's path was added, and bit 2 of chain 1 does not depend on it because AMA2's CO follows its A alone.

The figures below come from the path comparison alone on commit 1caa22a (2026-12-20, one single-threaded ngspice run on the shared 8-core machine, 35 s). Chain 1's four rows are the same to the digits shown as in the run of commit 6323312.

| Path | Edge | ngspice (ns) | Liberty (ns) | Ratio |
| --- | --- | --- | --- | --- |
| CI to S[1] | rise | 0.599 | 0.573 | 1.05 |
| CI to S[1] | fall | 0.629 | 0.618 | 1.02 |
| A[2] to CO | rise | 0.722 | 0.676 | 1.07 |
| A[2] to CO | fall | 0.770 | 0.744 | 1.03 |
| B[1] to D[2] | rise to fall | 0.755 | 0.712 | 1.06 |
| B[1] to D[2] | fall to rise | 0.672 | 0.675 | 1.00 |

The extraction is up to 7 % slower because it carries the routed wires' capacitance, which the Liberty sum leaves out. B[1] fall to D[2] rise is the exception at 0.995. The same comparison on the block built from the cells' own netlists, as in the schematic test of `tests/block/test_path.py`, gives 0.625 ns there (0.925 of the Liberty sum) and 0.706 ns for the opposite edge (0.992). So the wires add about 7 % on both edges of this path (0 to 7 % on chain 1's), and it is the Liberty sum for D[2]'s rise that lies 8 % above the cells' own netlists. We have not looked into which of the four arcs holds that difference.

Since CI does not reach CO in this block, the carry path into CO is timed from A[2]. The arcs of chain 2 that no path here passes through, SMA's A and B to CO and AMA1's CI to S among them, and the sign cell, are checked only through the period and the agreement of the Icarus and ngspice runs. The third path adds two windows, so the deck runs 30 ns in place of 20 ns. The four-window deck of commit 2d4c674 took 29 s on the same extraction, beside the schematic run. On commit 1caa22a the whole of `tests/block/test_path.py`, the schematic run among it, took 25 s and the test on the extraction 38 s, run side by side on the shared machine.

## Energy

The same run checks the Liberty's energies where a user meets them, in OpenSTA's `report_power`, against the supply energy in ngspice. The Icarus bench writes a VCD of the pins of all 25 cell instances (`build/block/exhaustive/icarus/ripple4.vcd`), from the read of vector 0 at 5.499 ns to the end of the last period at 2816 ns. OpenROAD's RCX extracts the routed wires of `build/block/ripple4.odb` into SPEF with the kit's `IHP_rcx_patterns.rules`, the rule set that the kit's own LibreLane configuration uses. OpenSTA then reads the typical Liberty, the routed netlist, that SPEF and the VCD, with the 0.2 ns input slew and the 10 fF output loads of the ngspice run, and the total power times the VCD's 2810.5 ns is its energy. The tt_3p30V_27C transient measures the charge that its VDD source delivers over the same window, so no second 512-vector run is needed. The scripts and logs stay in `build/block/exhaustive/power/`.

Both sides count the block's VDD supply only.

| Share | OpenSTA | ngspice |
| --- | --- | --- |
| 10 fF on each output | switching power | drawn from VDD |
| Routed wires and the input pins they drive | switching power, wires from RCX | drawn from VDD, wires from the Magic extraction |
| Inside the cells | internal power from the Liberty | drawn from VDD |
| Leakage | from the Liberty | drawn from VDD |
| Input nets, driven by the ideal input sources | not counted, since no cell drives them | not counted, since the sources are not VDD |

In the run of commit 6323312:

| Figure | Energy (pJ) |
| --- | ---: |
| OpenSTA internal | 174.4 |
| OpenSTA switching | 96.42 |
| OpenSTA leakage | 0.00009 |
| OpenSTA total | 270.87 |
| ngspice VDD source at tt_3p30V_27C | 275.98 |

OpenSTA gives 0.981 of the ngspice energy. The run fails when this ratio lies outside 0.9 to 1.1. The internal part is 64 % of OpenSTA's total, so with the other parts as they are, the band catches the Liberty's internal energies when they are 1.19 times too high or 0.87 times too low.

The band of ±10 % leaves room for what the two sides do not share. On the one-chain block we measured these differences where we could, and they were small.

- RCX gave the five output nets 7.1 fF of wire in all. The Magic extraction, less what the cells' own extraction has on their pin nets, gave 9.2 fF on the same nets. With the toggles of the VCD of commit 39472ec, the difference was 2.3 pJ that OpenSTA does not count. The carry nets cannot be compared, because the flat extraction does not name them.
- The leakage was 0.000011 pJ, and it is 0.00009 pJ in the two-chain block.
- ngspice integrates the supply current with the gear method. On the first 64 vectors it gave 14.435 pJ, and the trapezoidal method gave 14.439 pJ (the same deck cut to 160 ns by a script that imports the module, one core each, commit 39472ec, 2026-12-20).

We have not repeated these measurements on the two-chain block.

The sign cell's CO drives no net, so RCX gives it no wires. The energy check accepts exactly that one driver without parasitics besides the supplies, and it stops on any other.

### Several inputs at once

A Liberty file holds the energy of one input moving at a time. When several inputs of a cell move together, the cell's internal nodes can switch while its output stays, and a ripple adder's sums can glitch while the carry settles. Icarus gives every path a fixed delay and drops a pulse shorter than it, so those glitches are also missing from its VCD. In counting order CI and B[0] move together at every second vector, and up to all nine inputs move at once. We ran the same check on the one-chain block in that order before the run moved to the Gray code:

| Run | Order | Liberty | OpenSTA (pJ) | ngspice (pJ) | Ratio |
| --- | --- | --- | --- | --- | ---: |
| commit 39472ec, `taskset -c 5,6` | counting | slowest state's share | 113.50 | 127.40 | 0.891 |
| commit 2a765c3, `taskset -c 3-7` | counting | mean share | 109.81 | 127.40 | 0.862 |
| commit a70c551, `taskset -c 0-3` | Gray | mean share | 106.13 | 109.23 | 0.972 |

The same 512 vectors cost ngspice 18.2 pJ more in counting order than in the Gray order, 14 % of its energy, while OpenSTA's figure moved by 3.7 pJ. That difference comes from events that a Liberty file cannot describe, so the check runs on single-input changes, where it tests the Liberty's sum. A user who runs `report_power` on a block whose inputs move together should expect a figure about 14 % low, as in the second row. The first row's Liberty took the slowest state's share, which is larger than the mean here (67.6 against 63.9 pJ of internal energy in OpenSTA), so it came closer in counting order without being right. We did not run the Gray order on that Liberty, and we have not run the two-chain block in counting order.

`read_vcd` needs a clock, so the script creates a virtual one with the vector period. The VCD holds the cell pins only, because OpenSTA 3.1.0's `read_vcd` misreads a bus value whose leading zeros the VCD leaves out (it counted 115 toggles on S[3] where bit 3's S pin had 29). The bench names every cell instance of `block/ripple4.v` in its `$dumpvars`, and the dump starts once vector 0 has settled, so that the unknown values of the first period do not count as half toggles. The run stops when any cell pin lacks activity, any signal net lacks parasitics, or a report cannot be read.

Both figures were checked by hand. One inverter with A toggled ten times in 100 ns into 10 fF gets 5.445 µW of switching power from OpenSTA, which is CV² for each of the five charges. Its internal power is the mean of the Liberty's rise and fall entries at 0.2 ns and 10 fF for each toggle, and its leakage the mean of the two states. On the ngspice side, a 100 fF capacitor charged three times from 3.3 V through a switch draws CV² a charge within 2 %. The gear method reads 1 % low on the ideal switch's edges.

## Run time

In the run of commit 6323312 `make exhaustive` took 2264 s: under 0.1 s for Icarus, 2243 s for the tt_3p30V_27C transient and 2030 s for ss_3p00V_125C beside it, and 0.5 s for the energy comparison. The one-chain block took 342 to 412 s in the two-core CI runs. The second chain, the inverters and the buffers bring the devices from 84 to 226, and the period grows from 2.5 ns to 5.5 ns. The time does not depend on the longest step. On the first 51 vectors at tt (the decks of commit 6323312 cut short, each on a core of its own, 2026-12-20) a step of at most 0.1, 0.5 and 1 ns took 192, 191 and 185 s. A count of the time points on the first 11 vectors gave about 300 accepted and 100 rejected points a vector, three quarters of the time in the device models' evaluation. So the cost follows the devices and the events, which switch both chains at different times.

That is far over the stage's 8 minutes, so the 512-vector runs now take ngspice's default `trtol` of 7, and every other option stays signoff's (`reltol` 1e-3, `abstol`, `chgtol`, gear). The same decks of commit 6323312 with only `trtol` changed took 705 s at tt and 771 s at ss, each on a core of its own beside `make corners` on the other cores (2026-12-20). Both corners gave the same result at all 512 vectors as with 0.15, the output nearest the middle at any read was 0.38 µV from its rail at tt and 0.96 µV at ss with either setting, and the VDD energy over the window differed by 0.11 % (276.29 against 275.98 pJ). The path decks keep signoff's 0.15, because their delays are compared with the Liberty to a few percent. `tests/block/test_transient.py` and `tests/block/test_path.py` check that each deck carries the options it should.
