freq = [2e9 4e9]
