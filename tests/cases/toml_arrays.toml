freq = [2e9, 4e9, 6e9]
cells = ["mixer_core", 'detector']
empty = []
nested = [[1, 2], [3, [4, 5]], []]
mixed = [1, "two", true]
corners = [
    "typical",   # nominal
    "slow_hot",
    # cold last
    "fast_cold",
]
tables = [{a = 1}, {a = 2}]
after = 1
