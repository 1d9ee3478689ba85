Synthetic team (written by us): the reference VCO with 17:2 tails (1.7 mA per side) and C2 18x18 um. Starts and
meets the start-up and current rows (test_lab3_cases.py).
