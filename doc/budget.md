# flat-fold: run budget

The whole of CI must stay under 60 minutes on 2 cores (the flat-fold architecture, section 10). Costs come
down by method, never by fewer corners.

Measured at commit 7b29546 on a clean clone, 2 cores (`taskset -c 2,3`; the machine has 8), each step timed
with `/usr/bin/time` one after the other from an empty build folder; CPU is user plus system of the step and
its children. The CI row ran at the same time in another clean clone on cores 0 and 1.

| step | command | wall | CPU |
|---|---|---|---|
| views | `make -j2 all` (Magic draws the devices; 17 pairs and 17 composites; extraction) | 1.77 min | 3.03 min |
| layout checks | `make check-layout` (centroid and ring on 34 cells) | 0.20 min | 0.20 min |
| hand analysis | `make analysis` (15 ngspice device sweeps, the sizing, then 5 replica runs) | 2.02 min | 3.56 min |
| tests | `python3 -m pytest -q tests` (309 tests; the device tests sweep again and size the OTA, the bench tests run ngspice 16 times, and the core's AC simulation and one replica run at tt) | 4.56 min | 5.83 min |
| primitives sign-off | `signoff run -v signoff/primitives.toml` | 5.46 min | 10.27 min |
| OTA sign-off | `signoff run -v signoff/ota.toml` (nothing to simulate yet) | 0.03 min | 0.04 min |
| CI | `bash .ci/run` (pip install, `make -j2 test`), in another clean clone | 13.12 min | 21.28 min |

CI took 13.12 minutes here against 9.24 at 51b6f4c. Against that run, `make analysis` went from 0.95 to
2.02 minutes (it now runs the replicas and sizes with the boosters' recovery), the tests from 2.90 to 4.56 and
the primitives sign-off from 4.14 to 5.46 minutes with the same cells. We did not time the parts of each step.

Every ngspice run sets `num_threads=1`. Left at its default, ngspice starts a second OpenMP thread that spins,
and two runs on two cores took eight times the CPU: a CI at commit 92b98b3, before the device sweeps set it,
took 12.5 minutes.

Per bench, on the extracted netlists:

| bench | runs | corners x supplies x temperatures, or samples |
|---|---|---|
| pair (seven cells in one deck) | 30 | 5 x 2 x 3 |
| pair_mc (pair_p_ota) | 60 | 60 mismatch samples at tt |

signoff's report.json gives one time for the spec check, 203 s (3.4 CI minutes) for both benches together,
and none per bench. Of the primitives sign-off, DRC of the 34 cells takes 193 s, LVS 166 s, extraction 166 s
and the two planted faults 44 s. signoff runs its checks side by side, so these times overlap and the spec
check's time includes its wait for extraction. The ten cases of the random draw's repairs and their composites
took the primitives sign-off from 0.92 to 4.14 minutes. Each composite holds 24 copies of its cell, and the
new cells are up to 601 um2 each against 74 um2 before.
