# flat-fold: run budget

The whole of CI must stay under 60 minutes on 2 cores (the flat-fold architecture, section 10). Costs come
down by method, never by fewer corners.

Measured at commit 256b975 on a clean clone, 2 cores (`taskset -c 2,3`; the machine has 8), each step timed
with `/usr/bin/time` one after the other from an empty build folder; CPU is user plus system of the step and
its children. The CI row ran at the same time in another clean clone on cores 0 and 1.

| step | command | wall | CPU |
|---|---|---|---|
| views | `make -j2 all` (Magic draws the devices; 26 cells and 26 composites) | 2.35 min | 4.26 min |
| layout checks | `make check-layout` (centroid, ring and electromigration on 52 cells) | 0.53 min | 0.53 min |
| hand analysis | `make analysis` (15 ngspice device sweeps, the sizing, then 5 replica runs) | 1.64 min | 2.97 min |
| tests | `python3 -m pytest -q tests` (422 tests; the bench tests run ngspice on the schematic netlists) | 11.36 min | 12.57 min |
| primitives sign-off | `signoff run -v signoff/primitives.toml` | 16.51 min | 31.45 min |
| OTA sign-off | `signoff run -v signoff/ota.toml` (nothing to simulate yet) | 0.04 min | 0.04 min |
| CI | `bash .ci/run` (pip install, `make -j2 test`), in another clean clone | 30.43 min | 48.73 min |

CI took 30.43 minutes here against 13.12 at 7b29546. The mirror and the cascode stack bring nine cells and
their composites, two benches and the electromigration check. The tests went from 4.56 to 11.36 minutes. The
new bench tests run ngspice on the schematic netlists, and we did not time them apart. Of the primitives
sign-off in CI, DRC of the 52 cells took 540 s against 193 s for 34, LVS and extraction 374 s each, the spec
check 879 s and the planted faults 109 s. signoff runs its checks side by side, so these times overlap and the
spec check's time includes its wait for extraction.

The OTA-size pairs of stacks are drawn at a quarter of the OTA's widths (DR-53). At full width their composites
alone took 549 s of Magic's DRC, and one cascode run 118 s at ss -40 C. The cascode bench finds its gates in
a fixed count of DC runs (DR-54) because its gate loops fell back to gmin stepping on the extracted cells.

Every ngspice run sets `num_threads=1`. Left at its default, ngspice starts a second OpenMP thread that spins,
and two runs on two cores took eight times the CPU: a CI at commit 92b98b3, before the device sweeps set it,
took 12.5 minutes.

Per bench, on the extracted netlists, with one run of each timed on one core in the CI clone's run folder, at
ss 125 C 1.14 V (pair_mc at its first sample):

| bench | runs | corners x supplies x temperatures, or samples | CPU of one run |
|---|---|---|---|
| pair (seven cells in one deck) | 30 | 5 x 2 x 3 | 1.7 s |
| pair_mc (pair_p_ota) | 60 | 60 mismatch samples at tt | 0.6 s |
| mirror (four cells in one deck) | 30 | 5 x 2 x 3 | 1.1 s |
| cascode (five cells in one deck) | 30 | 5 x 2 x 3 | 59.7 s |

The cascode run at that point took 8 steps of its gate search; over the 30 points the search took 6 to 12.
On the full-width netlists each DC run after a run's first took about 8 s, where the first took about 1 s.
