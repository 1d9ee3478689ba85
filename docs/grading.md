# Grading: screening, `ubrio check`, `ubrio grade`, `ubrio faults`

## What a team hands in

One folder per team. For a lab whose datasheet block is `<block>` (lab1 `tank`, lab2 `negres`,
lab3 `vco`, ...), the folder holds at its top level:

    teamX/<block>.sch      the block, drawn in xschem with kit devices only (sg13g2_pr/...)
    teamX/<block>.sym      its symbol: same pin names in the same order as labs/<lab>/xschem/<block>.sym,
                           type=subcircuit, format="@name @pinlist @symname" (as the reference)
    teamX/<sub>.sch/.sym   optional sub-blocks the team drew, placed as `<sub>.sym`

A class folder `DIR` holds one folder per team; the block may sit in `DIR/teamX/` or in
`DIR/teamX/<lab>/` (`lab3` or `lab3_vco`). Other files (notes, plots) are allowed and reported as extra.

## Screening (src/ubrio/screen.py), before anything of the team's runs

xschem evaluates `tcleval()` in properties and copies code blocks into the netlist; ngspice runs
`.control` scripts. So the team's files are read as text first, xschem is started on them only when that
text screen found nothing fatal, and the netlist it writes is checked again. Every finding has a severity
(fatal = zero points for the lab, nothing simulated; warning = reported only) and a plain message.

