# includes itself
include = "tests/cases/corners_loop.toml"
