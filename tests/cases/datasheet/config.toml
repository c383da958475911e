# Test configuration for tests/test_datasheet.py: the limits alone, no row of its own.
include = "limits.toml"
