name = "ru_case_inv"
function = { Y = "!A" }
ports = ["A", "Y", "VDD", "VSS"]
inputs = ["A"]
outputs = ["Y"]

[[device]]
name = "n"
type = "nmos"
d = "Y"
g = "A"
s = "VSS"
w = 0.50

[[device]]
name = "p"
type = "pmos"
d = "Y"
g = "A"
s = "VDD"
w = 0.74

[placement]
# Written by make place; make cells routes this placement in one try, with no search.
# Gate columns left to right: - is an empty column and break a cut in the diffusion.
# A flipped device has its source on the left, every other its drain.
nmos = ["n"]
pmos = ["p"]
flipped = []
sites = 3
metal2 = false
# The search's record: routing tries and seconds it took
tries = 1
search_seconds = 0.1
