include = "tests/cases/peak_supply/limits.toml"