| rule | severity | what |
|---|---|---|
| files | fatal | `<block>.sch`/`<block>.sym` missing (the reference block is NOT used in its place); symbolic links; devices, pipes, sockets; `.sch`/`.sym` in a sub-folder (would shadow `sg13g2_pr/...` kit symbols on xschem's path); a placed sub-block without its `.sch` |
| size | fatal | a file over 2 MB, a folder over 20 MB or over 200 files |
| extra | warning | files the block does not use |
| parse | fatal | not xschem's format (tokenised: records `v G K V S E F N L B A P T C`, balanced braces, numbers where numbers belong); embedded symbols `[ ... ]`; unparseable properties |
| pins | fatal | symbol pin names or order differ from the reference symbol; schematic pins differ from its symbol |
| symbol | fatal | symbol type not `subcircuit`; netlist `format` differs from the reference (a format could inject bench lines) |
| unsafe | fatal | any property (instance, global `G/K/V/S/E`) holding `.control`/`.endc`, `shell`, `system`, `exec`, `sh `, `source`, `write`, `wrdata`, `cd`, `osdi`..., a simulator dot command (`.option`, `.model`, `.tran`, `.temp`, `.global`, `.save`, `.meas`...), `tcleval(` with a Tcl command or `[`, `${...}`; `.include`/`.lib` outside the team folder and the kit; instance keys `format`, `spice_sym_def`, `tclcommand`, ...; property values spanning lines (netlist line injection); symbol paths that are absolute, `..`, `~` or `$` |
| ideal | fatal | any symbol that is neither a kit device `sg13g2_pr/<device>.sym` nor a sub-block in the team folder: `devices/vsource`, `isource`, `res`, `capa`, `ind`, `vcvs`, ..., code blocks; in xschem's netlist of the block, any element whose letter is not `X` (V I E F G H B L C R ...), and any `X` calling something other than a kit model or a team sub-block |
| netlist | fatal | xschem cannot netlist the block (missing symbol, ...) |
| include, tcl | warning | `.include` inside the team folder or the kit; a harmless `tcleval()` |

The ideal-element rule is the project rule "no ideal element in a signed-off block": the reason is
printed and the lab gets zero points.

`ubrio check LAB DIR` runs the screen first; fatal findings are printed with `0/<points>` and nothing is
simulated (exit 1).

## `ubrio grade LAB DIR [--jobs N] [--timeout S] [--team-timeout S] [--out CSV] [--corners C,..] [--set K=V,..] [--only P ..]`

`--corners`, `--set` and `--only` make a short form (the same for every team): the CSV then holds only the
parameters that ran and `possible` counts only their points. Real grading runs the whole datasheet.

- Every team folder under `DIR` is graded in its own Python subprocess (`python -m ubrio.grade ...`),
  in its own session, with its own fresh scratch folder under `build/grade/<lab>/run-*/`; the team's
  folder is never written to. `--jobs` teams at once (default: cores).
- Per simulation: `--timeout` (runner kills ngspice). Per team: `--team-timeout` wall seconds (default
  1800); on expiry the team's process group and every process working inside its scratch folder
  (ngspice runs in its own session) are killed: status `timeout`.
- Each file a team's run writes is bounded to 512 MB (RLIMIT_FSIZE), so a runaway log cannot fill the disk.
- The child writes its result as JSON to a file; a crash or garbage output becomes status `error` with
  the last lines of its log. One team can neither stop nor corrupt the others.
- A progress bar goes to stderr; a summary table to stdout.
- Scratch folders are removed afterwards (`--keep` keeps them); a rerun starts from fresh folders.

### CSV (`DIR/../grades-<lab>.csv`, written to a temporary file then `os.replace`d)

| column | content |
|---|---|
| `team` | team folder name |
| `status` | `ok` (simulated and judged), `rejected` (screen), `error` (grader crash), `timeout` (team wall limit) |
| `<param>.<result>.min`, `.max` | worst minimum / maximum of that datasheet row over all its conditions (SI units; empty when not measured) |
| `<param>.points` | points earned for the parameter (all its rows must pass) |
| `total`, `possible` | points earned, points possible |
| `errors` | fatal findings, or per-row run errors (no data, timeout, nan, ...), joined by ` \| ` |
| `warnings` | warning findings |

With several datasheets in one lab the columns are prefixed `<block>.`.

## `ubrio faults LAB [--corners C,..] [--per-corner] [--only P ..|all]`

Plants each fault of the lab (table `FAULTS` in src/ubrio/faults.py: instance property edits — scale,
set — or instance removal, on a scratch copy of `labs/<lab>/xschem/`), runs the datasheet and prints
fault -> points lost and the rows that caught it with the measured figure beside its limit, after the
reference's own score. The reference and every fault run at once, sharing `--jobs` simulators.
`--per-corner` scores each corner on its own (`--corners`, default the datasheet's typ/ff/ss): a fault must
cost points at every corner. `--only` runs a subset of the datasheet; a lab may name its default subset in
`FAULT_ROWS` (lab3: `current startup tuning`, printed on the first line; `--only all` runs every row).
Exit 1 when any fault costs no points, or is caught only by a simulation timeout (flagged in the table: a
timeout is not a verdict on the circuit; rerun with a longer `--timeout`).

| lab | fault | edit | caught by |
|---|---|---|---|
| tiny_rc (test) | C1 quarter area | C1 w, l x0.5 | f3db (3.0/3.7/2.5 GHz > 1 GHz, typ/ff/ss) |
| tiny_rc (test) | R1 removed | R1 removed | f3db, tau_s (no -3 dB point) |
| lab1 | L1 d halved | L1 d x0.5 | f_low_hz (4/10 lost) |
| lab1 | varactor width halved | M1, M2 w x0.5 | f_low_hz, tuning_pct, q_budget rows (6/10 lost) |
| lab1 | fixed caps removed | C1, C2 removed | f_low_hz, ktank, tank_q, q_budget rows (10/10 lost) |
| lab2 | C2 removed | C2 removed | re_zin, theory_ratio, margin, i_startup, margin_max (9/9 points lost) |
| lab2 | M1 m quartered | M1 m x0.25 | i_startup, margin_max (5/9 points lost) |
| lab3 | C1 cut to a quarter | C1p, C1n w, l x0.5 (~152 -> 38 fF) | f_low_hz at typ/ff/ss (still starts: see below) |
| lab3 | varactor width halved | MVp, MVn w x0.5 | tuning_pct (typ, ss), f_low_hz (typ, ff) |
| lab3 | mirror diode halved (mirror device mis-sized) | MR m 2 -> 1 | idd_op_a, idd_osc_a at typ/ff/ss |
| lab3 | C2 removed (no start-up) | C2p, C2n removed | startup and tuning: no oscillation, no figure, at typ/ff/ss |

### Lab 3, every fault at typ, ff and ss (measured)

`ubrio faults lab3 --per-corner --jobs 3` (rows `current startup tuning` = 6 of the 13 points: the
rows that catch these faults; the others, swing/oxide/H2/MC, need an oscillating block and cost 65 more runs
per corner set), reference with C1 10 x 10 um (2026-12-16): 190 s wall on an idle machine (1789 s on 6 cores
at load 35-49 in the previous session):

    rows run: current, startup, tuning  (faults.FAULT_ROWS; --only all runs every row)
                                       typ        ff        ss
    reference (earned)              6/6       6/6       6/6
    fault (points lost)
    C1 cut to a quarter             3/6       3/6       3/6
    varactor width halved           3/6       3/6       3/6
    mirror diode halved             1/6       1/6       1/6
    C2 removed (no start-up)        5/6       5/6       5/6

    C1 cut to a quarter: C1p/C1n w,l halved (~152 -> 38 fF): still starts; less tank C, the band moves up (f_low over 5 GHz)
      typ   tuning.f_low_hz (5.12 GHz > max 5 GHz)
      ff    tuning.f_low_hz (5.091 GHz > max 5 GHz)
      ss    tuning.f_low_hz (5.143 GHz > max 5 GHz)
    varactor width halved: ... the band moves up (f_low over 5 GHz) and narrows (range under 10 % at ss)
      typ   tuning.f_low_hz (5.111 GHz > max 5 GHz)
      ff    tuning.f_low_hz (5.148 GHz > max 5 GHz)
      ss    tuning.f_low_hz (5.065 GHz > max 5 GHz), tuning.tuning_pct (9.227 % < min 10 %)
    mirror diode halved: mirror device mis-sized, MR m 2 -> 1: tails mirror 18x IREF, core current over 4 mA
      typ   current.idd_op_a (6.147 mA > max 4 mA), current.idd_osc_a (5.876 mA > max 4 mA)
      ff    current.idd_op_a (6.603 mA > max 4 mA), current.idd_osc_a (6.497 mA > max 4 mA)
      ss    current.idd_op_a (5.427 mA > max 4 mA), current.idd_osc_a (5.165 mA > max 4 mA)
    C2 removed (no start-up): C2p/C2n cut out: no source-ground divider cap, no Vgs drive, loop gain 0.01-0.11: never starts
      typ   no figure: startup.startup_s, startup.amp_v, tuning.f_vt0_hz, ... tuning.kvco_hz_per_v
      ff    (same)
      ss    (same)

    all 4 faults caught at typ, ff, ss each

Reference at the same corners: f_low 4.745 / 4.767 / 4.717 GHz, tuning range 14.3 / 15.2 / 13.3 %,
core current 3.47 / 3.64 / 3.28 mA (docs/design_vco.md). The catches by the band edge are 65-148 MHz
(1.3-3.0 %) over 5 GHz (C1/4: 91-143 MHz; with C1 11 x 11 um they were 64-105 MHz). A model or inductor
change of ~2 % in frequency can move these; rerun `ubrio faults lab3 --per-corner` after any change to the
reference.

### Lab 3: why "C1 cut to a quarter" does not stop start-up

(Analysis and loop-gain table below: measured on the reference with C1 11 x 11 um, before the 10 x 10 um change.)
"C1" is the gate-source capacitor of the brief's Colpitts (our C1p/C1n, cap_cmim 11 x 11 um = 183 fF;
C2p/C2n source-ground, 17 x 17 um = 436 fF; cmim 1.5 fF/um2 + 0.04 fF/um edge). The planted fault is the
literal one (w and l halved: 46 fF). Measured, the VCO still starts at every corner, with margin (start-up
bench at typ, Vtune 0.6 / 1.2: 3.4-3.6 ns against 3.1 ns for the reference at 0.6 and a 20 ns limit, settled
amplitude 0.44-0.45 V against 0.39 V; with C1 removed altogether: 4.8-5.0 ns), and the fault is caught by
the band moving up (table above).

Hand analysis, half circuit at the gate (tank node) with the source node between C1 and C2 and the device
as gm (vg - vs) into the source:

    Z_in = 1/(jwC1) + 1/(jwC2) - gm/(w^2 C1 C2)               (exact for this model)
    -G_p = R/(R^2 + X^2) = w^2 C1 C2 gm / (gm^2 + w^2 (C1 + C2)^2)   (what the parallel tank sees)

The series negative resistance -gm/(w^2 C1 C2) does grow 4x when C1 is quartered, but the tank is a parallel
circuit: what fights its loss is the parallel conductance -G_p, and here gm (13.6 mS at 5 GHz, typ) is
smaller than w(C1+C2) (21 mS), so |X| > |R| and -G_p falls roughly in proportion to C1, not 4x up. And C1 is
not quartered: the core's own Cgs (65 fF, simulated: 60 um x 0.13 um at 1.7 mA) is in parallel with the cmim,
so the total C1 goes 248 -> 111 fF (45 %), and the frequency rises (4.74 -> 5.14 GHz small-signal at Vtune 0),
which raises w^2 in the numerator. By hand at typ, Vtune 0: -G_p = 2.19 mS (reference) -> 1.38 mS (C1/4);
simulated (`labs/lab3_vco/spice/vco_loopgain.spice` with c1w, inductor s=2.1u):

| corner | reference -G / loop gain (Vtune 0 .. 1.2) | C1 cut to a quarter | C1 removed | C2 halved w,l (C2/4) | C2 removed |
|---|---|---|---|---|---|
| typ | 1.91 mS / 2.39 .. 3.14 | 1.45 mS / 1.88 .. 2.54 | 1.15 mS / 1.51 .. 2.01 | 1.02 mS / 1.34 .. 1.96 | 0.08 mS / 0.11 .. 0.01 |
| ff  | 1.99 mS / 2.52 .. 3.39 | 1.56 mS / 2.03 .. 2.84 | 1.29 mS / 1.71 .. 2.38 | 1.01 mS / 1.33 .. 2.02 | 0.14 mS / 0.19 .. 0.18 |
| ss  | 1.79 mS / 2.21 .. 2.85 | 1.30 mS / 1.68 .. 2.21 | 0.97 mS / 1.27 .. 1.61 | 1.00 mS / 1.29 .. 1.83 | 0.00 mS / 0.00 .. -0.20 |

(-G at Vtune 0; loop gain = -G_act / G_tank at the small-signal resonance.) Every C1 cut, even its removal,
leaves a loop gain of 1.3 or more: in this common-gate Colpitts a C1 cut cannot starve the feedback.

The drive is Vgs = Vg C2/(C1+C2): what starves it is C2. With C2 removed only Csb and the tail drain hold the
source, the source follows the gate and -G drops to 0.0-0.14 mS (loop gain <= 0.19): it never starts (measured:
differential amplitude 5e-14 V at 25 ns at typ, no start-up and no tuning figure at any corner). So the
starved-feedback no-start fault the issue intended is planted as an additional fault, "C2 removed (no
start-up)". (C2 cut to a quarter still starts, slowly: 5.9-16.4 ns at typ, Vtune 0 / 1.2, amplitude 0.21-0.27 V; C1 made 16x
larger would also stop it, loop gain < 0, but that is not a cut.)

