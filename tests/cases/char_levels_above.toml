[[cell]]
name = "sense_cell"
levels = {A = ["0", "vdd + 0.01"]}
