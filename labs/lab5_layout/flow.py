"""`ubrio ref lab5` entry point: the layout flow lives in src/ubrio/layout/ (ref.py, faults in lab_faults.py)."""
from ubrio.layout import ref as _ref


def ref(args):
    """-> (passed, points earned, points possible, report text)"""
    return _ref.ref(args)


def points() -> float:
    return _ref.points()


def faults(args) -> int:
    from ubrio.layout import lab_faults
    return lab_faults.run(args)
