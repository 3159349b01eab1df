# The stimulus of tests/cases/cell_tour.v: one row a clock cycle (timing: spec.toml [sdc], as for the
# counter). Reset held for two cycles, a reset mid-run at row 14, the data rows a fixed pseudo-random
# pattern (typed out: the same every run).
top = "cell_tour"
clock = "clk"
inputs = ["rst_n", "s", "a", "b"]
vectors = [
  [0, 0, 0, 0], [0, 1, 1, 0], [1, 1, 0, 1], [1, 0, 0, 0], [1, 1, 0, 0], [1, 0, 0, 1],
  [1, 1, 0, 0], [1, 0, 1, 0], [1, 0, 0, 0], [1, 1, 0, 0], [1, 0, 0, 1], [1, 1, 0, 0],
  [1, 1, 0, 0], [1, 0, 1, 0], [0, 0, 0, 0], [1, 1, 1, 1], [1, 1, 1, 1], [1, 1, 0, 0],
  [1, 0, 0, 1], [1, 1, 1, 1], [1, 1, 0, 0], [1, 1, 0, 1], [1, 0, 1, 1], [1, 0, 0, 1],
]
