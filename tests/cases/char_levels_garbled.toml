[[cell]]
name = "sense_cell"
levels = {A = ["vdd/2 - exec rm", "vdd"]}
