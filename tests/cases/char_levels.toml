[library]
cells = ["sense_cell", "plain_cell"]

[[cell]]
name = "sense_cell"
levels = {A = ["vdd/2 - 0.15", "vdd/2 + 0.15"], B = ["0", "vdd"]}

[[cell]]
name = "plain_cell"
legal = "A ^ B"
