[[cell]]
name = "sense_cell"
levels = {A = ["vdd/2 + 0.15", "vdd/2 - 0.15"]}
