# Bench times

The specification's budget for CI is 200 core-minutes in all and 30 minutes on 8 cores. The table gives the wall time
of each run of one whole `signoff run signoff/korund.toml` in the clean-clone CI run of 2026-12-24, 23:14 UTC (commit c86256d), from each run folder's first and last file
(`python3 tools/bench_times.py build/signoff/korund`). Every run is one ngspice thread (a command bench runs its
simulations one after another), and the eight workers kept the eight cores busy for most of the run, so each
figure is close to that run's CPU time and an upper bound of it.

| bench | runs | minutes a run (least .. most) | minutes in all |
|---|---|---|---|
| clk_phases | 4 | 0.4 .. 0.5 | 1.7 |
| comparator | 4 | 0.6 .. 0.7 | 2.6 |
| dacstep | 4 | 20.0 .. 39.1 | 103.6 |
| drift | 6 | 12.1 .. 17.4 | 82.5 |
| integ | 4 | 8.3 .. 11.6 | 37.0 |
| loop | 4 | 6.8 .. 7.7 | 29.2 |
| response | 4 | 14.3 .. 31.1 | 75.8 |
| stability | 4 | 8.2 .. 10.6 | 36.3 |
| startup | 4 | 3.4 .. 5.9 | 16.7 |
| startup_en | 4 | 3.6 .. 10.0 | 21.9 |
| switches | 4 | 0.3 .. 0.6 | 1.7 |
| tone | 4 | 17.0 .. 35.9 | 89.3 |
| trim | 24 | 6.5 .. 19.1 | 186.9 |
| trimdac | 20 | 0.9 .. 1.2 | 20.9 |
| all | 94 | | 706.1 |

The whole of `.ci/run` took 108.5 minutes of wall time and 704 core-minutes (`time .ci/run`, user and
system), against the budget of 200: the budget is not met, and signoff/pending keeps it open. The design notes,
section "CI time", give where the time goes, the attempts made and what would meet it. During that run, other
simulations at the lowest priority (nice 19 in their own scheduling group) used what the run left idle.

That run held neither the model bench at four corners with its fault at tt, nor the 20 MHz bench, the logic benches
and the flow. Measured by hand: the model bench took 12 CPU-minutes at tt and 29 at ff_cold (with its
staircase at 5 ns steps; the 1 ns steps that ff_cold needs add about a third), the 20 MHz bench about 10 at tt, the
trim controller's flow 3.5 and its self-checking bench 1.3.
