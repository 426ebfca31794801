# Planted fault: the spec says Q takes !D at the clock; the netlist takes D.
kind = "ff"
clocked_on = "CLK"
next_state = "!D"

[outputs]
Q = "IQ"

[nextstate_type]
D = "data"
