# the kit's NAND2xp33_ASAP7_75t_R as a BSIM-CMG gate of the method test; N_M2_d is a piece of Y
name = "NAND2xp33"
cell = "NAND2xp33_ASAP7_75t_R"
inputs = ["A", "B"]
outputs = ["Y"]
clocks = []
period_ps = 200

[facing]
A = { rise = "N_M2_d", fall = "N_M2_d" }
B = { rise = "N_M2_d", fall = "N_M2_d" }

[[step]]
pin = "A"                   # B low, Y stays high
case = "held"

[[step]]
pin = "A"
case = "held"

[[step]]
pin = "B"
case = "held"

[[step]]
pin = "A"                   # B high, Y falls
case = "switching"

[[step]]
pin = "A"
case = "switching"

[[step]]
pin = "B"
case = "held"

[[step]]
pin = "A"

[[step]]
pin = "B"                   # A high, Y falls
case = "switching"

[[step]]
pin = "B"
case = "switching"
