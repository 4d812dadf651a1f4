[[cell]]
name = "sense_cell"
levels = {A = ["0.45"]}
