"""Planted faults in labs 1 and 2 (a key device mis-sized, a capacitor removed): `ubrio faults LAB` at the
datasheet's own corners (typ, ff, ss) must catch every one. Lab 3's faults: test_grade.py; lab 5's: test_layout_flow.py.
"""
import time

import pytest

from ubrio import cli


@pytest.mark.parametrize("lab_key", ["lab1", "lab2"])
def test_every_planted_fault_is_caught(lab_key, capsys, tmp_build, record_table):
    start = time.monotonic()
    code = cli.main(["faults", lab_key, "--timeout", "600"])
    out = capsys.readouterr().out
    record_table(f"{lab_key} planted faults (typ, ff, ss)", out, code == 0, time.monotonic() - start)
    assert code == 0 and "faults caught" in out and "NOT caught" not in out, out
