"""ubrio: graded lab set on integrated LC oscillators (IHP SG13G2)."""
__version__ = "0.1.0"
