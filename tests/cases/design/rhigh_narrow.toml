# -----------------------------------------------------------------------------
# rhigh_narrow.toml : rhigh width below 0.5 um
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
w = 0.45
l = 9.0
bends = 3
nets = { plus = "OUT", minus = "VSS" }
