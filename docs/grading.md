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

## `ubrio grade LAB DIR [--jobs N] [--timeout S] [--team-timeout S] [--out CSV]`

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

## `ubrio faults LAB [--corners typ]`

Plants each fault of the lab (table `FAULTS` in src/ubrio/faults.py: instance property edits — scale,
set — or instance removal, on a scratch copy of `labs/<lab>/xschem/`), runs the datasheet and prints
fault -> points lost and the rows that caught it, after the reference's own score. Exit 1 when any fault
costs no points.

| lab | fault | edit | caught by |
|---|---|---|---|
| tiny_rc (test) | C1 quarter area | C1 w, l x0.5 | f3db (3.7 GHz > 1 GHz) |
| tiny_rc (test) | R1 removed | R1 removed | f3db, tau_s (no -3 dB point) |
| lab1 | L1 d halved | L1 d x0.5 | f_low_hz (4/10 lost) |
| lab1 | varactor width halved | M1, M2 w x0.5 | f_low_hz, tuning_pct, q_budget rows (6/10 lost) |
| lab1 | fixed caps removed | C1, C2 removed | f_low_hz, ktank, tank_q, q_budget rows (10/10 lost) |
| lab2 | C2 removed | C2 removed | re_zin, theory_ratio, margin, i_startup, margin_max (9/9 points lost) |
| lab2 | M1 m quartered | M1 m x0.25 | i_startup, margin_max (5/9 points lost) |
| lab3 | C1 cut to a quarter | C1p, C1n w, l x0.5 | f_low_hz (3/13 lost, typ) |
| lab3 | varactor width halved | MVp, MVn w x0.5 | f_low_hz, tuning_pct (3/13 lost, typ) |
| lab3 | mirror diode halved | MR m x0.5 | idd_op_a, idd_osc_a (1/13 lost, typ) |

### Run record (measured)

- tiny_rc, typ/ff/ss: reference 2/2; both faults caught (test_grade.py).
- lab3, typ only (`ubrio faults lab3 --corners typ`, 30 min wall under a load average of ~25): reference
  13/13; all three faults caught. C1 cut to a quarter was expected to stop start-up; measured, the
  oscillator still starts at typ and the fault is caught by the band moving up (f_low above 5 GHz).
  Not yet run at ff/ss.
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

## Benchmark

Written by `tools/bench_grade.py` (one section per lab benchmarked). The machine is shared with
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
