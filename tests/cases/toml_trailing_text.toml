vdd = 3.3 V
