#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# passives_decks.py : ngspice runs of kit resistors and capacitors
# ---------------------------------------------------------------------------
#
# The decks and data files in tests/cases/kit were written with
# --out tests/cases/kit.

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]

# run name, resistor section, capacitor section, temperature in C
RUNS = [
    ("passives_typ_27", "res_typ", "cap_typ", 27),
    ("passives_wcs_m40", "res_wcs", "cap_wcs", -40),
    ("passives_wcs_125", "res_wcs", "cap_wcs", 125),
    ("passives_bcs_m40", "res_bcs", "cap_bcs", -40),
    ("passives_bcs_125", "res_bcs", "cap_bcs", 125),
]

# kind, w and l in nm, copies in parallel
RESISTORS = [
    ("rppd", 500, 1000, 1),
    ("rppd", 2000, 2700, 1),
    ("rppd", 2000, 2700, 2),
    ("rppd", 5000, 9550, 1),
    ("rppd", 10500, 14295, 1),
    ("rppd", 15000, 500, 1),
    ("rsil", 16000, 500, 1),
    ("rhigh", 500, 960, 1),
    ("rhigh", 2000, 10000, 1),
]
CAPACITORS = [
    ("cap_cmim", 58000, 58000, 1),
    ("cap_cmim", 58000, 58000, 2),
]

CURRENT = "10u"
FREQUENCY = "100e6"


def um(nm):
    return f"{nm / 1000:g}u"


def deck(name, res, cap, temp):
    rule = "* " + "-" * 73
    lines = [
        f"* kit resistors and capacitors at {res}, {cap} and {temp} C",
        "",
        rule,
        f"* {name}.sp : kit passive values by operating point and AC",
        rule,
        "* Written by passives_decks.py. Do not edit.",
        "",
        f".lib cornerRES.lib {res}",
        f".lib cornerCAP.lib {cap}",
        f".temp {temp}",
        "",
        f"* resistors, {CURRENT}A each, current read back through a 0 V source",
    ]
    vectors = []
    for index, (kind, w, l, copies) in enumerate(RESISTORS, start=1):
        vector = f"{kind}_{w}_{l}_{copies}"
        lines.append(f"i{index}      0    p{index}   dc {CURRENT}")
        for copy in range(1, copies + 1):
            lines.append(f"xr{index}_{copy}  p{index}   m{index}   0 {kind} w={um(w)} l={um(l)}")
        lines.append(f"vm{index}     m{index}   0    0")
        vectors.append((vector, f"v(p{index})/i(vm{index})"))

    lines += ["", f"* capacitors, 1 V AC at 0 V DC, C from Im(Y) at {FREQUENCY} Hz"]
    capacitors = []
    for index, (kind, w, l, copies) in enumerate(CAPACITORS, start=1):
        vector = f"{kind}_{w}_{l}_{copies}"
        lines.append(f"vc{index}     c{index}   0    dc 0 ac 1")
        for copy in range(1, copies + 1):
            lines.append(f"xc{index}_{copy}  c{index}   0    {kind} w={um(w)} l={um(l)}")
        capacitors.append((vector, f"imag(-i(vc{index}))/(2*pi*real(frequency))"))

    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "",
        "op",
    ]
    lines += [f"let {vector} = {expression}" for vector, expression in vectors]
    lines += ["", f"ac lin 1 {FREQUENCY} {FREQUENCY}"]
    lines += [f"let {vector} = {expression}" for vector, expression in capacitors]
    lines += ["", "* resistances are carried over from the operating point"]
    lines += [f"let {vector} = op1.{vector}" for vector, _ in vectors]
    names = " ".join(vector for vector, _ in vectors + capacitors)
    lines += ["", f"wrdata {name}.dat {names}", ".endc", "", ".end", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="ngspice runs of kit resistors and capacitors")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "kit")
    parser.add_argument("--pdk-root", type=Path, default=os.environ.get("PDK_ROOT"))
    arguments = parser.parse_args()
    if arguments.pdk_root is None:
        sys.exit("passives_decks.py: no --pdk-root and PDK_ROOT is not set")

    ngspice = arguments.pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice"
    for path in [ngspice / "models" / "cornerRES.lib", ngspice / "osdi" / "r3_cmc.osdi"]:
        if not path.is_file():
            sys.exit(f"passives_decks.py: {path} is missing")

    arguments.out.mkdir(parents=True, exist_ok=True)
    run = Path(tempfile.mkdtemp(prefix="letloop-passives-"))
    try:
        (run / ".spiceinit").write_text(
            "set ngbehavior=hsa\n"
            f"setcs sourcepath = ( $sourcepath {ngspice / 'models'} )\n"
            f"osdi {ngspice / 'osdi' / 'psp103.osdi'}\n"
            f"osdi {ngspice / 'osdi' / 'r3_cmc.osdi'}\n"
        )
        for name, res, cap, temp in RUNS:
            (run / f"{name}.sp").write_text(deck(name, res, cap, temp))
            result = subprocess.run(
                ["ngspice", "-b", f"{name}.sp"], cwd=run, capture_output=True, text=True
            )
            data = run / f"{name}.dat"
            if result.returncode != 0 or not data.is_file():
                sys.stderr.write(result.stdout + result.stderr)
                sys.exit(f"passives_decks.py: ngspice failed on {name}.sp")
            text = data.read_text()
            values = text.split("\n", 1)[1].split()
            if not values or any(value.lower() in ("nan", "inf", "-inf") for value in values):
                sys.exit(f"passives_decks.py: {name}.dat holds no finite values")

            header = (
                f"# {name}.dat : ngspice output of {name}.sp\n"
                "# Written by passives_decks.py. Do not edit.\n"
            )
            (arguments.out / f"{name}.dat").write_text(header + text)
            shutil.copy(run / f"{name}.sp", arguments.out / f"{name}.sp")
            print(arguments.out / f"{name}.dat")
    finally:
        shutil.rmtree(run)


if __name__ == "__main__":
    main()
