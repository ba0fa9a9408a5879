# ripple4

`ripple4` is a small arithmetic block built from our own cells, placed and routed by OpenROAD. From the same 4-bit operands A and B it forms two sums and a difference in three ripple chains. Chain 1 gives {CO, S} = A + B + CI with the exact mirror adder (`evt_ema_1`) in bits 0 and 3 and AMA2 (`evt_ama2_1`) in bits 1 and 2. Chain 2 gives D = A - B as a 5-bit two's-complement number from SMA (`evt_sma_1`) and AMA1 (`evt_ama1_1`). Chain 3 gives E = A + B + CI with the XNOR-based exact adder EXA (`evt_exa_1`) in bits 0 and 3 and AXA3 (`evt_axa3_1`) in bits 1 and 2. The outputs of chains 1 and 2 leave through their own `evt_buf_1`, and those of chain 3 straight from its adders. The block is our proof that every row cell abuts, taps, fills and routes in a real block, and that the routed layout still computes what the models say.

| Port | Direction | Width | Meaning |
| --- | --- | --- | --- |
| `A` | input | 4 | first operand of all three chains |
| `B` | input | 4 | second operand of all three chains |
| `CI` | input | 1 | carry in of chains 1 and 3 |
| `S` | output | 4 | sum bits of chain 1 |
| `CO` | output | 1 | carry out of chain 1 |
| `D` | output | 5 | A - B from chain 2, read as a signed number |
| `E` | output | 5 | A + B + CI from chain 3, with its carry out in E[4] |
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

Chain 2's longest path runs from B[0] through its inverter, the four carries, the sign cell and its buffer to D[4].

## Chain 3

Chain 3 adds A + B + CI once more, from the XNOR-based adders. EXA sits in bits 0 and 3 and AXA3 in bits 1 and 2 (`xnor0` to `xnor3`), the places where chain 1 has its EMAs and AMA2s, so the two sums differ only in the family of their cells. The carries are x1 to x3, the carry in is the port CI, and xnor3's CO is E[4]. AXA3's carry is exact, so unlike chain 1 the carry runs through all four bits, and CI does reach E[4].

| Cell | Differs from an exact full adder at A B CI |
| --- | --- |
| EXA, S = A ^ B ^ CI, CO = (A & B) \| (CI & (A ^ B)) | never |
| AXA3, S = CI & !(A ^ B), CO = (A & B) \| (CI & (A ^ B)) | 010 and 100 |

At both of its failing inputs AXA3 gives S = 0 where the sum bit is 1, while the carry into the next bit is right. So E is never larger than A + B + CI, and it falls short by 2 when bit 1 drops its sum and by 4 when bit 2 does. As an example, A = 5, B = 9 and CI = 1 (vector 179) put `xnor2` at A B CI = 100, and E = 01011 (11) where the sum is 15.

We kept chain 1's places so that the figures of the two chains compare cell for cell. From the cells' functions alone, AXA3 in bits 0 and 1 would halve chain 3's mean error distance (0.75, largest 3), and AXA3 in bits 2 and 3 would double it (3.0, largest 12).

Both cells drive S and CO through an inverter of their own, so E leaves the block straight from the adders and carries the 10 fF port load of every output. A buffer would add a stage and 8 sites to each of the five outputs and do no other work, so chain 3 has none.

The block's longest path on the slow Liberty now runs through chain 3. It starts at A[0], passes `xnor0`'s CO (1.41 ns of its 2.971 ns), the carries of `xnor1` and `xnor2` and `xnor3`'s S, and ends at E[3]. Chain 2's path from B[0] to D[4] still takes 2.513 ns.

## Flow

`make block` runs three steps, each from the committed views and the cells' GDS.

