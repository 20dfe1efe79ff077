name = "ru_culg_nand3_1"
function = { Y = "!(A & B & C)", Y_N = "A & B & C" }
ports = ["A", "A_N", "B", "B_N", "C", "C_N", "Y", "Y_N", "VDD", "VSS"]
inputs = ["A", "A_N", "B", "B_N", "C", "C_N"]
outputs = ["Y", "Y_N"]
legal = "(A ^ A_N) & (B ^ B_N) & (C ^ C_N)"


[[device]]
name = "na"
type = "nmos"
d = "q"
g = "A"
s = "n1"
w = 0.74

[[device]]
name = "nb"
type = "nmos"
d = "n1"
g = "B"
s = "n2"
w = 0.74

[[device]]
name = "nc"
type = "nmos"
d = "n2"
g = "C"
s = "VSS"
w = 0.74

[[device]]
name = "na_n"
type = "nmos"
d = "q_n"
g = "A_N"
s = "VSS"
w = 0.74

[[device]]
name = "nb_n"
type = "nmos"
d = "q_n"
g = "B_N"
s = "VSS"
w = 0.74

[[device]]
name = "nc_n"
type = "nmos"
d = "q_n"
g = "C_N"
s = "VSS"
w = 0.74

[[device]]
name = "pq"
type = "pmos"
d = "q"
g = "q_n"
s = "VDD"
w = 0.15

[[device]]
name = "pq_n"
type = "pmos"
d = "q_n"
g = "q"
s = "VDD"
w = 0.15

[[device]]
name = "ny"
type = "nmos"
d = "Y"
g = "q_n"
s = "VSS"
w = 0.74

[[device]]
name = "py"
type = "pmos"
d = "Y"
g = "q_n"
s = "VDD"
w = 1.12

[[device]]
name = "ny_n"
type = "nmos"
d = "Y_N"
g = "q"
s = "VSS"
w = 0.74

[[device]]
name = "py_n"
type = "pmos"
d = "Y_N"
g = "q"
s = "VDD"
w = 1.12
