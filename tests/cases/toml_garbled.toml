name = "detector"
kit = "ihp-sg13g2"
this line is not toml
