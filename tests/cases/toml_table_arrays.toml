[[bench]]
name = "mixer_core"

[[bench]]
name = "detector"

[bench.supply]
vdd = 3.3

[[bench.probe]]
node = "outp"

[[bench.probe]]
node = "outn"

[[empty]]