1. `block/flow.tcl` (OpenROAD) reads the kit's technology LEF, `lef/evt_hv_site.lef`, our cell LEF and the typical Liberty, and links `block/ripple4.v`. The core is six rows of 128 `evt_hv_site` sites (61.44 µm by 25.2 µm), one row height and 9 sites inside a 70.08 µm by 33.6 µm die. The 29 logic cells take 456 of the 768 sites, and global placement reports 69.6 % utilisation with the taps, under its target density of 0.75. Tracks follow the cells' own grid, 0.48 µm across and 0.42 µm up, so every Metal2 track lies on a site line where our pins sit.
2. `tapcell` puts `evt_tap` at both ends of every row as the end cap and gets half the row template's 36 µm tap spacing as its distance. The Metal1 rails follow the rows, and a VDD and VSS pair of Metal2 straps over the end caps at each side joins the rails of all rows and carries the block's supply pins. Pins go on Metal3 at the sides and Metal2 at the top and bottom. Global and detailed placement, then `filler_placement` with `evt_fill_4`, `evt_fill_2` and `evt_fill_1`. The router uses Metal2 to Metal5 and reaches our pins through Via1. The flow stops if detailed routing leaves any violation, and it writes `build/block/ripple4.odb`, a DEF and the routed netlist. The router's seed is fixed, and a trial run of the same design and core, made before commit be393f6 with the same flow less its check of the net types, gave the same DEF.
3. `block/stream.py` (KLayout) reads the DEF with the kit's layer map and fills every cell with its GDS from `build/gds/` into `build/block/ripple4.gds`. `block/extract.tcl` (Magic) flattens that GDS, keeping only the block's pin labels, and extracts it with coupling capacitance into `build/block/ripple4.spice`. Every device gets `pre_layout=0`, as in the netlists the cells were characterised on.

We sized the core by counting the gaps between taps, as the document "Building a block" describes under "Views, tracks and taps". EXA and AXA3 are 38 sites wide, more than the 32 free sites between two taps 17.28 µm apart, so each of the four needs a gap of its own in a row whose taps stand 34.56 µm apart. `tapcell` ties the bottom and top rows every 17.28 µm and the rows between them every 34.56 µm, starting in turn at 34.56 µm and at 17.28 µm. A row of 128 sites thus has gaps of 68 and 48 sites in the second row, 32, 68 and 12 in the third, and only 32 and 12 in the bottom and top rows. Four rows give three gaps wide enough, one too few. Five rows give five, but with their taps the 456 sites of logic would take 84 % of the core by our count, well over the placer's target density of 0.75, so we did not try them. Six rows of 128 sites give six such gaps, and the die grows only in height.

In the run on the sources of commit 4a43312 (2026-12-20, `taskset -c 4-7 make block` on the shared 8-core machine, 61 s for the flow) the block holds 126 instances.

| Instances | Count |
| --- | ---: |
| `evt_ema_1`, `evt_ama2_1`, `evt_sma_1`, `evt_exa_1`, `evt_axa3_1` | 2 each |
| `evt_ama1_1` | 3 |
| `evt_inv_1` | 4 |
| `evt_buf_1` | 10 |
| `evt_tiehi`, `evt_tielo` | 1 each |
| `evt_tap` (12 end caps and 12 taps) | 24 |
| `evt_fill_4`, `evt_fill_2`, `evt_fill_1` | 43, 14 and 16 |

`tapcell` placed taps 17.28 µm, 34.56 µm and 51.84 µm from the start of the bottom and top rows, one at 34.56 µm in the second and fourth rows and two at 17.28 µm and 51.84 µm in the third and fifth, so no two ties in a row are more than 34.56 µm apart. The placer put `xnor0` in the 68-site gap of the second row, `xnor1` and `xnor3` in the two gaps of the fourth row and `xnor2` in the 68-site gap of the fifth. Detailed routing ended with no violation, with 344 µm of Metal2, 417 µm of Metal3 and 149 vias. In the DEF the nets `one` and `zero` of the tie cells are routed signal nets (`+ USE SIGNAL`), and only VDD and VSS are special nets. Magic's extraction holds 324 devices, because it counts each finger of the buffers' two-finger output stage as a device of its own.

## Sign-off

The `[routed]` section of `signoff/evertemp-library.toml`, which `signoff/evertemp.toml` includes, names the odb and the GDS. We ran the routed check alone on the block above, with a configuration that includes the same two files as `signoff/evertemp.toml` and nothing else (`signoff run ... --only routed` on the tree of commit d7a93d2, 2026-12-20, `taskset -c 0-3`, 10 s). All 16 items pass: the block uses each of the 14 row cells as now drawn, `evt_exa_1` and `evt_axa3_1` among them, the kit's KLayout DRC finds no violation and LVS matches 304 devices. The same run with the two pending rows of `evt_exa_1` and `evt_axa3_1` still listed failed only on those rows, because nothing failed under them any more, so they were taken off the pending list.

## Exhaustive runs

`make exhaustive` (`python3 -m block.exhaustive`) applies all 512 vectors v = (A << 5) | (B << 1) | CI, one a period, and reads every output of all three chains at the end of each period. The vectors follow the reflected Gray code (period k applies k ^ (k >> 1)), so exactly one input moves at each step, which is the event that the Liberty's energy tables describe (see Energy below). It runs three times.

