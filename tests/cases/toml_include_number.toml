include = 3
