* Balanced drive of the detector bench frame: amplitude at node amp and
* frequency at node tone, both set by the deck, so a control script can
* step either with alter and keep the trim code.
bsourcep sourcep 0 v = v(amp) * sin(2 * pi * v(tone) * time)
bsourcen sourcen 0 v = -v(amp) * sin(2 * pi * v(tone) * time)
