# ubrio

```sh
make ref     # sets up .venv (pinned packages), builds and measures the reference VCO lab at typ, ff and ss
make test    # the whole test suite (unit tests, short benches of every lab, layout checks, planted faults)
```

Both need the tools of this machine kind on PATH (xschem, ngspice, klayout, magic, netgen) and the IHP SG13G2 kit under
`$PDK_ROOT` (`/opt/pdk` here). Our runs always use `ihp-sg13g2`, whatever `$PDK` says.

A graded lab set on integrated LC oscillators for course staff, on the open IHP SG13G2 process (1.2 V sg13_lv devices):

| lab | folder | what |
| --- | --- | --- |
| 1 | labs/lab1_tank | tank: inductor pi model, MOS varactor, cap_cmim; Z and Q over Vtune |
| 2 | labs/lab2_negres | negative resistance of the common-gate Colpitts half circuit |
| 3 | labs/lab3_vco | differential Colpitts VCO: start-up, tuning, swing, coherent-FFT H2, Monte Carlo |
| 4 | labs/lab4_noise | phase noise (Leeson, .noise, trnoise) and PLL jitter |
| 5 | labs/lab5_layout | layout: DRC, LVS, guard ring, RC extraction, lab 3 re-run post-layout |

## Commands
- `ubrio list` — each lab, its points and the status of its reference (not built / pass / fail with date).
- `ubrio ref LAB` — run the lab's datasheet(s) on the reference block at its corners; every figure beside its limit and
  the brief's figure; plots into the lab's `plots/`; report into `build/reports/`.
- `ubrio check LAB DIR` — the same datasheet on a team's block folder (a scratch copy; the team's files are never touched).
  Exit 1 when points are lost.
- Options: `--corners typ,ss`, `--set NAME=V1,V2` (override a condition, e.g. `--set seed=1,2,3`), `--only PARAM`,
  `--jobs N`, `--timeout S`.
- `make mc N=200` — the long Monte Carlo of lab 3.

## Where things are
- `spec/specification.yaml` — the specification table, the single source of limits (brief's figure beside ours, with the
  reason); `docs/specification.md` — the hand analysis behind it. `spec/corners.yaml` — the corner set (typ, ff, ss, mc).
- `models/ubrio_inductor.lib` — our pi model of the kit inductor (the kit ships none); `docs/inductor.md`.
- `docs/benches.md` — how a bench is written (CACE templates, the one-line figures file).
- Datasheets are CACE 5.x YAML; `ubrio` runs them itself, and `tests/test_cace_agreement.py` runs the same datasheet
  through CACE 2.13.0 (`cace -s schematic`) and checks both agree.

## Dependencies
Pinned in `pyproject.toml` (Python 3.11): numpy, scipy, jinja2, spicelib, matplotlib, pyyaml, klayout (PyPI), pytest, cace.
