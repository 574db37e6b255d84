include = "tests/cases/toml_include_base.toml"
kind = "digital"
