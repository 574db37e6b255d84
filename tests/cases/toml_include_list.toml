include = ["tests/cases/toml_include_base.toml", "tests/cases/toml_include_more.toml"]
name = "detector"

[[spec]]
name = "core_law"
max = 1.0
