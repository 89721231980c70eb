# -----------------------------------------------------------------------------
# rhigh_bent.toml : an HBT and a bent rhigh from OUT to VSS
# -----------------------------------------------------------------------------
name      = "bent"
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
name = "Rk"
kind = "rhigh"
w = 0.5
l = 1.5
bends = 1
nets = { plus = "OUT", minus = "VSS" }
