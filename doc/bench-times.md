# Bench times (R9)

The review's budget for CI is 200 core-minutes in all (30 minutes on 8 cores), measured per bench. The table below is
the wall time of each run of one whole `signoff run signoff/korund.toml` on this machine (8 cores, all used by the
run, runs sharing the machine), from each run folder's first and last file: an upper bound of each run's CPU time.
It is written by `python3 tools/bench_times.py build/signoff/korund` after that run.

| bench | runs | minutes a run (least .. most) | minutes in all |
|---|---|---|---|
| clk_phases | 4 | 0.3 .. 0.3 | 1.1 |
| comparator | 24 | 0.6 .. 0.9 | 17.7 |
| dacstep | 4 | 8.0 .. 19.4 | 44.1 |
| integ | 4 | 2.7 .. 4.0 | 12.1 |
| loop | 4 | 2.7 .. 3.2 | 11.4 |
| response | 4 | 6.7 .. 14.9 | 35.3 |
| startup | 4 | 0.1 .. 0.1 | 0.3 |
| startup_en | 4 | 0.1 .. 0.1 | 0.3 |
| switches | 4 | 0.3 .. 0.4 | 1.2 |
| tone | 4 | 6.6 .. 15.3 | 36.4 |
| trim | 20 | 3.2 .. 3.7 | 69.2 |
| all | 80 | | 229.2 |

The whole run took 40.0 minutes of wall time and 228 core-minutes (`time signoff run signoff/korund.toml`), against
the budget of 200: R9 is not met yet. The slowest runs are the whole-macro benches at ff_cold (15 to 19 minutes
against 7 to 8 at the other corners), which also end the run.

What was done for time so far (each measured at tt): the clock generator went from 208 to 89 MOS devices and the
trim DAC from 202 to 72, while the buffered references took the bias from 33 to 85 (the macro from 697 to 500 devices; the DAC's change alone cut a whole-macro run by 31 %);
the largest time step of each deck is set by its printing step (0.5 ns for the whole macro), not 0.05 ns; the trim's
successive-approximation search runs on the model with the offsets and the LSB from a 9 us transistor run a sample
(3.5 minutes), where the whole search on transistors takes about 35 minutes a sample
(`benches/trim_transistor.sp`, `make trim-transistor`, outside CI).

The run of `.ci/run` on a clean clone that closed this landing took 40.2 minutes (`make test` 2409 s); its folder
times add up to 243 minutes (tone 37.9, trim 80.1).
