# CI: what `.ci/run` does and how long it takes on 2 cores

`.ci/run` = `make test` (the README's second command) = set up `.venv` (pinned packages), then
`pytest -q --durations=40`. At the end pytest prints three tables: CPU seconds per test file, every
judged datasheet table (each figure beside its limit and the brief's figure), and the stage times.
Any shortfall fails the run (non-zero exit).

| stage | test file | what it checks |
| --- | --- | --- |
| unit | test_inductor, test_corners, test_runner, test_measure_*, test_phasenoise, test_psd, test_env | pure measurement functions on known inputs, inductor pi model vs its formulas, corner set, runner pass/fail on a tiny datasheet of our own |
| labs 1-3 reference | test_labs | each lab's whole datasheet at typ, ff and ss (lab 3 with its 40-seed mismatch Monte Carlo: H2, f0, swing) |
| team cases | test_measure_tank, test_measure_negres, test_lab3_cases, test_lab4_vco (hand-in) | good and bad team blocks through `ubrio check`, asserted verdicts |
| lab 4 | test_lab4_vco, test_phasenoise | Leeson at typ, trnoise sized from .noise reproduces the .noise PSD, transient cross-check, jitter formulas |
| lab 5 | test_layout_flow, test_layout_netlist | `make gds`, kit DRC (full deck, density off: not a finished tile), LVS, guard-ring rule, Magic extraction, post-layout start-up, layout faults (OUTP-OUTN short: LVS and oscillation; spacing cut: DRC; ring removed: rule script) |
| grading | test_grade, test_screen, test_cace_agreement | screen, `check`, `grade` (CSV, isolation, timeouts), planted faults, CACE vs our runner |

## Measured on 2 cores

Clean clone with `../shared` beside it, `taskset -c 0,1 .ci/run`, 16 Dec 2026, commit 13d02ba,
the other 6 cores busy with other engineers' simulations (so these are pessimistic):

| stage | CPU s | wall s |
| --- | ---: | ---: |
| venv set-up (pip, pinned) | - | ~115 |
| test_labs (lab 3 with 8 MC seeds) | 232 | 242 |
| test_layout_flow | 92 | 214 |
| test_measure_tank | 73 | 92 |
| test_lab4_vco | 50 | 118 |
| test_phasenoise | 44 | 94 |
| test_measure_negres | 18 | 21 |
| test_grade | 17 | 25 |
| test_lab3_cases | 14 | 22 |
| test_psd | 12 | 30 |
| everything else | 9 | 21 |
| **whole run** | **576** | **1002 (16.7 min)** |

Since then test_labs runs lab 3's 40-seed Monte Carlo instead of 8 seeds: lab 3 alone 608 s wall
(576 CPU s) on 2 cores, so the whole run is about 23 minutes, inside the 60-minute budget.
Stage times of later changes are printed by every run (`stage times:` and `CPU time per test file`).

### Final run of this session (commit 0ea447f's code, ee15853)

`taskset -c 0,1 .ci/run` on a clean clone, other cores loaded (load 20-40): **205 passed, 1 xfailed,
1932 s wall (32 min, incl. venv), 1443 CPU s**, exit 0.

| test file | CPU s | wall s |
| --- | ---: | ---: |
| test_labs (labs 1-3 whole, lab 3 with 40 MC seeds) | 580 | 590 |
| test_lab_faults (labs 1, 2 at typ/ff/ss) | 212 | 242 |
| test_grade (incl. lab-3 class, faults) | 194 | 173 |
| test_layout_flow | 152 | 349 |
| test_measure_tank | 89 | 111 |
| test_lab4_vco | 60 | 143 |
| test_phasenoise | 40 | 73 |
| the rest | 61 | 105 |
| **total (pytest)** | **1388** | **1786** |

### Run of 16 Dec 2026, 12:11 (commit efac2b3: C1 10 x 10 um, varactor-bias low-pass, no xfail left)

`taskset -c 0,1 .ci/run` on a clean clone with `../shared` beside it, the other cores lightly loaded
(load 2-6): **212 passed, 0 xfailed, 829 s wall (13.8 min, incl. venv ~35 s), exit 0**. Every post-layout
lab-3 figure at typ/ff/ss is now asserted (the strict xfail on f_high at ss is gone).

| test file | CPU s | wall s |
| --- | ---: | ---: |
| test_labs (labs 1-3 whole, lab 3 with 40 MC seeds) | 430 | 219 |
| test_lab4_vco (Leeson, cross-check with 3 tank seeds, judged Leeson + bias FM) | 204 | 115 |
| test_layout_flow (gds, DRC, LVS, ring, extraction, post-layout rows typ/ff/ss, 3 faults) | 190 | 155 |
| test_grade (incl. lab-3 class, faults) | 165 | 102 |
| test_lab_faults (labs 1, 2 at typ/ff/ss) | 146 | 86 |
| test_measure_tank | 75 | 47 |
| the rest | 100 | 69 |
| **total (pytest)** | **1310** | **793** |

The 2-core floor (CPU s / 2) is 10.9 min: even on two fully busy cores the run stays well inside 60 min.
An earlier run of the same day (commit a49902a, C1 change only): 211 passed, 13.6 min.

## Two traps that made the first CI runs time out (fixed)

- **ngspice threads.** ngspice-45 starts 2 OpenMP threads per process and ignores `OMP_NUM_THREADS`.
  Two such processes on 2 cores spin against each other: a lab-3 start-up deck that takes 6 s alone
  took 70 s with two running, and 7 minutes inside the loaded CI run, so decks hit their 600 s timeout.
  `ubrio.env.write_spiceinit` now writes `set num_threads=1` (tests/test_env.py).
- **Job count.** `os.cpu_count()` reports the host's cores, not the CI slot's; the runner now takes
  the CPU affinity and the cgroup quota (`ubrio.env.cores()`).

## Reproduce

    git clone <repo> ci/main && ln -s <shared> ci/shared && cd ci/main
    PDK_ROOT=/opt/pdk taskset -c 0,1 .ci/run
