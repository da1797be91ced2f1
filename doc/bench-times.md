# Bench times

The specification's budget for CI is 200 core-minutes in all and 30 minutes on 8 cores. The table gives the wall time
of each run of one whole `signoff run signoff/korund.toml` in the clean-clone CI run of 2026-12-25 07:29 UTC (commit
68cf8fc), from each run folder's first and last file (`python3 tools/bench_times.py build/signoff/korund`), beside
the same figure from the clean-clone run of 2026-12-25 01:56 UTC (commit a7a5786). Every run is one ngspice thread
(a command bench runs its simulations one after another), and the eight workers kept the eight cores busy for most
of the run, so each figure is close to that run's CPU time and an upper bound of it.

| bench | runs | minutes a run (least .. most) | minutes in all | minutes in all, run of a7a5786 |
|---|---|---|---|---|
| clk20 | 4 | 4.1 .. 10.9 | 24.3 | 52.9 |
| clk_phases | 4 | 0.3 .. 0.3 | 1.2 | 1.3 |
| comparator | 4 | 0.5 .. 0.5 | 2.0 | 3.3 |
| dacstep | 4 | 7.2 .. 19.9 | 41.8 | 93.0 |
| drift | 6 | 4.2 .. 6.7 | 30.5 | 83.0 |
| flow | 1 | 2.3 .. 2.3 | 2.3 | 3.1 |
| integ | 4 | 2.9 .. 4.3 | 13.2 | 27.1 |
| loop | 4 | 3.9 .. 5.4 | 17.6 | 29.9 |
| model | 4 | 4.1 .. 11.9 | 24.7 | 56.9 |
| reset | 1 | 0.0 .. 0.0 | 0.0 | 0.0 |
| response | 4 | 5.5 .. 12.5 | 29.8 | 65.2 |
| stability | 4 | 2.7 .. 3.6 | 12.3 | 21.9 |
| startup | 4 | 1.6 .. 2.9 | 7.9 | 20.8 |
| startup_en | 4 | 1.5 .. 2.7 | 7.4 | 15.2 |
| switches | 4 | 0.2 .. 0.3 | 1.0 | 1.2 |
| tone | 4 | 6.4 .. 14.9 | 35.0 | 73.9 |
| trim | 21 | 2.9 .. 3.6 | 67.7 | 155.9 |
| trim_rtl | 1 | 0.9 .. 0.9 | 0.9 | 1.1 |
| trimdac | 20 | 0.6 .. 0.7 | 13.0 | 19.2 |
| all | 102 |  | 332.5 | 725.1 |

The whole of `.ci/run` took 58.5 minutes of wall time and 350 core-minutes (`time .ci/run`, user and system), against
the budget of 200 core-minutes and 30 minutes: the budget is not met, and signoff/pending keeps it open. The run of
a7a5786 took 120 minutes and 748 core-minutes. Between the two, every whole-macro deck and integ and stability moved
from Sparse 1.3 to KLU, and dacstep to a 5 ns largest step with windows 4.5 us after each step (design notes,
section "CI time"). Not all of the difference is theirs: the earlier run shared the machine with other simulations
at the lowest priority (nice 19), which the later one did not, and loop and trimdac, whose decks did not change, took
41 % and 32 % less time in the later run. A second clean-clone run of the same benches (commit 7d0b3c7, which
changes only documents and the results-table script) gave every figure the same to the last digit and took 74.8
minutes and 442 core-minutes with the machine to itself (421 core-minutes in the benches, trim 77.6, dacstep 59.4):
the same work varies by a quarter from run to run here. The design notes, section "CI time", give where the time goes, the
attempts made and what would meet it.
