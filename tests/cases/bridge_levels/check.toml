include = "signoff/birpipe.toml"

[[bench]]
name = "bridge_levels"
deck = "tests/cases/bridge_levels/bridge.sp"
