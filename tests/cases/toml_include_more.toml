[[spec]]
name = "supply_current"
max = 6.0

[[corner]]
name = "typical"
