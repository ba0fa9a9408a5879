# Budget

CI must finish within 60 minutes on a two-core machine. The figures below are measured, and each names its run. The whole of `.ci/run` took 350 s on a clean clone of commit ce496f6 pinned to two cores (`taskset -c 0,1`, empty HOME, 2026-12-19), and the table takes its stage times from that run unless it names another.

| Stage | Budget on two cores | Measured | Run |
| --- | --- | --- | --- |
| set-up in `.ci/run` | 3 min | 0.05 s with every package present (apt-get and pip are not called) | the package check of `.ci/run`, 2026-12-19, 8 cores |
| synthesise every cell | 4 min | 18 s for the seven cells, one after another | the two-core CI run |
| extract and characterise both corners | 14 min | 5 s extraction and 193 s characterisation | the two-core CI run |
| unit tests and study | 2 min | 20 s (52 tcltest and 178 pytest cases), study under 1 s | the two-core CI run |
| `signoff run` without faults | 12 min | 79 s | the two-core CI run, its 114 s less the 35 s of the faults check |
| faults | 7 min | 35 s for both faults | the two-core CI run |

## Synthesis per cell

One Magic process pinned to one core (`taskset -c 0`), wall time of the whole run including Magic's start-up, commit 7aa039a, 2026-12-19.

| Cell | Time |
| --- | --- |
| `evt_inv_1` | 0.42 s |
| `evt_tap` | 0.35 s |
| `evt_fill_4` | 0.37 s |
| `evt_ama2_1` | 2.06 s |
| `evt_ema_1` | 4.81 s |

The EMA is well under the 60 s we allow it on one core. Most of its time is the router, which finished in 6 rounds.

## Faults

Each fault rebuilds only its own cell. The relaxed-spacing fault rebuilds `evt_inv_1` with the copied tech file, and signoff then runs drc on the copy. The AMA2 fault patches `cells/evt_ama2_1.spice`, rebuilds and extracts `evt_ama2_1` (8.4 s on 8 cores, including a 1 s wait that keeps the file times apart), and signoff then runs logic on the copy. Both together took 35 s of the faults check in the two-core CI run above.

## Characterisation per cell

One characteriser process with one worker (`--jobs 1`) pinned to one core (`taskset -c 2` for tt, `taskset -c 3` for ss), each cell alone, on commit f26a972, 2026-12-19. The time is the whole run, nearly all of it in ngspice.

| Cell | Corner | 5 × 5 transients | 5 × 5 time | 7 × 7 transients | 7 × 7 time |
| --- | --- | --- | --- | --- | --- |
| `evt_inv_1` | tt 3.3 V 27 °C | 50 | 1.8 s | 98 | 3.7 s |
| `evt_inv_1` | ss 3.0 V 125 °C | 50 | 1.8 s | 98 | 3.3 s |
| `evt_ama2_1` | tt 3.3 V 27 °C | 280 | 35 s | 488 | 62 s |
| `evt_ama2_1` | ss 3.0 V 125 °C | 302 | 33 s | 534 | 63 s |
| `evt_ema_1` | tt 3.3 V 27 °C | 446 | 162 s | 854 | 278 s |
| `evt_ema_1` | ss 3.0 V 125 °C | 446 | 156 s | 854 | 263 s |

The tap and fill cells are only read for their area. An EMA transient costs about 0.35 s against 0.035 s for the inverter, so the adders set the budget. With 5 × 5 tables the three cells take 390 s of one core for both corners, and 193 s on two cores in CI. The cells still to come (buffer, ties, SMA, AMA1, EXA and AXA3) are smaller than the EMA or about its size, and we expect them to add no more than 700 s of one core, which keeps the stage near 9 minutes on two cores. 7 × 7 tables would cost 1.7 times as much and take the stage past its 14 minutes, so the library uses 5 × 5 tables.
