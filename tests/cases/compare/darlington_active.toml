# ---------------------------------------------------------------------------
# darlington_active.toml : Darlington with Q2 active on the schematic
# ---------------------------------------------------------------------------
# Test input of letloop compare. It is design/darlington.toml with Rd1 drawn
# at 15 um instead of 11.9 um, so that the bias is lower and Q2 stays out of
# saturation on the schematic netlist at tt_27. The product description,
# trimmed on the extracted netlist, saturates Q2 there, where the article's
# small-signal analysis does not hold.

name      = "darlington_active"
topology  = "darlington"
ports     = ["IN", "OUT", "VCC", "VSS"]
substrate = "VSS"

[targets]
s21_1g_db   = 15.5
vout_rest_v = 0.85
vceil_max_v = 1.45
icc_max_ma  = 25.0

# ---------------------------------------------------------------------------
# Bias stand-in
# ---------------------------------------------------------------------------
# Divider from VCC whose lower leg is two diode-connected HBTs, so that the
# bias follows the two Vbe drops of Q1 and Q2 over temperature and corner.
# It stands in for the servo.

[[device]]
name   = "Rd2"
kind   = "rppd"
w      = 0.5
l      = 0.5
segments = 1
nets   = { plus = "d2", minus = "VSS" }
pinned = "servo stand-in; smallest drawn rppd"

[[device]]
name   = "Qd2"
kind   = "npn13g2"
nx     = 2
count  = 1
nets   = { c = "d1", b = "d1", e = "d2" }
pinned = "servo stand-in"

[[device]]
name   = "Qd1"
kind   = "npn13g2"
nx     = 1
count  = 1
nets   = { c = "bias", b = "bias", e = "d1" }
pinned = "servo stand-in"

[[device]]
name   = "Rd1"
kind   = "rppd"
w      = 0.5
l      = 15.0
segments = 1
nets   = { plus = "VCC", minus = "bias" }
pinned = "servo stand-in; longer than the product so that Q2 stays active on the schematic"

[[device]]
name   = "Rb"
kind   = "rppd"
w      = 0.5
l      = 1.0
segments = 1
nets   = { plus = "bias", minus = "b1" }
pinned = "about 650 ohm, so Q1's base current barely moves the bias"

# ---------------------------------------------------------------------------
# Input
# ---------------------------------------------------------------------------

[[device]]
name   = "Cin"
kind   = "cap_cmim"
w      = 58.0
l      = 58.0
count  = 2
nets   = { top = "IN", bottom = "inb" }
pinned = "10.1 pF in two plates under MIM.g; hand-sized"

[[device]]
name   = "Rs"
kind   = "rsil"
w      = 16.0
l      = 0.5
segments = 1
nets   = { plus = "inb", minus = "b1" }
pinned = "0.8 ohm, kept small for noise; hand-sized"

# ---------------------------------------------------------------------------
# Q1 stage
# ---------------------------------------------------------------------------

[[device]]
name   = "Rc1"
kind   = "rppd"
w      = 5.0
l      = 9.55
segments = 1
nets   = { plus = "VCC", minus = "c1" }
pinned = "510 ohm; hand-sized"

[[device]]
name   = "Re1"
kind   = "rppd"
w      = 5.0
l      = 4.54
segments = 1
nets   = { plus = "e1", minus = "VSS" }
pinned = "250 ohm, Ic1 near 3.5 mA; hand-sized"

[[device]]
name   = "Q1"
kind   = "npn13g2"
nx     = 10
count  = 1
nets   = { c = "c1", b = "b1", e = "e1" }
pinned = "largest emitter for noise"

[[device]]
name   = "Cc1"
kind   = "cap_cmim"
w      = 58.0
l      = 58.0
count  = 2
nets   = { top = "c1", bottom = "VSS" }
pinned = "10.1 pF holds Q1's collector; hand-sized"

# ---------------------------------------------------------------------------
# Output: Q2, feedback, bias feed and emitter
# ---------------------------------------------------------------------------

[[device]]
name   = "Q2"
kind   = "npn13g2"
nx     = 10
count  = 3
nets   = { c = "OUT", b = "e1", e = "e2" }
pinned = "three devices for 14 mA; hand-sized"

[[device]]
name   = "Rf"
kind   = "rppd"
w      = 2.0
l      = 2.7
segments = 1
nets   = { plus = "OUT", minus = "IN" }
pinned = "385 ohm; hand-sized"

[[device]]
name   = "Rbias"
kind   = "rppd"
w      = 10.5
l      = 14.295
segments = 2
nets   = { plus = "VCC", minus = "OUT" }
pinned = "180 ohm in two segments, 0.58 mA/um at 12 mA; short, to keep OUT small"

[[device]]
name   = "Re2"
kind   = "rppd"
w      = 15.0
l      = 0.5
segments = 8
nets   = { plus = "e2", minus = "VSS" }
pinned = "1.7 ohm drawn in eight segments; the wiring to VSS adds about 1.2 ohm (klayout-pex)"

[[device]]
name   = "Cdec"
kind   = "cap_cmim"
w      = 58.0
l      = 58.0
count  = 2
nets   = { top = "VCC", bottom = "VSS" }
pinned = "10.1 pF supply decoupling; hand-sized"
