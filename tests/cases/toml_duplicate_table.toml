[library]
cells = ["mixer_core"]

[bench]
name = "mixer_core"

[library]
parasitics = "rc"
