# Cells

Every transistor is a thick-oxide `sg13_hv_nmos` or `sg13_hv_pmos` with L = 0.45 µm. PMOS and NMOS that share a gate stand in one column under one straight poly gate, so the NMOS minimum (Gat.a3) sets the length of both. Widths are at most 0.65 µm for NMOS and 1.45 µm for PMOS, inside the row's windows, and no device is folded. Areas are signoff's `CELL.area_um2` figures of the run named below.

| Cell | Devices | The study's count | Sites | Area (µm²) | Diffusion breaks |
| --- | --- | --- | --- | --- | --- |
| `evt_inv_1` | 2 | | 4 | 8.064 | 0 |
| `evt_tap` | 0 | | 4 | 8.064 | |
| `evt_fill_1`, `_2`, `_4` | 0 | | 1, 2, 4 | 2.016, 4.032, 8.064 | |
| `evt_ema_1` | 28 | 24 | 32 | 64.512 | 1 |
| `evt_ama2_1` | 12 | 11 | 18 | 36.288 | 2 |

Run: `signoff run signoff/evertemp.toml` on commit 7aa039a, 2026-12-19, 8 cores (SIGNOFF OPEN; drc, abutment, lvs, pex, lef and original pass for every cell above).

The synthesiser reads each netlist strictly and stops with the cell, line and cause named. Besides the device model, sizes and body ties, it checks that every drain and source net goes somewhere. A net that is neither a port nor a rail must meet more than one drain or source, must be seen by a gate of another device if it joins NMOS and PMOS diffusion, and must reach a port or such a gate through device channels without passing a rail. So an inverter whose Y is left off the `.subckt` line stops on Y, while the inner nodes of a series stack (`n1`, `p2` in the EMA) load.

## evt_inv_1

A single inverter, NMOS 0.40 µm and PMOS 1.20 µm. The thick-oxide PMOS needs about three times the NMOS width for equal rise and fall into four inverters.

## evt_ema_1

The mirror adder of the study. Its carry stage is A and B in parallel in series with CI, beside A and B in series, mirrored in the PMOS network, and gives the inverted carry `con`. Its sum stage is A, B and CI in parallel in series with `con`, beside A, B and CI in series, and gives the inverted sum `sn`. The study counts these 24 devices. Two output inverters (0.40/1.20 µm) restore the true polarity and drive the output loads, which adds 4 devices for 28. The mirror network uses the largest widths the windows allow (0.65/1.45 µm), because its slowest arcs rise through two or three PMOS in series.

The EMA takes 64.5 µm², against 50.8 µm² for the kit's 1.2 V adder built from four cells and against our target of 66 µm².

## evt_ama2_1

AMA2 computes S = CI & (!A | B) and CO = A. An inverter on A gives `an`, and a second inverter on `an` drives CO, so CO is a restored copy of A rather than a wire from an input. A complex gate gives `sn` = !(CI & (an | B)), with CI in series with the parallel pair `an`, B in the NMOS network and CI in parallel with the series pair in the PMOS network, and an output inverter drives S. This is 12 devices against the study's 11; the one more comes from buffering CO through two inverters.

## Cells to come

The buffer, the tie cells, SMA and AMA1 follow, then EXA and AXA3. Every input port of EXA and AXA3 will reach transistor gates only, with inverters ahead of the pass network, so that a Liberty arc measured from an ideal source holds for a real driver; the added devices will be reported here with that reason.

## Functions

The table is Table 1 of the mirror-adder approximation study for these two cells. Each netlist gave it in a schematic-level ngspice run at the typical corner (3.3 V, 27 °C) and at ss, 3.0 V, 125 °C, with four `evt_inv_1` on each output; every output settled at a rail.

| A B CI | EMA CO S | AMA2 CO S |
| --- | --- | --- |
| 000 | 0 0 | 0 0 |
| 001 | 0 1 | 0 1 |
| 010 | 0 1 | 0 0 |
| 011 | 1 0 | 0 1 |
| 100 | 0 1 | 1 0 |
| 101 | 1 0 | 1 0 |
| 110 | 1 0 | 1 0 |
| 111 | 1 1 | 1 1 |

Those benches ran on the schematic netlists and were not kept, so they are no check of the project. The project's check is signoff's logic check, which drives the extracted netlists through every input vector at both CI corners and compares each output with the Verilog model and the Liberty function. It passes for both cells in the run of commit f26a972. `make study` also simulates the Verilog models of both against Table 1 of the study (`doc/study.md`).
