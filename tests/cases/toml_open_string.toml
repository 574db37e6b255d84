name = "detector"
x = "abc
y = 1
