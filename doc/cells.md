# Cells

Every transistor is a thick-oxide `sg13_hv_nmos` or `sg13_hv_pmos` with L = 0.45 µm. PMOS and NMOS that share a gate stand in one column under one straight poly gate, so the NMOS minimum (Gat.a3) sets the length of both. Widths are at most 0.65 µm for NMOS and 1.45 µm for PMOS a finger, inside the row's windows. Only the buffer's output stage is folded, into two fingers. Areas are signoff's `CELL.area_um2` figures of the run named below.

| Cell | Devices | The study's count | Sites | Area (µm²) | Diffusion breaks |
| --- | --- | --- | --- | --- | --- |
| `evt_inv_1` | 2 | | 4 | 8.064 | 0 |
| `evt_buf_1` | 4 (6 fingers) | | 8 | 16.128 | 0 |
| `evt_tiehi`, `evt_tielo` | 3 | | 6 | 12.096 | 0 |
| `evt_tap` | 0 | | 4 | 8.064 | |
| `evt_fill_1`, `_2`, `_4` | 0 | | 1, 2, 4 | 2.016, 4.032, 8.064 | |
| `evt_ema_1` | 28 | 24 | 32 | 64.512 | 1 |
| `evt_sma_1` | 18 | 16 | 24 | 48.384 | 2 |
| `evt_ama1_1` | 12 | 11 | 16 | 32.256 | 1 |
| `evt_ama2_1` | 12 | 11 | 18 | 36.288 | 2 |
| `evt_exa_1` | 25 | 10 | 38 | 76.608 | 5 |
| `evt_axa3_1` | 24 | 8 | 38 | 76.608 | 5 |

Runs: `signoff run signoff/evertemp.toml` on commit 7aa039a, 2026-12-19, 8 cores, for the first seven cells, and `signoff run signoff/evertemp.toml --only drc,lvs,pex,lef,original` and `--only abutment` on the netlists of commit 194478a, 2026-12-20, 8 cores, for the buffer, the tie cells, SMA and AMA1 (SIGNOFF PARTIAL; every item of these checks passed but those of EXA and AXA3, which are not built), and `signoff run signoff/evertemp.toml --only drc,abutment,lvs,pex,lef,original` on commit 69c58e4, 2026-12-20, 8 cores, for EXA and AXA3 (every item of the two cells passed, and the run failed only on the pending rows that still list them as not built). The diffusion breaks are the synthesiser's count in its log.

The synthesiser reads each netlist strictly and stops with the cell, line and cause named. Besides the device model, sizes and body ties, it checks that every drain and source net goes somewhere. A net that is neither a port nor a rail must meet more than one drain or source, must be seen by a gate of another device if it joins NMOS and PMOS diffusion, and must reach a port or such a gate through device channels without passing a rail. So an inverter whose Y is left off the `.subckt` line stops on Y, while the inner nodes of a series stack (`n1`, `p2` in the EMA) load.

SPICE reads names without regard to case, while the layout's labels and the LEF pins keep the case they are given. The synthesiser therefore never folds case and stops on two spellings of one name instead, naming both and their lines. A port listed twice on the `.subckt` line, two devices with one name (`XN1` and `XN1`, or `XN1` and `xn1`) and two nets that differ only in case (`xn` and `XN`, or a source on `vss` beside the port `VSS`) all stop the run. A device whose drain and source are the same net stops too, with the device and the net named.

## evt_inv_1

A single inverter, NMOS 0.40 µm and PMOS 1.20 µm. The thick-oxide PMOS needs about three times the NMOS width for equal rise and fall into four inverters.

## evt_ema_1

The mirror adder of the study. Its carry stage is A and B in parallel in series with CI, beside A and B in series, mirrored in the PMOS network, and gives the inverted carry `con`. Its sum stage is A, B and CI in parallel in series with `con`, beside A, B and CI in series, and gives the inverted sum `sn`. The study counts these 24 devices. Two output inverters (0.40/1.20 µm) restore the true polarity and drive the output loads, which adds 4 devices for 28. The mirror network uses the largest widths the windows allow (0.65/1.45 µm), because its slowest arcs rise through two or three PMOS in series.

The EMA takes 64.5 µm², against 50.8 µm² for the kit's 1.2 V adder built from four cells and against our target of 66 µm².

## evt_ama2_1

AMA2 computes S = CI & (!A | B) and CO = A. An inverter on A gives `an`, and a second inverter on `an` drives CO, so CO is a restored copy of A rather than a wire from an input. A complex gate gives `sn` = !(CI & (an | B)), with CI in series with the parallel pair `an`, B in the NMOS network and CI in parallel with the series pair in the PMOS network, and an output inverter drives S. This is 12 devices against the study's 11; the one more comes from buffering CO through two inverters.

## evt_buf_1

Two inverters. The first has the inverter's sizes (0.40/1.20 µm), so the buffer's input is as light as an inverter's (3.4 fF). The second is twice as wide, NMOS 1.30 µm and PMOS 2.90 µm, each folded into two fingers at the windows' widths, so that the buffer can drive an EMA's carry in (12.5 fF) and a block output. The two fingers of each device share their middle diffusion, which is the output.

