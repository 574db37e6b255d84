vdd = 3.3
max = 1.0
match = -10.0
step = 1e-3
freq = 2e9
plus = +1.5E3
charge = 1.602e-19
fraction = 0.5
padded = 1e06
grouped = 1_000.5
