at = {freq = 4e9
