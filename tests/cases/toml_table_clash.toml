[[corner]]
name = "typical"

[corner]
name = "slow_hot"
