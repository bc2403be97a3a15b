# flat-fold: run budget

The whole of CI must stay under 60 minutes on 2 cores (the flat-fold architecture, section 10). Costs come
down by method, never by fewer corners.

Measured at commit 2c3dfff on a clean clone, 2 cores (`taskset -c 0,1`; the machine has 8), each step timed
with `/usr/bin/time` one after the other from an empty build folder; CPU is user plus system of the step and
its children.

| step | command | wall | CPU |
|---|---|---|---|
| views | `make -j2 all` (Magic draws the devices; 7 pairs and 7 composites; extraction) | 0.65 min | 1.01 min |
| layout checks | `make check-layout` (centroid and ring on 14 cells) | 0.05 min | 0.05 min |
| tests | `python3 -m pytest -q tests` (103 tests; the bench tests run ngspice 14 times) | 2.20 min | 2.23 min |
| primitives sign-off | `signoff run -v signoff/primitives.toml` | 1.60 min | 3.01 min |
| OTA sign-off | `signoff run -v signoff/ota.toml` (nothing to simulate yet) | 0.03 min | 0.03 min |
| CI | `bash .ci/run` (pip install, `make -j2 test`), in the same clone before the steps above | 4.71 min | 6.33 min |

Per bench, on the extracted netlists:

| bench | runs | corners x supplies x temperatures, or samples |
|---|---|---|
| pair (seven cells in one deck) | 30 | 5 x 2 x 3 |
| pair_mc (pair_p_ota) | 60 | 60 mismatch samples at tt |

signoff's report.json gives one time for the spec check, 80.2 s (1.34 CI minutes) for both benches together,
and none per bench. Of the primitives sign-off, DRC of the fourteen cells takes 32.9 s, LVS 49.4 s, extraction 49.3 s and
the two planted faults 14.1 s. signoff runs its checks side by side, so these times overlap and the spec
check's time includes its wait for extraction.