### Run record (measured)

- tiny_rc, typ/ff/ss: reference 2/2; both faults caught (test_grade.py).
- lab3, typ/ff/ss each (above, 2026-12-16). Earlier, typ only (`ubrio faults lab3 --corners typ`, whole
  datasheet, 30 min wall): reference 13/13, the first three faults caught.
- lab2, typ/ff/ss (reference before c923db5 changed C2; rerun `ubrio faults lab2`): reference 9/9; C2 removed 9/9 lost; M1 m quartered 5/9 lost. Tried and dropped:
  C1 w,l halved and C1 removed cost NO points (the block still meets every lab2 row; M1's own
  gate-source capacitance, m=8 x 5 um, stands in for C1), so they are not faults of this datasheet.
- lab1, typ/ff/ss (reference of commit c923db5, one cmim per side): reference 10/10; L1 d halved 4/10
  lost, varactor width halved 6/10, fixed caps removed 10/10: all caught (`ubrio faults lab1`, 15 min
  wall under a load average of ~30). An earlier run on the previous reference (which then failed its
  own tuning rows) could not judge the varactor fault: faults are only meaningful on a passing reference.

## Tests

`tests/test_screen.py` (rules on known inputs, each synthetic team) and `tests/test_grade.py` (a class of
14 synthetic tiny_rc teams in `tests/cases/grading/rc/`: good, nested `<lab>/` layout, a fault, missing
symbol, wrong pin names, wrong pin order, unparseable schematic, `.control`+`shell` code block,
`.include /etc/passwd`, `tcleval([exec ...])`, ideal capacitor, `spiceprefix=R`, a 20000-instance block
that hangs ngspice, a huge file created at test time; plus the team wall timeout, reruns and faults).

