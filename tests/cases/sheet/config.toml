include = "tests/cases/sheet/limits.toml"

[[spec]]
name = "gm_r"
figure = "gm.gm_r"
min = 0.6073
max = 0.6196
unit = "1"
about = "Unit Gm times R"
