# -----------------------------------------------------------------------------
# floorplan_valid.toml : core and core box that must load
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

[floorplan]
core        = ["Q1", "Rl"]
core_box_um = [0, -10, 120.5, 60]
