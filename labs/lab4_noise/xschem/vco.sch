../../lab3_vco/xschem/vco.sch