| Run | Netlist | Models |
| --- | --- | --- |
| Icarus Verilog | the routed netlist `build/block/ripple4.v` | `verilog/`, with their `specify` delays |
| ngspice tt_3p30V_27C | the extraction `build/block/ripple4.spice` | the kit's thick-oxide models |
| ngspice ss_3p00V_125C | the same extraction | the kit's thick-oxide models |

The two ngspice runs go in parallel as two workers, one thread each, with signoff's transient tolerances but for the truncation-error factor (`trtol` 7, ngspice's default, in place of signoff's 0.15, as under Run time), an adaptive step of at most 0.1 ns, 0.2 ns input slews and 10 fF on every output. The vector period comes from the slow Liberty. OpenSTA gives 2.971 ns for the longest path from an input to an output (A[0] fall to E[3] rise) on `lib/evt_hv_ss_3p00V_125C.lib`, and the period is twice that, rounded up to 6 ns. Before chain 3 the longest path was B[0] rise to D[4] rise, 2.513 ns, and the period 5.5 ns. The sign cell's open CO is left out as an endpoint, because no output of the block follows it. The run fails on an output of any chain that is not within 10 % of VDD of a rail at the read, a missing vector, a failed simulation, or any difference on any chain between Icarus and either ngspice corner, and it names the vector.

The error distance of a vector is computed from each run's outputs. For chain 1 it is the difference between the 5-bit result (CO << 4) | S and A + B + CI, for chain 2 the difference between D, read as a signed 5-bit number, and A - B, and for chain 3 the difference between E and A + B + CI. The error rate counts the vectors whose distance is not zero, and the mean is taken over all 512. In the run of commit fb27c5d (2026-12-20, `taskset -c 4-7 make exhaustive` on the shared 8-core machine) all three runs give the same 512 results on all three chains.

| Chain | Run | Erroneous vectors | Error rate | Mean error distance | Largest | Smallest nonzero |
| --- | --- | --- | --- | --- | --- | --- |
| 1, A + B + CI | Icarus Verilog | 304 of 512 | 59.4 % | 1.875 | 6 | 2 |
| 1, A + B + CI | ngspice tt_3p30V_27C | 304 of 512 | 59.4 % | 1.875 | 6 | 2 |
| 1, A + B + CI | ngspice ss_3p00V_125C | 304 of 512 | 59.4 % | 1.875 | 6 | 2 |
| 2, A - B | Icarus Verilog | 318 of 512 | 62.1 % | 3.234 | 10 | 2 |
| 2, A - B | ngspice tt_3p30V_27C | 318 of 512 | 62.1 % | 3.234 | 10 | 2 |
| 2, A - B | ngspice ss_3p00V_125C | 318 of 512 | 62.1 % | 3.234 | 10 | 2 |
| 3, A + B + CI | Icarus Verilog | 192 of 512 | 37.5 % | 1.500 | 6 | 2 |
| 3, A + B + CI | ngspice tt_3p30V_27C | 192 of 512 | 37.5 % | 1.500 | 6 | 2 |
| 3, A + B + CI | ngspice ss_3p00V_125C | 192 of 512 | 37.5 % | 1.500 | 6 | 2 |

The figures of chain 1 are those of the one-chain block before it. Its largest distance, 6, occurs in 32 vectors, such as A = 0, B = 6, CI = 0 (vector 12), where AMA2 gives 0 for both S[1] and S[2]. Chain 2's largest distance, 10, occurs in 26 vectors, such as vector 10 above. Chain 2 does not use CI, so each of its figures counts every pair of A and B twice. Chain 3 errs on fewer vectors than chain 1 and by less on average, though its cells sit in the same places. Its distances 2, 4 and 6 occur at 64 vectors each. The largest comes where both AXA3s drop their sum, as at vector 12, where chain 1 also gives 6. The full report, with the vectors of the largest and the smallest distance of each chain, is written to `build/block/exhaustive/ripple4.md`.

## Path delays

The same run times four carry paths at tt_3p30V_27C on the extraction, two in chain 1 and one each in chains 2 and 3. Each path's input moves up and then down in a 5 ns window of its own while the other inputs are held. The paths of chains 1 and 2 end in an output buffer, and chain 3's ends at `xnor1`'s S. OpenSTA gives the sum of the committed typical Liberty's delays for the same edges with the same slew and loads. The run fails when a ratio lies outside 0.75 to 1.33.

