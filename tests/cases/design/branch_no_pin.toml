# -----------------------------------------------------------------------------
# branch_no_pin.toml : branch from the pin of a net that is no port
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
kind = "rppd"
w = 2.0
l = 9.0
segments = 2
nets = { plus = "OUT", minus = "VSS" }

[[device]]
name = "Rm"
kind = "rppd"
w = 2.0
l = 9.0
segments = 1
nets = { plus = "mid", minus = "VSS" }

[[device]]
name = "Rn"
kind = "rppd"
w = 2.0
l = 9.0
segments = 1
nets = { plus = "mid", minus = "OUT" }

[[branch]]
net        = "mid"
from       = "pin"
to         = "Rm"
budget_ohm = 1.0