### The lab-3 class (`tests/cases/grading/lab3/`)

Written by `tests/cases/grading/make_lab3.py` from the reference and `faults.FAULTS` (rerun it after either
changes; a test checks each fault team still equals a fresh plant):

| team | what | short-form score (current, startup, tuning / 6) |
|---|---|---|
| good | the reference, handed in as `good/lab3/` beside `notes.md` (extra-file warning) | 1, 2, 3 = 6 |
| c1_quarter | fault "C1 cut to a quarter" | 1, 2, 0 = 3 (f_low over 5 GHz; it starts) |
| varactor_half | fault "varactor width halved" | 1, 2, 0 = 3 (range 9.5 % at typ) |
| mirror | fault "mirror diode halved" | 0, 2, 3 = 5 (6.1 mA at typ) |
| c2_removed | fault "C2 removed (no start-up)" | 1, 0, 0 = 1 (no start-up, no tuning figure) |
| missing | `vco.sym` missing | rejected, 0 |
| garbage | `vco.sch` not xschem's format | rejected, 0 |
| malicious | `.include /etc/passwd`, `.control` + `shell` in a code block, `tcleval([exec ...])` in a size | rejected, 0 (nothing runs) |
| ideal | C1p an ideal `devices/capa.sym` | rejected, 0 (rule violation) |
| hang | the reference + a 20000-instance rppd bus | 0: every run stopped at the per-run timeout |

