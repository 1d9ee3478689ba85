"""Each lab's reference through its whole datasheet at typ, ff and ss: every figure against its limit.

These are the CI's measured figures; each table is printed again in the closing summary.
Every datasheet runs whole, as `ubrio ref` does: lab 3 with its 40-seed Monte Carlo (seeds 1..40, fixed in
labs/lab3_vco/cace/vco.yaml; ~3 min of the CI on 2 cores, docs/ci.md); `make mc N=200` runs the long one.
"""
import argparse
import time

import pytest

from ubrio import cli, labs


def _args(**kw):
    base = dict(set=None, corners=None, only=None, jobs=None, timeout=600.0, netlist=None)
    base.update(kw)
    return argparse.Namespace(**base)


@pytest.mark.parametrize("lab_key", ["lab1", "lab2", "lab3"])
def test_reference_meets_its_datasheet(lab_key, tmp_path, record_table):
    lab = labs.find(lab_key)
    args = _args()
    start = time.monotonic()
    passed, earned, possible, text = cli.run_lab(lab, None, args, tmp_path)
    record_table(f"{lab.name} reference (typ, ff, ss)", text, passed, time.monotonic() - start)
    assert passed and earned == possible > 0, text
