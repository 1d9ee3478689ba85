"""Lab 5: scripted layout of the VCO from its LVS netlist (kit PCells, kit rules)."""
