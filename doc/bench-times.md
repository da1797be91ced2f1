# Bench times

The specification's budget for CI is 200 core-minutes in all and 30 minutes on 8 cores. The table gives the wall time
of each run of one whole `signoff run signoff/korund.toml` in the clean-clone CI run of 2026-12-25 01:56 UTC (commit a7a5786), from each run folder's first and last file
(`python3 tools/bench_times.py build/signoff/korund`). Every run is one ngspice thread (a command bench runs its
simulations one after another), and the eight workers kept the eight cores busy for most of the run, so each
figure is close to that run's CPU time and an upper bound of it.

| bench | runs | minutes a run (least .. most) | minutes in all |
|---|---|---|---|
| clk20 | 4 | 8.1 .. 27.8 | 52.9 |
| clk_phases | 4 | 0.3 .. 0.3 | 1.3 |
| comparator | 4 | 0.8 .. 0.9 | 3.3 |
| dacstep | 4 | 18.3 .. 37.0 | 93.0 |
| drift | 6 | 12.1 .. 17.2 | 83.0 |
| flow | 1 | 3.1 .. 3.1 | 3.1 |
| integ | 4 | 5.2 .. 11.0 | 27.1 |
| loop | 4 | 5.8 .. 9.2 | 29.9 |
| model | 4 | 8.2 .. 30.2 | 56.9 |
| reset | 1 | 0.0 .. 0.0 | 0.0 |
| response | 4 | 12.0 .. 28.5 | 65.2 |
| stability | 4 | 4.6 .. 6.4 | 21.9 |
| startup | 4 | 4.3 .. 7.5 | 20.8 |
| startup_en | 4 | 3.0 .. 6.0 | 15.2 |
| switches | 4 | 0.2 .. 0.4 | 1.2 |
| tone | 4 | 13.1 .. 33.7 | 73.9 |
| trim | 21 | 6.3 .. 8.2 | 155.9 |
| trim_rtl | 1 | 1.1 .. 1.1 | 1.1 |
| trimdac | 20 | 0.9 .. 1.1 | 19.2 |
| all | 102 | | 725.1 |

The whole of `.ci/run` took 120 minutes of wall time and 748 core-minutes (`time .ci/run`, user and
system), against the budget of 200: the budget is not met, and signoff/pending keeps it open. The design notes,
section "CI time", give where the time goes, the attempts made and what would meet it. During that run, other
simulations at the lowest priority (nice 19 in their own scheduling group) used what the run left idle.

Before the parts of the last landing (the model bench at four corners with its fault at tt, the 20 MHz bench, the
logic benches and the flow), the clean-clone run of 2026-12-24 (23:14) took 108.5 minutes and 704 core-minutes.
Measured by hand before they entered CI: the model bench took 12 CPU-minutes at tt and 29 at ff_cold (with its
staircase at 5 ns steps; the 1 ns steps that ff_cold needs add about a third), the 20 MHz bench about 10 at tt, the
trim controller's flow 3.5 and its self-checking bench 1.3.
