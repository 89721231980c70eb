#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_patches.py : writes the layout and description fault patches
# ---------------------------------------------------------------------------
# Run from the project root after src/views/core.rs or design/darlington.toml
# changes, so that each patch keeps applying. A fault whose anchor text is
# gone stops the script.

import difflib
import sys
from pathlib import Path

CORE = "src/views/core.rs"
DESIGN = "design/darlington.toml"

RF_LENGTH = """name   = "Rf"
kind   = "rppd"
w      = 2.0
l      = 2.7"""
RF_DOUBLED = """name   = "Rf"
kind   = "rppd"
w      = 2.0
l      = 5.4"""

FAULTS = {
    "rf_open_lvs": (
        CORE,
        "Deliberate test bug: the layout writer draws no via stack from Rf's IN head up\n"
        "to the IN run on TopMetal2, so that end of Rf is left unconnected. Fault\n"
        "rf_open_lvs, which lvs must catch.\n",
        """    let node = canvas.stack("IN", Metal::Metal3, Metal::TopMetal2, &rf_top, rf_in.node)?;""",
        """    let node = rf_in.node;""",
    ),
    "rppd_space": (
        CORE,
        "Deliberate test bug: the layout writer shifts the second segment of Rbias\n"
        "2.7 um to the left, so the salicide-block boxes of the two rppd segments end\n"
        "0.26 um apart, under the kit's spacing. Fault rppd_space, which drc must catch.\n",
        """    for _ in 0..copies(rbias) {
        let placed = place_resistor(canvas, rbias, Orientation::R180, Point::new(cursor, upper)?, PAD)?;""",
        """    for copy in 0..copies(rbias) {
        let shifted = if copy == 1 { cursor - 2_700 } else { cursor };
        let placed = place_resistor(canvas, rbias, Orientation::R180, Point::new(shifted, upper)?, PAD)?;""",
    ),
    "servo_sense_ref": (
        DESIGN,
        "Deliberate test bug: the description ties the base of the sense follower Qia\n"
        "to the reference node rl in place of the low-passed OUT (sl), in the netlist\n"
        "and the layout alike, so the servo no longer sees OUT. Fault servo_sense_ref,\n"
        "which row out_rest must catch.\n",
        """nets   = { c = "cf", b = "sl", e = "fa" }""",
        """nets   = { c = "cf", b = "rl", e = "fa" }""",
    ),
    "rf_doubled_s21": (
        DESIGN,
        "Deliberate test bug: the description draws Rf at twice its length (l 5.4 um),\n"
        "about 770 ohm in place of 385 ohm, in the netlist and the layout alike, which\n"
        "lifts S21 by about 2.5 dB. Fault rf_doubled_s21, which row s21_1g must catch.\n",
        RF_LENGTH,
        RF_DOUBLED,
    ),
    "rf_doubled_s11": (
        DESIGN,
        "Deliberate test bug: the description draws Rf at twice its length (l 5.4 um),\n"
        "about 770 ohm in place of 385 ohm, in the netlist and the layout alike, which\n"
        "lifts the input resistance off 50 ohm. Fault rf_doubled_s11, which row s11\n"
        "must catch.\n",
        RF_LENGTH,
        RF_DOUBLED,
    ),
}


def main() -> int:
    for name, (path, header, anchor, replacement) in FAULTS.items():
        source = Path(path).read_text()
        if source.count(anchor) != 1:
            print(f"make_patches.py: {name}: anchor text found {source.count(anchor)} times", file=sys.stderr)
            return 1
        faulty = source.replace(anchor, replacement)
        diff = difflib.unified_diff(
            source.splitlines(keepends=True),
            faulty.splitlines(keepends=True),
            fromfile=f"a/{path}",
            tofile=f"b/{path}",
        )
        note = f"Written by tests/faults/make_patches.py.\n\n"
        Path(f"tests/faults/{name}.patch").write_text(header + note + "".join(diff))
    return 0


if __name__ == "__main__":
    sys.exit(main())
