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

# Y is the NAND of A and B, so a switching edge moves it against the pin
[[unreachable]]
pin = "A"
edge = "rise"
case = "switching"
moves = "rise"
reason = "Y falls when A rises"

[[unreachable]]
pin = "A"
edge = "fall"
case = "switching"
moves = "fall"
reason = "Y rises when A falls"

[[unreachable]]
pin = "B"
edge = "rise"
case = "switching"
moves = "rise"
reason = "Y falls when B rises"

[[unreachable]]
pin = "B"
edge = "fall"
case = "switching"
moves = "fall"
reason = "Y rises when B falls"

[[step]]
pin = "A"                   # B low, Y stays high
case = "held"
history = "B low"

[[step]]
pin = "A"
case = "held"
history = "B low"

[[step]]
pin = "B"
case = "held"
history = "A low"

[[step]]
pin = "A"                   # B high, Y falls
case = "switching"
history = "B high"
moves = "fall"

[[step]]
pin = "A"
case = "switching"
history = "B high"
moves = "rise"

[[step]]
pin = "B"
case = "held"
history = "A low"

[[step]]
pin = "A"

[[step]]
pin = "B"                   # A high, Y falls
case = "switching"
history = "A high"
moves = "fall"

[[step]]
pin = "B"
case = "switching"
history = "A high"
moves = "rise"

[[step]]
pin = "A"
