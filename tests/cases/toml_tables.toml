top = 1

[library]
cells = ["mixer_core"]

[corner.typical]
vdd = 3.3

[corner.slow_hot]
vdd = 2.97

[corner]
count = 2

[ "quoted name" ]
value = "x"
