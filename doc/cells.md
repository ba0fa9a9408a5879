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

Runs: `signoff run signoff/evertemp.toml` on commit 7aa039a, 2026-12-19, 8 cores, for the first seven cells, and `signoff run signoff/evertemp.toml --only drc,lvs,pex,lef,original` and `--only abutment` on the netlists of commit 194478a, 2026-12-20, 8 cores, for the buffer, the tie cells, SMA and AMA1 (SIGNOFF PARTIAL; every item of these checks passed but those of EXA and AXA3, which are not built). The diffusion breaks are the synthesiser's count in its log.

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

## Cells to come

EXA and AXA3 follow. Every input port of EXA and AXA3 will reach transistor gates only, with inverters ahead of the pass network, so that a Liberty arc measured from an ideal source holds for a real driver; the added devices will be reported here with that reason.

## Functions

The table is Table 1 of the mirror-adder approximation study for the four adders built so far.

| A B CI | EMA CO S | SMA CO S | AMA1 CO S | AMA2 CO S |
| --- | --- | --- | --- | --- |
| 000 | 0 0 | 0 0 | 0 1 | 0 0 |
| 001 | 0 1 | 0 1 | 0 1 | 0 1 |
| 010 | 0 1 | 1 0 | 1 0 | 0 0 |
| 011 | 1 0 | 1 0 | 1 0 | 0 1 |
| 100 | 0 1 | 0 0 | 0 1 | 1 0 |
| 101 | 1 0 | 1 0 | 1 0 | 1 0 |
| 110 | 1 0 | 1 0 | 1 0 | 1 0 |
| 111 | 1 1 | 1 1 | 1 0 | 1 1 |

The project's check of these tables is signoff's logic check, which drives the extracted netlists through every input vector at both CI corners and compares each output with the Verilog model and the Liberty function. It passes for the EMA and AMA2 in the run of commit f26a972, and for SMA, AMA1, the buffer and the tie cells (whose one state is their constant) in `signoff run signoff/evertemp.toml --only logic,liberty,arcs,rebuilt,lef` on commit 10864aa (2026-12-20, 8 cores). `make study` also simulates the Verilog models against Table 1 of the study (`doc/study.md`). The EMA and AMA2 netlists were first tried in schematic-level ngspice runs that were not kept, so those runs are no check of the project.
