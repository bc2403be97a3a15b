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

## The OTA's benches, projected from a per-finger proxy

The OTA's benches will run on its extracted netlist, about 1,230 transistor instances, one a finger: the
binding rows at the 30 points, output_cm_mismatch on 30 fixed-seed samples at tt, offset_sigma on 60, psrr and
cmrr on 30, the other stretch rows at the 5 corners. None of its transient benches exists yet, so we budget them
from a proxy that ngspice solves as it would the extracted OTA, and from one extracted cell for the wiring that
the proxy leaves out.

### The proxy

`benches/proxy.py write` reads the hand analysis' sizing (build/analysis/sizing.json) and writes a flat deck with
one instance a finger: nf = 1, the finger's width and L, ad = as = 0.145 W and pd = ps = W + 0.29 um. At commit
5256bf7 the sizing's 45 devices hold 1,269 fingers, so the proxy holds 1,269 instances.

- The core (tail, input pair, PMOS sources and cascodes, NMOS cascodes and sinks) is the folded cascode, a device
  of count 2 once per side. Ideal bench sources hold its gates. The op finds the gates that give the tail and the
  sinks their currents and that pin the folding nodes, the sources' drains, the outputs and the pair's common
  source at the sizing's voltages, and the gates stay there through the run. The boosters do not act.
- Every booster and bias device of the sizing stands as a diode of its own fingers fed with its own current. A
  device that carries none, the VBIAS_CM loop's compensation, stands as a MOS capacitor.
- 1 pF on each output, and the sizing's Cs (1 pF) from a drive source into each input and from the opposite
  output back to it, a loop of gain -1. The drive sources step by 1 V differential at 5 ns with 0.1 ns edges and
  take the outputs from -0.5 to +0.5 V differential around VCM.
- Section tt of the kit's combined library at 27 C and 1.2 V, and a .spiceinit that sets `ngbehavior=hsa`,
  `ng_nomodcheck` and `num_threads=1`. The deck names the section's files, as signoff does: for a deck of one
  finger ngspice-45 took 9.03 s to read the section through `.lib` and 0.27 s through its files.

The proxy's loop has no boosters, so its settling time and static error are not the OTA's. It gives the solver's
cost and the time step that resolves the settled output.

### Timings of the proxy

Each deck ran alone on core 7 of the 8 (`taskset -c 7`), one after the other, while other work kept the load
average between 2.2 and 3.6. CPU is user plus system from `/usr/bin/time`. The sizing is the one that
`make analysis` writes at 5256bf7 (run in a clean clone), the generator benches/proxy.py of this change:

    python3 benches/proxy.py write --sizing SIZING --out RUN --analysis tran --step 50e-12 [--klu]
    cd RUN && /usr/bin/time taskset -c 7 ngspice -b proxy.sp
    python3 benches/proxy.py settle RUN/tran.txt

| run | solver | points | Newton iterations | wall | CPU |
|---|---|---|---|---|---|
| op | SPARSE 1.3, the default | | 17 | 5.00 s | 5.00 s |
| op | KLU (`.options klu`) | | 16 | 4.18 s | 4.17 s |
| op, AC sweep 1 Hz to 100 GHz at 40 a decade | default | 441 | 17 | 7.85 s | 7.85 s |
| op, AC sweep 1 Hz to 100 GHz at 40 a decade | KLU | 441 | 16 | 6.25 s | 6.23 s |
| tran 300 ns, 50 ps maximum step | default | 6,022 | 12,239 | 205.3 s | 204.7 s |
| tran 300 ns, 50 ps maximum step | KLU | 6,022 | 12,238 | 131.3 s | 131.1 s |
| tran 300 ns, 0.5 ns maximum step | default | 628 | 1,325 | 25.0 s | 24.9 s |
| tran 300 ns, 0.5 ns maximum step | KLU | 628 | 1,324 | 17.2 s | 17.2 s |
| tran 300 ns, 1 ns maximum step | KLU | 328 | 714 | 10.05 s | 10.04 s |

Each transient at 50 ps and at 0.5 ns with the default solver is the median of three runs, the 0.5 ns run with
KLU the median of five. Repeats of one run differed by up to 34% (KLU at 0.5 ns, 14.8 to 19.8 s of CPU), so we
read the table to about a third. Every run spends about 3.8 s before its analysis reading the deck and expanding
1,269 of the kit's subcircuits; the op itself takes 0.22 s with KLU.

Both solvers give the same waveform to the printed digits. The settle row's criterion, on `proxy.py settle`:

| maximum step | final value (mean of the last 5 ns) | last time outside +-0.5 mV, from the step's 50% point |
|---|---|---|
| 50 ps | 473.008 mV | 26.292 ns |
| 0.5 ns | 473.011 mV | 26.271 ns |
| 1 ns | 473.014 mV | 26.101 ns |

At 0.5 ns the final value moves by 3 uV and the settling time by 21 ps. At 1 ns the settling time moves by
0.19 ns.

### The wiring that the proxy leaves out

