# The test counter's stimulus (tests/cases/counter4.v), one row a clock cycle, shared by the three
# simulations of the digital path (Icarus on the RTL, XSPICE and the transistor-level netlist of the
# mapped gates; nested_ratio/digital). Row k is applied the SDC's input delay after rising edge k and
# held until the same point after edge k + 1; the outputs are sampled the SDC's output delay before
# edge k + 1 (the timing is spec.toml's [sdc]: nothing of it is written here).
top = "counter4"
clock = "clk"
inputs = ["rst_n", "en"]
vectors = [
  [0, 0], [0, 1],                                   # reset held (en high changes nothing)
  [1, 1], [1, 1], [1, 1], [1, 1], [1, 1], [1, 1],   # count 0 .. 15, carry at 15, wrap to 0
  [1, 1], [1, 1], [1, 1], [1, 1], [1, 1], [1, 1],
  [1, 1], [1, 1], [1, 1], [1, 1], [1, 1], [1, 1],
  [1, 1], [1, 1],
  [1, 0], [1, 0], [1, 0],                           # hold
  [1, 1], [1, 0], [1, 1],                           # enable toggling
  [0, 1],                                           # a reset mid-run (asynchronous: between edges)
  [1, 1], [1, 1], [1, 1], [1, 1], [1, 1],
  [1, 0],
  [1, 1], [1, 1], [1, 1], [1, 1], [1, 1],
]
