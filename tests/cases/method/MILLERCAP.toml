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

# out is vdd less A while SEL is high, and SEL moves it the way that A's level sets
[[unreachable]]
pin = "A"
edge = "rise"
case = "switching"
moves = "rise"
reason = "out is vdd less A"

[[unreachable]]
pin = "A"
edge = "fall"
case = "switching"
moves = "fall"
reason = "out is vdd less A"

[[unreachable]]
pin = "SEL"
edge = "rise"
case = "switching"
moves = "fall"
reason = "out starts at 0 while SEL is low"

[[unreachable]]
pin = "SEL"
edge = "fall"
case = "switching"
moves = "rise"
reason = "out returns to 0 when SEL falls"

[[step]]
pin = "A"
case = "held"
history = "SEL low"

[[step]]
pin = "A"
case = "held"
history = "SEL low"

[[step]]
pin = "SEL"                 # out follows vdd - A
case = "switching"
history = "A low"
moves = "rise"

[[step]]
pin = "A"
case = "switching"
history = "SEL high"
moves = "fall"

[[step]]
pin = "A"
case = "switching"
history = "SEL high"
moves = "rise"

[[step]]
pin = "SEL"
case = "switching"
history = "A low"
moves = "fall"

[[step]]
pin = "A"

[[step]]
pin = "SEL"                 # A high, so out stays at 0
case = "held"
history = "A high"

[[step]]
pin = "SEL"
case = "held"
history = "A high"

[[step]]
pin = "A"
