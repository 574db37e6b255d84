at = {freq = 4e9}
sweep = {freq = [2e9, 4e9, 6e9], unit = "Hz"}
point = {a = 1, b = "x"}
outer = { inner = { depth = 2 }, "quoted key" = true }
empty = {}
