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
