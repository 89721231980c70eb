#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_patches.py : writes the layout and description fault patches
# ---------------------------------------------------------------------------
# Run from the project root after src/views/layout.rs or design/darlington.toml
# changes, so that each patch keeps applying. A fault whose anchor text is
# gone stops the script.

import difflib
import sys
from pathlib import Path

LAYOUT = "src/views/layout.rs"
DESIGN = "design/darlington.toml"

FAULTS = {
    "rf_open_lvs": (
        LAYOUT,
        "Deliberate test bug: the layout writer draws no strap from the IN end of Rf,\n"
        "so that end of Rf is left unconnected. Fault rf_open_lvs, which lvs must catch.\n",
        """        let node = stack_on(top, library, routing, net, Metal::Metal1, Metal::Metal3, pad, metal)?;
        straps.push(Strap {""",
        """        let node = stack_on(top, library, routing, net, Metal::Metal1, Metal::Metal3, pad, metal)?;
        if device.name == "Rf" && *net == "IN" {
            continue;
        }
        straps.push(Strap {""",
    ),
    "rppd_space": (
        LAYOUT,
        "Deliberate test bug: the layout writer shifts Re1 6.78 um to the left, so the\n"
        "implant boxes of the rppd bodies Rc1 and Re1 end 0.3 um apart, under the kit's\n"
        "spacing. Fault rppd_space, which drc must catch.\n",
        """                Kind::Rppd { .. } | Kind::Rsil { .. } => place_resistor(&mut top, &mut library, &mut routing, device, cursor)?,""",
        """                Kind::Rppd { .. } if device.name == "Re1" => place_resistor(&mut top, &mut library, &mut routing, device, cursor - 6_780)?,
                Kind::Rppd { .. } | Kind::Rsil { .. } => place_resistor(&mut top, &mut library, &mut routing, device, cursor)?,""",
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
