zero = 0
samples = 40
temp = -40
plus = +7
large = 1_000_000
minus_zero = -0
