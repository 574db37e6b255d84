* C element inside the cell
.subckt core a b
C1 a b 10f
.ends core
