include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "fullscale_own"
about = "Unit output step"
figure = "matching.unit_mv"
min = 125
