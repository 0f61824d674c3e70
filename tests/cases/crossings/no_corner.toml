include = "signoff/quarel.limits.toml"