| Path | Through | Side inputs that open it |
| --- | --- | --- |
| CI to S[1] | bit 0's CO, bit 1's S, `s_buf1` | A[0] = 1 and B[0] = 0 pass CI to bit 0's CO, A[1] = 0 opens bit 1's S to its CI |
| A[2] to CO | bit 2's CO, bit 3's CO, `co_buf` | A[3] = 1 and B[3] = 0 pass bit 3's CI to CO |
| B[1] to D[2] | `b_inv1`, `sub1`'s CO, `sub2`'s S, `d_buf2` | A[1] = 0 makes `sub1`'s CO its B (~B[1]), A[2] = 0 and B[2] = 1 put 0 on both of `sub2`'s operands, so its S is its CI |
| CI to E[1] | `xnor0`'s CO, `xnor1`'s S | A[0] = 1 and B[0] = 0 pass CI to `xnor0`'s CO, A[1] = B[1] = 0 make `xnor1`'s S its CI |

The path of chain 2 inverts, so a rising B[1] gives a falling D[2]. It times the inverter, AMA1's B to CO, SMA's CI to S and the buffer. Each moving input rests at 0 outside its own windows, and CI moves in the windows of both of its paths. B[2] was 0 in the runs before chain 2's path was added, and bit 2 of chain 1 does not depend on it because AMA2's CO follows its A alone.

The figures below come from the run of commit fb27c5d above. The second pair of columns gives the same comparison on the block built from the cells' own netlists, as in the schematic test of `tests/block/test_path.py` (a script that imports the test's netlist builder, on the tree of commit 4a43312, the same day, cores 2 and 3 of the shared machine).

| Path | Edge | ngspice (ns) | Liberty (ns) | Ratio | Cells' netlists (ns) | Ratio |
| --- | --- | --- | --- | --- | --- | --- |
| CI to S[1] | rise | 0.634 | 0.573 | 1.11 | 0.599 | 1.05 |
| CI to S[1] | fall | 0.671 | 0.618 | 1.09 | 0.614 | 0.99 |
| A[2] to CO | rise | 0.735 | 0.676 | 1.09 | 0.683 | 1.01 |
| A[2] to CO | fall | 0.788 | 0.744 | 1.06 | 0.720 | 0.97 |
| B[1] to D[2] | rise to fall | 0.730 | 0.712 | 1.03 | 0.706 | 0.99 |
| B[1] to D[2] | fall to rise | 0.651 | 0.675 | 0.96 | 0.625 | 0.93 |
| CI to E[1] | rise | 0.653 | 0.631 | 1.03 | 0.522 | 0.83 |
| CI to E[1] | fall | 0.656 | 0.605 | 1.08 | 0.526 | 0.87 |

The extraction is slower than the cells' own netlists because it carries the routed wires' capacitance, which the Liberty sum leaves out. The wires add 3 to 9 % on the paths of chains 1 and 2, a little more than on the four-row block (0 to 7 %), and 25 % on chain 3's, where `xnor1`'s S drives the wire to the pin of E[1] with no buffer between. On the cells' own netlists chain 3's path lies 13 to 17 % under the Liberty sum. Part of that is OpenSTA's, which carries the worst slew of all arcs into a pin. At `xnor0`'s CO it times `xnor1` with the rising slew of `xnor0`'s A to CO arc (0.30 ns) where the CI arc gives 0.12 ns. As before, the Liberty sum for D[2]'s rise lies above the cells' own netlists (0.93). We have not looked into which of its four arcs holds that difference.

We first timed A[2] to E[4] through `xnor2`'s and `xnor3`'s carries, the twin of chain 1's A[2] to CO. Its rise lies inside the band (0.819 ns on the cells' netlists and 1.061 ns on the extraction against 1.019 ns, ratios 0.80 and 1.04), but its fall gives 0.643 ns and 0.843 ns against 1.182 ns, ratios 0.54 and 0.71. The Liberty takes each arc's table as the worst of its side states, and AXA3's CO follows A in two states, B = 1 with CI = 0 and B = 0 with CI = 1. With B = 1 and CI = 0 a falling A reaches CO through A's own inverter while the multiplexer still passes it, and with B = 0 and CI = 1 CO waits for the XNOR to switch the multiplexer. On AXA3 alone (its own netlist at tt_3p30V_27C, 0.2 ns slew, 10 fF) CO falls 0.36 ns after A in the first state and 0.68 ns in the second, and it rises 0.53 ns after A in both. In the block B[2] = 1 and `xnor2`'s CI is 0, because A[1] = B[1] = 0 must hold for the paths of chains 1 and 2, so the fall is timed in the fast state. The path stays in `tests/block/test_path.py` as a listed miss (a strict xfail), and the comparison times CI to E[1] in its place. A user who times a block with AXA3's A to CO fall in the first state will see up to twice the delay that the layout gives.

