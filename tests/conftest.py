import os
import resource
import shutil
import time
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"


@pytest.fixture(scope="session", autouse=True)
def tools_present():
    """Missing tools or kit fail the run with one clear message: never a silent skip."""
    missing = [t for t in ("xschem", "ngspice") if shutil.which(t) is None]
    if not os.environ.get("PDK_ROOT") or not (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2").is_dir():
        missing.append("kit ihp-sg13g2 under $PDK_ROOT")
    if missing:
        pytest.exit(f"missing: {', '.join(missing)}", returncode=3)


@pytest.fixture
def tmp_build(tmp_path, monkeypatch):
    monkeypatch.setenv("UBRIO_BUILD", str(tmp_path / "build"))
    return tmp_path


# ---- CI summary: lab tests record their judged tables; printed at the end of the run -------------------
_SUMMARY: list[tuple[str, str, bool, float]] = []


@pytest.fixture
def record_table():
    """record_table(stage, text, passed, seconds): a table shown again in the closing summary."""
    def record(stage: str, text: str, passed: bool, seconds: float) -> None:
        _SUMMARY.append((stage, text, passed, seconds))
    return record


# ---- CPU seconds per test (this process and every simulator it waited for) -------------------------------
# Wall time on a shared machine says little about a 2-core CI slot; CPU seconds do: the 2-core wall time of
# a stage is at least its CPU seconds / 2 (docs/ci.md).
_CPU: dict[str, tuple[float, float]] = {}


def _cpu_s() -> float:
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    cpu0, wall0 = _cpu_s(), time.monotonic()
    yield
    _CPU[item.nodeid] = (_cpu_s() - cpu0, time.monotonic() - wall0)


def _cpu_table(tr) -> None:
    by_file: dict[str, list[float]] = {}
    for nodeid, (cpu, wall) in _CPU.items():
        acc = by_file.setdefault(nodeid.split("::")[0], [0.0, 0.0])
        acc[0] += cpu
        acc[1] += wall
    tr.write_line(f"{'test file':<40} {'CPU s':>8} {'wall s':>8}")
    for name, (cpu, wall) in sorted(by_file.items(), key=lambda kv: -kv[1][0]):
        tr.write_line(f"{name:<40} {cpu:8.0f} {wall:8.0f}")
    total_cpu = sum(c for c, _ in _CPU.values())
    total_wall = sum(w for _, w in _CPU.values())
    tr.write_line(f"{'total':<40} {total_cpu:8.0f} {total_wall:8.0f}   (2-core floor: {total_cpu / 2 / 60:.1f} min)")


def pytest_terminal_summary(terminalreporter):
    tr = terminalreporter
    if _CPU:
        tr.section("ubrio CPU time per test file")
        _cpu_table(tr)
    if not _SUMMARY:
        return
    tr.section("ubrio summary: every figure beside its limit and the brief's figure")
    for stage, text, passed, seconds in _SUMMARY:
        tr.write_line(f"== {stage}: {'PASS' if passed else 'FAIL'} ({seconds:.0f} s)")
        for line in text.splitlines():
            tr.write_line("   " + line)
    tr.write_line("stage times:")
    for stage, _, passed, seconds in _SUMMARY:
        tr.write_line(f"   {stage:<40} {seconds:7.1f} s  {'PASS' if passed else 'FAIL'}")
