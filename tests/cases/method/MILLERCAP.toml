# expected: A held 1 fF, A switching 2 fF, SEL 0.5 fF in every case
name = "MILLERCAP"
cell = "MILLERCAP"
inputs = ["A", "SEL"]
outputs = []
clocks = []
period_ps = 200

[facing]
A = { rise = "out", fall = "out" }
SEL = { rise = "out", fall = "out" }

[[step]]
pin = "A"
case = "held"

[[step]]
pin = "A"
case = "held"

[[step]]
pin = "SEL"                 # out follows vdd - A
case = "switching"

[[step]]
pin = "A"
case = "switching"

[[step]]
pin = "A"
case = "switching"

[[step]]
pin = "SEL"
case = "switching"

[[step]]
pin = "A"

[[step]]
pin = "SEL"                 # A high, so out stays at 0
case = "held"

[[step]]
pin = "SEL"
case = "held"
