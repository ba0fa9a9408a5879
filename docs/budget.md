# Budget

CI must finish within 60 minutes on a two-core machine. The figures below are measured; each names its run.

| Stage | Budget on two cores | Measured | Run |
| --- | --- | --- | --- |
| set-up in `.ci/run` | 3 min | 0.05 s with every package present (apt-get is not called) | the package check of `.ci/run`, 2026-12-19, 8 cores |
| synthesise every cell | 4 min | 13 s for the seven cells, one after another | `make cells`, commit 7aa039a, 2026-12-19, 8 cores, one Magic at a time |
| unit tests | 2 min | 3 s (46 synthesiser and 6 fault-check tests) | `make test`, commit 41b6979, 2026-12-19, 8 cores |
| `signoff run` without faults | 12 min | 26 s | `taskset -c 0,1 signoff run ... --only` every check but faults, commit 7aa039a, 2026-12-19, 2 of 8 cores |
| `signoff run` with the fault | 12 + 7 min | 40 s | `taskset -c 0,1 signoff run signoff/evertemp.toml`, commit 7aa039a, 2026-12-19, 2 of 8 cores |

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

The relaxed-spacing fault rebuilds `evt_inv_1` alone with the copied tech file, about 1 s, and signoff then runs drc on the copy. The faults check took 9.7 s of the 20 s whole run on 8 cores (commit 7aa039a, 2026-12-19).
