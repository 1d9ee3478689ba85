import os
import shutil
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


def pytest_terminal_summary(terminalreporter):
    if not _SUMMARY:
        return
    tr = terminalreporter
    tr.section("ubrio summary: every figure beside its limit and the brief's figure")
    for stage, text, passed, seconds in _SUMMARY:
        tr.write_line(f"== {stage}: {'PASS' if passed else 'FAIL'} ({seconds:.0f} s)")
        for line in text.splitlines():
            tr.write_line("   " + line)
    tr.write_line("stage times:")
    for stage, _, passed, seconds in _SUMMARY:
        tr.write_line(f"   {stage:<40} {seconds:7.1f} s  {'PASS' if passed else 'FAIL'}")
