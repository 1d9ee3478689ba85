../../lab3_vco/xschem/vco.sym