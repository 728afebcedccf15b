# Catalogue with a cell that misses

[flavours]
R = "RVT"
L = "LVT"
SL = "SLVT"

[families]
AO = "211120"
OA = "211120"
SIMPLE = "211120"
INVBUF = "220122"

[cells.INVx1]
# Declared as a buffer, so every run of its arc finds the output moving the wrong way and the cell misses
function = "Y = A"
family = "INVBUF"

[cells.NAND2xp33]
function = "Y = !(A & B)"
family = "SIMPLE"
