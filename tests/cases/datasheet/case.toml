# A made-up configuration for tests/test_datasheet.py: the project's part, with one own row.
include = "tests/cases/datasheet/case.limits.toml"

[[bench]]
name = "amp"
deck = "benches/amp.sp"

[[bench]]
name = "dc"
deck = "benches/dc.sp"

[[spec]]
name = "headroom"
figure = "dc.hr_v"
min = 0.25
unit = "V"
about = "An own row on a bench with schematics only"
