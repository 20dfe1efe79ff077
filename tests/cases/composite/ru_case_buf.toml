name = "ru_case_buf"
function = { Y = "A" }
ports = ["A", "Y", "VDD", "VSS"]
inputs = ["A"]
outputs = ["Y"]

[[part]]
name = "first"
cell = "ru_case_inv"
nets = { A = "A", Y = "mid" }

[[part]]
name = "second"
cell = "ru_case_inv"
nets = { A = "mid", Y = "Y" }
