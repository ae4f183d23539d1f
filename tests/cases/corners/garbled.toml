include = "tests/cases/corners/limits.toml"
[library
cells = ["bias"]
