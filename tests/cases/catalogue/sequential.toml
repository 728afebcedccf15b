# Flip-flops of the clocked method, written as cells.toml entries. They stay out of cells.toml until the
# Liberty writer handles sequential cells. The ff group follows the kit's: the state is IQN and QN reads it.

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
