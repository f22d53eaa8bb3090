# the broken files differ from this one in one place each
name = "DHLx1"
cell = "DHLx1_ASAP7_75t_R"
inputs = ["D"]
outputs = ["Q"]
clocks = []
period_ps = 200

[liberty]
group = "latch"
variables = ["IQ", "IQN"]
attributes = { data_in = "D" }
functions = { Q = "IQ" }

[facing]
D = { rise = "N_M3_d", fall = "N_M3_d" }

[floating]
D = { rise = ["N_M3_s"], fall = ["N_M11_s"] }

[rails]
N_M3_s = "vss"
N_M11_s = "vdd"

[[unreachable]]
pin = "D"
edge = "rise"
case = "switching"
moves = "rise"
reason = "node 8 is the inverse of D"

[[unreachable]]
pin = "D"
edge = "fall"
case = "switching"
moves = "fall"
reason = "node 8 is the inverse of D"

[[unreachable]]
pin = "D"
edge = "fall"
case = "held"
node = "N_M11_s"
level = "high"
reason = "a test of the reader"

[[step]]
pin = "D"
case = "switching"
history = "node 8 falls"
moves = "fall"

[[step]]
pin = "D"
case = "switching"
history = "node 8 rises"
moves = "rise"

[[step]]
pin = "D"
case = "held"
history = "closed on D low"
levels = { N_M3_s = "high" }

[[step]]
pin = "D"
case = "held"
history = "after a D rise"
levels = { N_M11_s = "low" }

[[step]]
pin = "D"
case = "held"
history = "after a D fall"
levels = { N_M3_s = "low" }

[[step]]
pin = "D"
case = "held"
history = "forced high"
levels = { N_M11_s = "high" }

[[settle]]
pin = "D"
idle = true
case = "switching"
history = "settled"
moves = "fall"

[[settle]]
pin = "D"
idle = true
case = "switching"
history = "settled"
moves = "rise"

[[settle]]
pin = "D"
idle = true
case = "held"
history = "settled"

[[settle]]
pin = "D"
idle = true
case = "held"
history = "settled"
