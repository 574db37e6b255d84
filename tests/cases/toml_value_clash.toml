library = "rc"

[library.cells]
name = "mixer_core"
