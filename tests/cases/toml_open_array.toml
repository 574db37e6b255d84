name = "detector"
freq = [
    2e9,
    4e9,

[library]
cells = ["mixer_core"]
