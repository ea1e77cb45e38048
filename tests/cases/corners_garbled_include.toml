# includes a file that is not TOML
include = ["tests/cases/corners_limits.toml", "tests/cases/corners_garbled.toml"]
