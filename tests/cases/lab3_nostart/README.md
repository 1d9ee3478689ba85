Synthetic team (written by us): the reference VCO with 3:2 tails (0.3 mA per side): the loop gain stays below one,
the VCO never starts, and the start-up row must lose its points with a clear message (test_lab3_cases.py).
