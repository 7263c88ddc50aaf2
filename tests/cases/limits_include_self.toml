include = "tests/cases/limits_include_self.toml"
kit = "sky130"
