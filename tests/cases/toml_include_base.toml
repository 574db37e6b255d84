kind = "analog"

[[spec]]
name = "flatness"
max = 1.0
