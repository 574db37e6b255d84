include = "tests/cases/toml_absent.toml"