The OTA is extracted with wire resistance (`parasitics = "rc"`). We measured what that costs on cascode_p_src, a
quarter of the OTA's sources and cascodes, as signoff extracts it at b37b0d0 (`python3 -m flatfold build
tests/cases/good/cascode_p_src.py --out build`, then `signoff extract signoff/primitives.toml cascode_p_src`):
148 instances (144 fingers and 4 dummies), 2,844 resistors and 168 capacitors. Against it we ran a copy of the
same 148 instances without R and C, in one bench: the gates stepped at 5 ns, each output through 10 kohm to
0.545 V with 1 pF, on core 7 as above.

| run | per-finger copy, CPU | extracted, CPU |
|---|---|---|
| tran 300 ns, 50 ps, default | 7.59 s | 89.68 s |
| tran 300 ns, 50 ps, KLU | 7.84 s | 36.36 s |
| tran 300 ns, 0.5 ns, default | 1.65 s | 12.07 s |
| tran 300 ns, 0.5 ns, KLU | 1.63 s | 3.09 s |
| op, AC sweep of 441 points, default | 0.81 s | 4.32 s |
| op, AC sweep of 441 points, KLU | 0.82 s | 2.19 s |

Per finger the wiring adds, with KLU, 6.5 us to each Newton iteration at the 0.5 ns step (15.8 us at 50 ps),
13.9 us to each AC point and 2.4 ms to a run's set-up. With the default solver it adds 53 us to each iteration
at 0.5 ns, eight times as much, so the solver matters far more on an extracted netlist than on the proxy. We
project the extracted OTA as the proxy plus these costs for its 1,269 fingers, all with KLU:

| part of a run | proxy | extracted OTA, projected |
|---|---|---|
| set-up | 3.8 s | 6.8 s |
| op | 0.22 s | 0.7 s |
| AC sweep of 441 points | 2.4 s | 10.2 s |
| 100 ns of transient at 0.5 ns with one edge | 4.8 s | 8.4 s |
| Newton iteration of a DC sweep | 10.8 ms | 19.0 ms |

### The budget

CI took 30.43 minutes at 256b975 (the first table), which leaves 29.6 minutes of 2 cores, 59 CPU minutes, for
the OTA's benches when signoff keeps both cores busy. ac and op's DC point are written and run on the
schematic (below). Op's clocked transient comes with the SC-CMFB. For it and the other benches the second column
is what we assume one run does.

| bench | one run | runs | CPU min a run | CPU min |
|---|---|---|---|---|
| ac | op, then in each CMFB phase an op and an AC sweep (benches/ac.sp) | 30 points | 0.49 | 14.7 |
| op | small-signal op and one clocked transient from charge-balance initial conditions, 2 periods of two 100 ns holds at 0.5 ns | 30 points, 30 samples | 0.68 | 41.0 |
| settle | in op's clocked transient | none of its own | | 0 |
| loopgain | in each phase an op and two AC sweeps (voltage and current injection) | 30 points | 0.82 | 24.5 |
| xcheck | op, AC sweep, DC sweep of 101 points at 3 iterations, 100 ns small-step transient | 30 points | 0.53 | 15.9 |
| window | three netlists (Ap's loop cut, An's loop cut, uncut), each with an op and an AC sweep in each phase | 30 points | 1.43 | 43.0 |
| noise | op and a noise sweep of 441 points | 5 corners | 0.30 | 1.5 |
| offset | op and a DC search of 5 steps | 60 samples | 0.17 | 10.5 |
| psrr | op and a DC transfer | 30 samples | 0.14 | 4.2 |
| cmrr | op and a DC transfer | 30 samples | 0.14 | 4.2 |
| cmfb | CMC's loop cut, in each phase an op and an AC sweep | 5 corners | 0.48 | 2.4 |
| total | | 370 ngspice runs | | 162 |

The four methods bring the clocked transients down to 41 CPU minutes:

- One clocked transient serves op and settle at each point, 60 runs where op and settle apart would take 90.
- The time step follows from the 0.5 mV criterion: 0.5 ns resolves the settled output as 50 ps does (above) with
  a tenth of the time points and 7.6 times less CPU.
- Each clocked run starts from charge-balance initial conditions and runs the fewest periods; we assume 2, and
  each further 100 ns hold adds 8.4 s to a run, 8.4 CPU minutes over the 60 runs.
- KLU against the default: 1.6 times faster on the proxy at 50 ps, 3.9 times on the extracted cell at 0.5 ns.
  With the default solver the op bench alone would take 154 CPU minutes.

Op and settle as two 300 ns transients at 50 ps with the default solver project to 1,380 CPU minutes over
their 90 runs. The whole, though, is not met: 162 CPU minutes against 59, and the proxy alone, without the
wiring, projects 66. The largest items are now the 405 AC sweeps (69 CPU minutes) and the 370 set-ups (42 CPU
minutes). Candidates, each to be measured before it is taken:

- AC sweeps at 10 points a decade, the ugf and the margins read between points: 51 CPU minutes less.
- One clocked period where the charge-balance initial conditions already give the steady state: 17 less.
- The window bench's three netlists in one ngspice run: 7 less.

### The schematic's benches

Until the layout exists signoff runs ac and op on the xschem netlist, 47 instances with mult. Measured at commit
28d466b, alone on two cores of the 8:

    /usr/bin/time taskset -c 2,3 signoff run -v signoff/ota.toml

| bench | runs | wall | CPU |
|---|---|---|---|
| ac and op together | 30 ac, 30 op at the points, 30 op samples at tt | 0.62 min | 1.16 min |

The op bench runs on the mismatch samples because output_cm_mismatch names it. It prints no clocked figure yet,
so that row stands open.
