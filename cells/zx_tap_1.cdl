* zx_tap_1: slice tap and end cell, n-tie and p-tie guard rings on the rails
.SUBCKT zx_tap_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
