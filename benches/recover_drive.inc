* Two paths at node tone's frequency: path 1 at amplitude amp, and path 2
* at amplitude second, ahead of it by shift degrees.
bsourcep sourcep 0 v = v(amp) * sin(2 * pi * v(tone) * time) + v(second) * sin(2 * pi * v(tone) * time + v(shift) * pi / 180)
bsourcen sourcen 0 v = -v(amp) * sin(2 * pi * v(tone) * time) - v(second) * sin(2 * pi * v(tone) * time + v(shift) * pi / 180)
