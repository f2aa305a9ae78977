include = "tests/cases/datasheet/pga.toml"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.9
temp = -40
res = "low"
cap = "low"
