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

[[step]]
pin = "D"
case = "switching"

[[step]]
pin = "D"
case = "single"

[[step]]
pin = "D"
case = "held"