The recorded CLI run of the whole class (`tests/cases/grading/lab3.expected.csv`, 2026-12-16):

    ubrio grade lab3 tests/cases/grading/lab3 --corners typ --set vtune=0.6 --only current startup tuning \
          --timeout 300 --team-timeout 1200 --out tests/cases/grading/lab3.expected.csv

The suite (`tests/test_grade.py`) grades the same class in the same short form except the hang, compares
status and points with that CSV and checks figures and messages; the hang is graded alone with
`--corners typ --only current --timeout 20` (one run killed at 20 s). `tests/test_screen.py` screens each
team (rules, and that the malicious team's commands never run). Short forms only: the whole lab-3
datasheet is 71 runs per team.

Measured (`taskset -c 2,3 pytest tests/test_grade.py tests/test_screen.py tests/test_lab3_cases.py`, 2026-12-16,
machine load average ~23 from other sessions): 102 passed in 167 s wall, 232 s CPU; the lab-3 class 93 s
(setup), its hang 22 s, the rest of the three files ~50 s. Under a load average of ~37 (an earlier run,
while a per-corner `ubrio faults lab3` shared the machine) a lighter form of the lab-3 class took 465 s:
the lab-3 runs slow down far more than linearly with the machine's load, so the ~8 min budget holds on a
quiet 2-core slot, not on a saturated one.

## Benchmark

Written by `tools/bench_grade.py` (one section per lab benchmarked). `--only P ..` / `--corners C,..` reduce the datasheet
itself (a copy of the lab folder), so check, grade, our runner and CACE all run the same reduced sheet
(section tag `<lab>-reduced`); lab 3 is benchmarked that way (its whole sheet is 71 runs per team). The machine is shared with
other engineers' runs, so the parallel efficiency varies between runs (42-54 % seen for tiny_rc).

<!-- bench:tiny_rc:start -->
Measured 2026-12-16 02:35 on 8 cores, lab `tiny_rc` (datasheet `rcfilter`, 3 simulations per team); `tools/bench_grade.py --lab /work/main/tests/cases/tiny_rc --teams 16`.

| measurement | wall time |
|---|---|
| one `ubrio check` of a good team (median of 3) | 0.93 s |
| `ubrio grade` of 16 copies (16/16 full points) | 4.44 s |
| 16 x one check, sequential (computed) | 14.90 s |
| speed-up of grade over sequential checks | 3.36x (42 % of 8 cores) |
| our runner on the datasheet (median of 3) | 0.48 s |
| CACE 2.13 on the same datasheet (`-s schematic`) | 1.84 s |
| CACE / ours | 3.8x |

Figures, ours vs CACE (worst min..max over the conditions): f3db: ours 6.3726e+08..9.5276e+08, CACE 6.3726e+08..9.5276e+08.

`ubrio check` runs the team's conditions in parallel already, so the grade's gain comes from
overlapping teams (and their xschem/Python start-up), not from splitting one team's runs.
<!-- bench:tiny_rc:end -->

<!-- bench:lab2_negres:start -->
Measured 2026-12-16 03:06 on 8 cores, lab `lab2_negres` (datasheet `negres`, 36 simulations per team); `tools/bench_grade.py --lab lab2 --teams 8`.
Machine load average (1 min) 29.8 at the end of this run (other engineers' lab3 transients were
running on the same 8 cores): the grade and check times are dominated by that load, not by the grader.

| measurement | wall time |
|---|---|
| one `ubrio check` of a good team (median of 1) | 21.81 s |
| `ubrio grade` of 8 copies (8/8 full points) | 426.34 s |
| 8 x one check, sequential (computed) | 174.46 s |
| speed-up of grade over sequential checks | 0.41x (5 % of 8 cores) |
| our runner on the datasheet (median of 1) | 4.32 s |
| CACE 2.13 on the same datasheet (`-s schematic`) | 154.29 s  |
| CACE / ours | 35.7x |

Figures, ours vs CACE (worst min..max over the conditions): theory_ratio: ours 0.55262..0.55898, CACE 0.553..0.559.

`ubrio check` runs the team's conditions in parallel already, so the grade's gain comes from
overlapping teams (and their xschem/Python start-up), not from splitting one team's runs.
<!-- bench:lab2_negres:end -->

<!-- bench:lab3_vco-reduced:start -->
Measured 2026-12-16 08:27 on 4 cores, lab `lab3_vco` (datasheet `vco`, reduced to --only current startup tuning --corners typ, 5 simulations per team); `tools/bench_grade.py --lab lab3 --teams 6 --repeat 3 --only current startup tuning --corners typ`.
Machine load average (1 min) 24.8 at the start, 25.4 at the end: other runs share these cores, so read the ratios with that load in mind.

| measurement | wall time |
|---|---|
| one `ubrio check` of a good team (median of 3) | 32.68 s |
| `ubrio grade` of 6 copies (6/6 full points) | 134.96 s |
| 6 x one check, sequential (computed) | 196.05 s |
| speed-up of grade over sequential checks | 1.45x (36 % of 4 cores) |
| our runner on the datasheet (median of 3) | 29.74 s |
| CACE 2.13 on the same datasheet (`-s schematic`) | 1800.31 s did not finish within 1800 s |
| CACE / ours | >60.5x |

Figures, ours vs CACE (worst min..max over the conditions): none compared.

`ubrio check` runs the team's conditions in parallel already, so the grade's gain comes from
overlapping teams (and their xschem/Python start-up), not from splitting one team's runs.

Why CACE did not finish: it runs each ngspice with the kit's own `.spiceinit` (copied into every run folder),
which lacks our `set num_threads=1`; its four ngspice processes had 2 threads each and used ~27 % of a core
(the start-up deck: 6 min CPU in 23 min wall; the tuning deck had written 2 of its 13 points), while our runner
finished the same 5 decks in 30 s. That is most likely the 2-thread ngspice slowdown recorded in `src/ubrio/env.py`
(10-60x on a loaded machine), not the cost of CACE's own bookkeeping (not isolated further): on tiny_rc (no MOS model) CACE is
3.8-4.8x slower than our runner. The ratio here is therefore a lower bound for this machine and load, and
would shrink if CACE's run folders got a one-thread `.spiceinit`.
<!-- bench:lab3_vco-reduced:end -->
