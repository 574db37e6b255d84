include = ["tests/cases/toml_include_self.toml"]