## evt_tiehi and evt_tielo

A tie cell drives its output through a device, never from a rail by wire, so that no gate in a block is tied straight to a supply. In `evt_tiehi` a PMOS drives HI from VDD. Its gate `lo` is pulled to ground by a diode-connected NMOS, which needs no other node to start, and by an NMOS gated by HI, which holds `lo` at the rail once HI is high. Nothing pulls `lo` up, so the cell has one stable state and starts in it. `evt_tielo` is the mirror image: a diode-connected PMOS and a PMOS gated by LO hold `hi` at VDD, and an NMOS gated by `hi` drives LO. Once settled no device has a voltage across it, so the cells leak too little for the characteriser's operating point to resolve (`doc/characterise.md`). The kit's own tie cells take four devices. Three are enough here, because the diode-connected device and the feedback device together leave no inner net that only one device reaches, which the synthesiser's netlist check asks of every cell.

## evt_sma_1

SMA computes S = CI & !(A ^ B) and CO = B | (A & CI). A complex gate gives `con` = !(B | (A & CI)), with B beside A in series with CI in the NMOS network and B in series with A beside CI in the PMOS network. From `con` the sum follows without an XOR: over the eight vectors, S = CI & (`con` | (A & B)). A second complex gate gives `sn`, the inverse of that, with CI in series with `con` beside A and B in series in the NMOS network, and the dual in the PMOS network. Output inverters on `con` and `sn` drive CO and S. These are 14 devices in the two gates and 4 in the inverters, 18 against the study's 16. The two more come from restoring each output through its own inverter, so that neither output's load slows the other.

## evt_ama1_1

AMA1 computes S = !(B | (A & CI)) and CO = B | (A & CI), so S is the inverse of CO. The carry gate is SMA's, giving `con`, and an inverter on `con` drives CO. S is `con` itself in value, but it is taken through two more inverters (`con` to `c` to S) instead of from `con` or from CO, so that a load on S never slows CO and a load on CO never slows S. This is 12 devices against the study's 11. The cost is a third stage on every arc to S, which is why B to S rise is AMA1's slowest arc (379 ps at tt).

## evt_exa_1

EXA is the study's pass-transistor exact adder with every input and output buffered. Inverters on A, B and CI give `an`, `bn` and `cin`, so the ports reach gates only (CI also drives the gates of the sum multiplexer). The XNOR core works on `an` and `bn`, which have the same XNOR as A and B. Two NMOS each pass one input to `xnor` under the control of the other, and two PMOS in series pull `xnor` up when both are low. When both are high only the NMOS pass the high, and `xnor` would stop a threshold below VDD. An inverter on `xnor` gives `x` (A ^ B), and a PMOS keeper of 0.30 µm, gated by `x`, pulls `xnor` the rest of the way to VDD. The keeper is the narrowest device a contact allows, so the NMOS pass devices overcome it when `xnor` falls.

With `x` and `xnor` both at the rails, the two multiplexers are transmission gates. The carry node `con` takes `cin` where A and B differ and `an` where they are equal, which is the inverse of CO. The sum node `sn` takes `x` where CI is high and `xnor` where it is low, which is the inverse of S. Each transmission gate passes a node that sits at a rail, so `con` and `sn` reach both rails too, and an output inverter (0.40/1.20 µm) on each restores the true polarity and drives the load.

The study counts 10 devices. We add the three input inverters (6 devices), the two output inverters (4), the inverter on `xnor` and the keeper (3), and the PMOS halves of the carry's transmission gates (2), for 25. The schematic study of the project plan (section "Measured on the first cells") found that without the keeper and the carry's PMOS the carry node stays under the output inverter's switching point. We restore each output with a plain inverter rather than a keeper, because `con` and `sn` already reach the rails, and a keeper there would only add a fight on every falling edge.

The device order in the netlist is not by stage. The synthesiser's placement search stops at its step limit, and the order it keeps depends on the netlist's device order and on which side of each device is the drain. Orders grouped by stage gave placements that the router could not finish in 40 rounds, and the committed order routes in 19.

## evt_axa3_1

AXA3 computes S = CI & !(A ^ B) and the exact carry, so it differs from the exact adder at 010 and 100, in S only. Its input inverters, XNOR core, keeper and carry are EXA's. The sum node `sn` is `x` where CI is high, through a transmission gate gated by CI and `cin`, and VDD where CI is low, through a PMOS gated by CI. An output inverter on `sn` drives S. This is 24 devices against the study's 8, which the study gives as a total only. Counted against it, we add EXA's 15 (input and output inverters, the inverter on `xnor`, the keeper and the carry's PMOS) and one more in the sum.

## Swing and static current of EXA and AXA3

