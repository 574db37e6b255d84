vdd =
