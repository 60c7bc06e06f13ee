# ============================================================================
# case.toml  configuration of the datasheet test case
# ============================================================================
include = "tests/cases/datasheet/case.limits.toml"

[[spec]]
name   = "margin"
figure = "clocks.margin_ns"
min    = 1
unit   = "ns"
