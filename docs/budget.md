# flat-fold: run budget

The whole of CI must stay under 90 minutes on 2 cores (the flat-fold architecture, section 10). Costs come
down by method, never by fewer corners.

Measured at commit dbd32f7 on a clean clone, 2 cores (`taskset -c 0,1`; the machine has 8), each step timed
with `/usr/bin/time`; CPU is user plus system of the step and its children.

| step | command | wall | CPU |
|---|---|---|---|
| views | `make -j2 all` (Magic draws 8 devices; 4 pairs and 4 composites; extraction) | 0.23 min | 0.41 min |
| tests | `python3 -m pytest -q tests` (53 tests; the pair bench tests run ngspice 5 times) | 0.68 min | 0.69 min |
| primitives sign-off | `signoff run -v signoff/primitives.toml` | 0.47 min | 0.89 min |
| OTA sign-off | `signoff run -v signoff/ota.toml` (nothing to simulate yet) | 0.02 min | 0.02 min |
| CI | `bash .ci/run` (pip install, all of the above) | 1.49 min | 2.00 min |

Per bench, on the extracted netlists:

| bench | runs | corners x temperatures | wall of the spec check, 2 cores | CI minutes |
|---|---|---|---|---|
| pair (pair.vos_sys_uv, four cells in one deck) | 15 | 5 x 3 | 5.1 s (signoff's report.json) | 0.09 |
| total | 15 | | | 0.09 |

Of the primitives sign-off, DRC of the eight cells takes 16.7 s, LVS 5.1 s and extraction 4.9 s (report.json).
