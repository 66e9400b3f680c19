include = "loop_back.toml"
