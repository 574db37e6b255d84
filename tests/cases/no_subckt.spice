* elements but no subcircuit
r1 a b 1k
