Team good: the reference VCO, handed in as work/teamN/lab3/.