We ran the swing bench (four evt_inv_1 on each output, the walk of 56 changes) on the schematics of commit 69c58e4, with inverters of the schematic as driver and loads, and on signoff's extraction of the same commit with the extracted evt_inv_1 (2026-12-20, 8 cores, one ngspice thread a run). The pass-transistor nodes `xnor`, `con` and `sn` were probed as well. Every one of them came within 0.2 mV of both rails at every corner of the schematic, so the bench printed the walk's slowest delay from an input pin to an output pin in their place. The static current is the greatest over the eight input vectors, from the characteriser's leakage run at each corner.

| Corner | EXA swing | EXA slowest delay | EXA static current | AXA3 swing | AXA3 slowest delay | AXA3 static current |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 3.3 V, -40 °C | 100.0 % | 0.68 ns | 0.3 pA | 100.0 % | 0.63 ns | 0.3 pA |
| tt, 3.3 V, 27 °C | 100.0 % | 0.79 ns | 2.7 pA | 100.0 % | 0.73 ns | 2.5 pA |
| tt, 3.3 V, 125 °C | 100.0 % | 0.97 ns | 0.63 nA | 100.0 % | 0.91 ns | 0.59 nA |
| ss, 3.0 V, -40 °C | 100.0 % | 0.81 ns | 0.04 pA | 100.0 % | 0.76 ns | 0.04 pA |
| ss, 3.0 V, 27 °C | 100.0 % | 0.94 ns | 0.25 pA | 100.0 % | 0.89 ns | 0.24 pA |
| ss, 3.0 V, 125 °C | 100.0 % | 1.17 ns | 0.22 nA | 100.0 % | 1.10 ns | 0.20 nA |
| ff, 3.6 V, -40 °C | 100.0 % | 0.58 ns | 17 pA | 100.0 % | 0.53 ns | 17 pA |
| extracted, tt, 3.3 V, 27 °C | 100.0 % | 0.92 ns | 1.5 pA | 100.0 % | 0.85 ns | 1.5 pA |
| extracted, ss, 3.0 V, 125 °C | 100.0 % | 1.42 ns | 0.22 nA | 100.0 % | 1.30 ns | 0.20 nA |

The lowest swing in the table is 99.9996 % (EXA extracted at ss, 3.0 V, 125 °C). There the highs of `xnor` and `sn` are 2.9984 V and 2.9983 V at the sample, against 3.0000 V on the schematic, because the extracted capacitance slows the keeper's last pull-up. The static currents of the schematic rows were measured on the netlists before their devices were put in the committed order, which are the same circuits. On the committed schematic of EXA the leakage run stops at tt, 3.3 V, 27 °C, because ngspice warns of a singular matrix at the CO inverter's PMOS in one input vector before it finds the operating point by gmin stepping. The extracted netlist, which the characteriser uses, gives no such warning at any corner.

Over 30 mismatch samples (`.options seed=1` to `30` with the kit's mismatch sections) at tt 3.3 V at -40 and 125 °C and at ss 3.0 V at -40 °C, both cells swung 100.0 % in every sample. These runs used the earlier device order, so their samples are not those that the committed order will draw.

## Functions

The table is Table 1 of the mirror-adder approximation study for the six adders of the library.

| A B CI | EMA CO S | SMA CO S | AMA1 CO S | AMA2 CO S | EXA CO S | AXA3 CO S |
| --- | --- | --- | --- | --- | --- | --- |
| 000 | 0 0 | 0 0 | 0 1 | 0 0 | 0 0 | 0 0 |
| 001 | 0 1 | 0 1 | 0 1 | 0 1 | 0 1 | 0 1 |
| 010 | 0 1 | 1 0 | 1 0 | 0 0 | 0 1 | 0 0 |
| 011 | 1 0 | 1 0 | 1 0 | 0 1 | 1 0 | 1 0 |
| 100 | 0 1 | 0 0 | 0 1 | 1 0 | 0 1 | 0 0 |
| 101 | 1 0 | 1 0 | 1 0 | 1 0 | 1 0 | 1 0 |
| 110 | 1 0 | 1 0 | 1 0 | 1 0 | 1 0 | 1 0 |
| 111 | 1 1 | 1 1 | 1 0 | 1 1 | 1 1 | 1 1 |

The project's check of these tables is signoff's logic check, which drives the extracted netlists through every input vector at both CI corners and compares each output with the Verilog model and the Liberty function. It passes for the EMA and AMA2 in the run of commit f26a972, and for SMA, AMA1, the buffer and the tie cells (whose one state is their constant) in `signoff run signoff/evertemp.toml --only logic,liberty,arcs,rebuilt,lef` on commit 10864aa (2026-12-20, 8 cores). For EXA and AXA3 it passes at both CI corners in a `signoff run --only logic,liberty,arcs,rebuilt` of the CI configuration without its faults, on commit 35927ab (2026-12-20, 3 cores), and the swing runs above also compare every sample with the expected level of each output. `make study` also simulates the Verilog models against Table 1 of the study (`doc/study.md`). The EMA and AMA2 netlists were first tried in schematic-level ngspice runs that were not kept, so those runs are no check of the project.