Since CI does not reach CO in chain 1, its carry path into CO is timed from A[2]. In chain 3 CI reaches E[4] only with A[1] different from B[1], which the other paths exclude. The arcs of chain 2 that no path here passes through, SMA's A and B to CO and AMA1's CI to S among them, and the sign cell are checked only through the period and the agreement of the Icarus and ngspice runs, and so are all arcs of chain 3 but `xnor0`'s CI to CO and `xnor1`'s CI to S. Chain 3's path adds two windows, so the deck runs 40 ns in place of 30 ns. On the tree of commit d7a93d2 (2026-12-20, `taskset -c 4-7` on the shared machine, pytest with `--durations`) the test on the extraction took 48 s, the schematic run 43 s and the listed miss 13 s.

## Energy

The same run checks the Liberty's energies where a user meets them, in OpenSTA's `report_power`, against the supply energy in ngspice. The Icarus bench writes a VCD of the pins of all 29 cell instances (`build/block/exhaustive/icarus/ripple4.vcd`), from the read of vector 0 at 5.999 ns to the end of the last period at 3072 ns. OpenROAD's RCX extracts the routed wires of `build/block/ripple4.odb` into SPEF with the kit's `IHP_rcx_patterns.rules`, the rule set that the kit's own LibreLane configuration uses. OpenSTA then reads the typical Liberty, the routed netlist, that SPEF and the VCD, with the 0.2 ns input slew and the 10 fF output loads of the ngspice run, and the total power times the VCD's 3066 ns is its energy. The tt_3p30V_27C transient measures the charge that its VDD source delivers over the same window, so no second 512-vector run is needed. The scripts and logs stay in `build/block/exhaustive/power/`.

Both sides count the block's VDD supply only.

| Share | OpenSTA | ngspice |
| --- | --- | --- |
| 10 fF on each output | switching power | drawn from VDD |
| Routed wires and the input pins they drive | switching power, wires from RCX | drawn from VDD, wires from the Magic extraction |
| Inside the cells | internal power from the Liberty | drawn from VDD |
| Leakage | from the Liberty | drawn from VDD |
| Input nets, driven by the ideal input sources | not counted, since no cell drives them | not counted, since the sources are not VDD |

In the run of commit fb27c5d:

| Figure | Energy (pJ) |
| --- | ---: |
| OpenSTA internal | 354.1 |
| OpenSTA switching | 167.7 |
| OpenSTA leakage | 0.00015 |
| OpenSTA total | 521.87 |
| ngspice VDD source at tt_3p30V_27C | 531.21 |

OpenSTA gives 0.982 of the ngspice energy. The run fails when this ratio lies outside 0.9 to 1.1. The internal part is 68 % of OpenSTA's total, so with the other parts as they are, the band catches the Liberty's internal energies when they are 1.18 times too high or 0.88 times too low. The two-chain block gave 270.87 against 275.98 pJ (0.981) in the run of commit 6323312, over 2810.5 ns at a 5.5 ns period.

The band of ±10 % leaves room for what the two sides do not share. On the one-chain block we measured these differences where we could, and they were small.

- RCX gave the five output nets 7.1 fF of wire in all. The Magic extraction, less what the cells' own extraction has on their pin nets, gave 9.2 fF on the same nets. With the toggles of the VCD of commit 39472ec, the difference was 2.3 pJ that OpenSTA does not count. The carry nets cannot be compared, because the flat extraction does not name them.
- The leakage was 0.000011 pJ. It was 0.00009 pJ in the two-chain block and is 0.00015 pJ in the three-chain block.
- ngspice integrates the supply current with the gear method. On the first 64 vectors it gave 14.435 pJ, and the trapezoidal method gave 14.439 pJ (the same deck cut to 160 ns by a script that imports the module, one core each, commit 39472ec, 2026-12-20).

We have not repeated these measurements on the two-chain or the three-chain block.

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

Chain 3 brings the extraction from 226 to 324 devices and the period from 5.5 ns to 6 ns. In the run of commit fb27c5d (2026-12-20, `taskset -c 4-7 make exhaustive` on the shared 8-core machine, beside other jobs' ngspice runs) `make exhaustive` took 744 s: 0.1 s for Icarus, 703 s for tt_3p30V_27C and 631 s for ss_3p00V_125C as two workers, 0.4 s for the energy comparison, and the path comparison in the rest. The two-chain block took 506 s a corner in the `.ci/run` of commit cfc63ba on 8 cores, so the new chain costs about 1.4 times, though the two runs shared their machines differently. The document "Budget" gives the stage's share of the CI run.
