# flat-fold: run budget

The whole of CI must stay under 60 minutes on 2 cores (the flat-fold architecture, section 10). Costs come
down by method, never by fewer corners.

Measured at commit 59dee83 on a clean clone, 2 cores (`taskset -c 2,3`; the machine has 8), each step timed
with `/usr/bin/time`; CPU is user plus system of the step and its children.

| step | command | wall | CPU |
|---|---|---|---|
| views | `make -j2 all` (Magic draws the devices; 7 pairs and 7 composites; extraction) | 0.47 min | 0.76 min |
| tests | `python3 -m pytest -q tests` (68 tests; the pair bench tests run ngspice 8 times) | 0.93 min | 0.95 min |
| primitives sign-off | `signoff run -v signoff/primitives.toml` | 0.79 min | 1.53 min |
| OTA sign-off | `signoff run -v signoff/ota.toml` (nothing to simulate yet) | 0.03 min | 0.03 min |
| CI | `bash .ci/run` at commit 137a839 (pip install, `make -j2 test`), `taskset -c 0,1` | 2.09 min | 2.90 min |

Per bench, on the extracted netlists:

| bench | runs | corners x supplies x temperatures | wall of the spec check, 2 cores | CI minutes |
|---|---|---|---|---|
| pair (seven cells in one deck) | 30 | 5 x 2 x 3 | 46.1 s (signoff's report.json) | 0.77 |
| total | 30 | | | 0.77 |

Of the primitives sign-off, DRC of the fourteen cells takes 25.5 s, LVS 36.2 s and extraction 36.0 s
(report.json). signoff runs its checks side by side, so these times overlap and the spec check's time
includes its wait for extraction.
