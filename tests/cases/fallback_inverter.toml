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
