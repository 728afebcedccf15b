# The flip-flops of cells.toml alone, a small catalogue for the tests of the clocked method. The ff group follows
# the kit's: the state is IQN and QN reads it.

[flavours]
R = "RVT"
L = "LVT"
SL = "SLVT"

[families]
SEQ = "220123"

[cells.DFFHQNx1]
function = "QN = IQN"
family = "SEQ"
ff = ["IQN", "IQNN"]
next_state = "!D"
clocked_on = "CLK"

[cells.DFFHQNx2]
function = "QN = IQN"
family = "SEQ"
ff = ["IQN", "IQNN"]
next_state = "!D"
clocked_on = "CLK"
