"""Run-time environment: the simulators' thread count and the job count must fit the CI slot."""
import os

from ubrio import env


def test_spiceinit_is_single_threaded(tmp_path):
    # ngspice-45 otherwise starts 2 OpenMP threads per process (OMP_NUM_THREADS is ignored): 10-60x slower on 2 cores
    lines = env.write_spiceinit(tmp_path).read_text().splitlines()
    assert "set num_threads=1" in lines
    assert env.tool_env()["OMP_WAIT_POLICY"] == "passive"
    assert any(line.startswith("osdi ") and "psp103.osdi" in line for line in lines)


def test_cores_honours_affinity():
    allowed = os.sched_getaffinity(0)
    assert 1 <= env.cores() <= len(allowed)
    os.sched_setaffinity(0, {min(allowed)})
    try:
        assert env.cores() == 1
    finally:
        os.sched_setaffinity(0, allowed)
