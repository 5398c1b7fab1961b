# tb

The logic's self-checking bench (cocotb on Icarus, closed around the model) and its reset test are
not built yet; their rows stand in `signoff/pending`.
