samples = 40
temp = 08
