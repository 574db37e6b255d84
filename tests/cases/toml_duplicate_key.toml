[[corner]]
name = "typical"
vdd = 3.3
name = "slow_hot"
