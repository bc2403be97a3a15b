# flat-fold: run budget

The whole of CI must stay under 60 minutes on 2 cores (the flat-fold architecture, section 10). Costs come
down by method, never by fewer corners.

Measured at commit 46ecbbb on a clean clone, 2 cores (`taskset -c 0,1`; the machine has 8), each step timed
with `/usr/bin/time` one after the other from an empty build folder; CPU is user plus system of the step and
its children.

| step | command | wall | CPU |
|---|---|---|---|
| views | `make -j2 all` (Magic draws the devices; 7 pairs and 7 composites; extraction) | 0.41 min | 0.66 min |
| layout checks | `make check-layout` (centroid and ring on 14 cells) | 0.04 min | 0.04 min |
| hand analysis | `make analysis` (15 ngspice device sweeps, then the sizing) | 0.88 min | 1.62 min |
| tests | `python3 -m pytest -q tests` (159 tests; the device tests sweep again, the bench tests run ngspice 16 times) | 2.39 min | 3.15 min |
| primitives sign-off | `signoff run -v signoff/primitives.toml` | 0.92 min | 1.71 min |
| OTA sign-off | `signoff run -v signoff/ota.toml` (nothing to simulate yet) | 0.02 min | 0.02 min |
| CI | `bash .ci/run` (pip install, `make -j2 test`), in another clean clone | 4.56 min | 6.52 min |

Every ngspice run sets `num_threads=1`. Left at its default, ngspice starts a second OpenMP thread that spins,
and two runs on two cores took eight times the CPU: a CI at commit 92b98b3, before the device sweeps set it,
took 12.5 minutes.

Per bench, on the extracted netlists:

| bench | runs | corners x supplies x temperatures, or samples |
|---|---|---|
| pair (seven cells in one deck) | 30 | 5 x 2 x 3 |
| pair_mc (pair_p_ota) | 60 | 60 mismatch samples at tt |

signoff's report.json gives one time for the spec check, 46.0 s (0.77 CI minutes) for both benches together,
and none per bench. Of the primitives sign-off, DRC of the fourteen cells takes 18.4 s, LVS 26.7 s, extraction
26.6 s and the two planted faults 8.1 s. signoff runs its checks side by side, so these times overlap and the spec
check's time includes its wait for extraction.
