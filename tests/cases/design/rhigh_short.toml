# -----------------------------------------------------------------------------
# rhigh_short.toml : rhigh segment under the PCell's 0.96 um
# -----------------------------------------------------------------------------
name      = "pair"
topology  = "darlington"
ports     = ["IN", "OUT", "VCC", "VSS"]
substrate = "VSS"

[[device]]
name = "Q1"
kind = "npn13g2"
nx = 10
count = 1
nets = { c = "VCC", b = "IN", e = "OUT" }

[[device]]
name = "Rl"
kind = "rhigh"
w = 0.5
l = 0.955
bends = 3
nets = { plus = "OUT", minus = "VSS" }
