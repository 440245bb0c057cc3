include = "tests/cases/results/limits.toml"

[[spec]]
name = "duty_low"
figure = "d2s_bench.duty_low_pct"
min = 49
unit = "%"
about = "lowest duty from the ring"
