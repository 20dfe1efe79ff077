name = "ru_test_dff"
function = { Q = "IQ", Q_N = "!IQ" }
register = { state = "IQ", next = "D", master = "PHI1", slave = "PHI2" }
ports = ["D", "D_N", "PHI1", "PHI2", "Q", "Q_N", "VDD", "VSS"]
inputs = ["D", "D_N", "PHI1", "PHI2"]
outputs = ["Q", "Q_N"]
legal = "(D ^ D_N) & (PHI1 ^ PHI2)"

# Two latches as a master-slave register with no logic before it, for the
# tests of the register's characterisation. The tests copy ru_culg_lat_1.toml
# beside it.

[[part]]
name = "master"
cell = "ru_culg_lat_1"
nets = { D = "D", D_N = "D_N", PHI1 = "PHI1", PHI2 = "PHI2", Q = "m", Q_N = "m_n" }

[[part]]
name = "slave"
cell = "ru_culg_lat_1"
nets = { D = "m", D_N = "m_n", PHI1 = "PHI2", PHI2 = "PHI1", Q = "Q", Q_N = "Q_N" }
