* pair cell between two cells that are not read

.SUBCKT Other a b
R1 a b 1k
.ENDS Other

.SUBCKT Pair INP INN
+ OUT VSS
XQ1 OUT INP E VSS NPN13G2
+ Nx=1 LE=0.9U

+ WE=0.07U
   xq2 out inn e vss npn13g2 nx=1 le=0.9u we=0.07u

* degeneration
XRE e vss vss rppd W=4u
* length on its own line
+ l=2.8U
.ENDS Pair

.subckt spare c d
c1 c d 1p
.ends spare
