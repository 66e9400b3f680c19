include = "loop.toml"
