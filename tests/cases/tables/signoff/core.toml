include = "signoff/core.limits.toml"
