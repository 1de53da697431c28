# Half A's own bits. Each bit of half B equals the next own bit, so every own bit has an equal
# earlier neighbour on the line. The sixteen bits of the order-4 de Bruijn sequence, with three
# bits of wrap, give every (n-2, n-1, n, n+1) once.
corner = "ss_hot"
preamble = [1, 0]
histories = [0, 0, 0, 0, 1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 1, 0, 0, 0]
equalised = [1, 0, 0, 1, 1, 0]
bias_resistor = "205k"
sampler_load = "12f"

[limits]
full_level_min = 0.120        # V, each of the full one and the full zero
memory_max = 0.05             # fraction of V0, full bit against the same bit after equal bits
common_drop_max = 0.300       # V
equalised_max = 0.005         # V
centring_max = 20e-12         # s, window centre against bit centre
