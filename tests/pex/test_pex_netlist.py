# ---------------------------------------------------------------------------
# test_pex_netlist.py : klayout-pex netlist converter cases
# ---------------------------------------------------------------------------
import contextlib, io, json, sys, tempfile, unittest
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "layout"))
import pex_netlist as pn

SCH = """* t
.subckt darlington IN OUT VCC VSS
XQ1 c1 IN OUT VSS npn13G2 Nx=10
XR1 VCC c1 VSS rppd w=1e-6 l=4e-6
XC1 c1 VSS cap_cmim w=7e-6 l=7e-6
.ends darlington
"""
PEX = r"""* kpex
.SUBCKT darlington IN OUT VCC VSS c1 sub!
X$1 c1.P0.MIM VSS.P0.Metal5 cap_cmim w=7e-06 l=7e-06 m=1
X$2 VSS.P0.pSD sub! ptap1
X$3 c1.P0.GatPoly VCC.P0.GatPoly sub! rppd w=1e-06 l=4e-06 ps=0 b=0 m=1
X$4 c1.P0.Metal1 IN.P0.Metal1 OUT.P0.Metal1 sub! npn13G2 le=9e-07 we=7e-08
+ Nx=10 m=1
Rext_1 c1 c1.P0.Metal1 0.2
Rext_2 c1 c1.P0.GatPoly 2.8
Rext_3 c1 c1.P0.MIM 0.1
Rext_4 IN IN.P0.Metal1 0.4
Rext_5 OUT OUT.P0.Metal1 1.6
Rext_6 VCC VCC.P0.GatPoly 2.8
Rext_7 VSS VSS.P0.pSD 5.6
Rext_8 VSS VSS.P0.Metal5 0.1
Cext_1 c1 sub! 0.08f
Cext_2 IN OUT 0.01f
.ENDS darlington
"""

def run(pex=PEX, sch=SCH, labels=("c1",)):
    return pn.convert(pex, sch, "darlington", list(labels), "klayout-pex 0.11.1 (2.5D, RC)")

class Convert(unittest.TestCase):
    def test_good(self):
        out = run()
        self.assertIn(".subckt darlington IN OUT VCC VSS\n", out)
        self.assertIn("XQ1 c1__3 IN__1 OUT__1 VSS__2 npn13G2 Nx=10\n", out)
        self.assertIn("XR1 c1__2 VCC__1 VSS__2 rppd w=1e-06 l=4e-06 postsim=1\n", out)
        self.assertIn("XC1 c1__1 VSS__1 cap_cmim w=7e-06 l=7e-06\n", out)
        self.assertIn("Cw1 c1 VSS__2 0.08f", out)
        self.assertNotIn("sub!", out)
        self.assertNotIn("ptap1", out)

    def test_bent_resistor_keeps_b_and_ps(self):
        out = run(PEX.replace("ps=0 b=0", "ps=4e-07 b=2"))
        self.assertIn("rppd w=1e-06 l=4e-06 b=2 ps=4e-07 postsim=1", out)

    def test_parallel_devices_get_fresh_names(self):
        sch = SCH.replace("XC1 c1 VSS", "XC1 c1 VSS cap_cmim w=7e-6 l=7e-6\nXC2 c1 VSS")
        pex = PEX.replace("X$2 VSS.P0.pSD", "X$9 c1.P0.MIM VSS.P0.Metal5 cap_cmim w=7e-06 l=7e-06 m=1\nX$2 VSS.P0.pSD")
        out = run(pex, sch)
        self.assertIn("XC3 c1__1", out)
        self.assertIn("XC4 c1__1", out)

    def test_unnamed_net(self):
        out = run(PEX.replace("IN.P0.Metal1 OUT", "\\$6.P0.Metal1 OUT").replace("Rext_4 IN IN.P0.Metal1", "Rext_4 IN \\$6.P0.Metal1"))
        self.assertIn("XQ2 c1__3 net_6__1 OUT__1", out)

    def assertUnusable(self, text, **kw):
        with self.assertRaises(pn.Unusable) as caught:
            run(**kw)
        self.assertIn(text, str(caught.exception))

    def test_port_missing(self):
        self.assertUnusable("ports missing", pex=PEX.replace("IN OUT VCC VSS c1", "IN OUT VSS c1"))
    def test_extra_port(self):
        self.assertUnusable("ports that the schematic lacks: b9", pex=PEX.replace("VSS c1 sub!", "VSS c1 b9 sub!"))
    def test_label_missing(self):
        self.assertUnusable("labelled nets missing", labels=("c1", "e2"))
    def test_mim_dropped(self):
        self.assertUnusable("cap_cmim 0 extracted and 1 in the schematic", pex=PEX.replace("X$1 c1.P0.MIM VSS.P0.Metal5 cap_cmim w=7e-06 l=7e-06 m=1\n", ""))
    def test_extra_device(self):
        self.assertUnusable("npn13g2 2 extracted and 1", pex=PEX.replace("X$2 VSS", "X$8 c1 IN OUT sub! npn13G2 Nx=1\nX$2 VSS"))
    def test_garbled_value(self):
        self.assertUnusable("not a number", pex=PEX.replace("0.08f", "0.08ff!"))
    def test_zero_resistor(self):
        self.assertUnusable("not positive", pex=PEX.replace("Rext_1 c1 c1.P0.Metal1 0.2", "Rext_1 c1 c1.P0.Metal1 0"))
    def test_negative_capacitor(self):
        self.assertUnusable("not positive", pex=PEX.replace("0.08f", "-0.08f"))
    def test_no_tie(self):
        self.assertUnusable("no tie", pex=PEX.replace("X$2 VSS.P0.pSD sub! ptap1\n", ""))
    def test_ties_on_two_nets(self):
        self.assertUnusable("join the nets VCC VSS", pex=PEX.replace("X$2 VSS.P0.pSD sub! ptap1", "X$2 VSS.P0.pSD sub! ptap1\nX$7 VCC.P1.pSD sub! ptap1"))
    def test_unknown_model(self):
        self.assertUnusable("no kit form", pex=PEX.replace("X$2 VSS", "X$8 c1 VSS dantenna\nX$2 VSS"))
    def test_no_subckt(self):
        self.assertUnusable("no .subckt darlington", pex=PEX.replace("darlington", "other"))
    def test_no_ends(self):
        self.assertUnusable("no .ends", pex=PEX.replace(".ENDS darlington", ""))
    def test_no_wiring(self):
        self.assertUnusable("no wiring", pex="\n".join(l for l in PEX.splitlines() if not l.startswith("C")))
    def test_name_collision(self):
        self.assertUnusable("both become", pex=PEX.replace("Rext_1 c1 c1.P0.Metal1 0.2", "Rext_1 c1 c1.P0.Metal1 0.2\nRext_9 c1__3 c1 1.0"))
    def test_empty(self):
        self.assertUnusable("no .subckt", pex="")

class Threshold(unittest.TestCase):
    # Cext_2 is 0.01f, 10 aF, from IN to OUT; Cext_1 is 80 aF from c1 to the substrate
    def convert(self, cthresh, pex=PEX):
        return pn.convert(pex, SCH, "darlington", ["c1"], "klayout-pex 0.11.1 (2.5D, RC)", cthresh)
    def test_just_below_goes_to_ground_at_both_ends(self):
        out = self.convert(10.1e-18)
        self.assertNotIn("0.01f", out)
        self.assertIn("Cw1 c1 VSS__2 0.08f\nCg1 IN VSS 1e-17\nCg2 OUT VSS 1e-17\n", out)
        self.assertTrue(out.startswith("* darlington, extracted by klayout-pex 0.11.1 (2.5D, RC, C below 1.01e-17 F to ground)\n"))
        self.assertIn("* 1 capacitors below 1.01e-17 F, 1e-17 F in all, moved to ground at both ends\n", out)
    def test_just_above_is_kept(self):
        out = self.convert(9.9e-18)
        self.assertIn("Cw2 IN OUT 0.01f", out)
        self.assertNotIn("Cg1", out)
        self.assertIn("* 0 capacitors below 9.9e-18 F", out)
    def test_none_by_default(self):
        out = run()
        self.assertIn("Cw2 IN OUT 0.01f", out)
        self.assertNotIn("ground", out)
    # the substrate end of Cext_1 is ground already, so c1 takes it alone
    def test_capacitor_to_the_substrate_moves_at_one_end(self):
        out = self.convert(1e-16)
        self.assertNotIn("Cw", out)
        self.assertIn("Cg1 IN VSS 1e-17\nCg2 OUT VSS 1e-17\nCg3 c1 VSS 8e-17\n", out)
    # IN takes 10 aF from OUT and 30 aF from c1 in one capacitor
    def test_node_sums_its_capacitors(self):
        pex = PEX.replace("Cext_2 IN OUT 0.01f", "Cext_2 IN OUT 0.01f\nCext_3 IN c1 0.03f")
        out = self.convert(5e-17, pex)
        self.assertIn("Cg1 IN VSS 4e-17\nCg2 OUT VSS 1e-17\nCg3 c1 VSS 3e-17\n", out)
    def test_no_ground_fails(self):
        pex = PEX.replace("VSS c1 sub!\n", "VSS c1\n").replace("X$2 VSS.P0.pSD sub! ptap1\n", "").replace("sub!", "VCC")
        self.assertIn("Cw2 IN OUT 0.01f", self.convert(0.0, pex))
        with self.assertRaisesRegex(pn.Unusable, "no ground net"):
            self.convert(1e-16, pex)
        # Cext_1 now runs from c1 to VCC, so both its ends move
        named = pn.convert(pex, SCH, "darlington", ["c1"], "klayout-pex 0.11.1 (2.5D, RC)", 1e-16, "VSS")
        self.assertIn("Cg1 IN VSS 1e-17\nCg2 OUT VSS 1e-17\nCg3 VCC VSS 8e-17\nCg4 c1 VSS 8e-17\n", named)
        with self.assertRaisesRegex(pn.Unusable, "ground net GND is not a port"):
            pn.convert(pex, SCH, "darlington", ["c1"], "klayout-pex 0.11.1 (2.5D, RC)", 1e-16, "GND")
    def test_garbled_or_negative_threshold_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            schematic = Path(folder) / "s.spice"
            schematic.write_text(SCH)
            out = Path(folder) / "out.spice"
            for value in ["ten", "-1a", "1x"]:
                argv = ["pex_netlist.py", "netlist", "--schematic", str(schematic), "--cell", "darlington",
                        "--result", str(Path(folder) / "none.json"), "--out", str(out), f"--cthresh={value}"]
                saved, sys.argv = sys.argv, argv
                said = io.StringIO()
                try:
                    with contextlib.redirect_stderr(said):
                        self.assertEqual(pn.main(), 1, value)
                finally:
                    sys.argv = saved
                self.assertFalse(out.exists(), value)
                self.assertRegex(said.getvalue(), "not a number|unknown unit|--cthresh", value)
                self.assertNotIn("run result", said.getvalue(), value)

class Schematic(unittest.TestCase):
    def test_labels_added(self):
        text = pn.labelled_schematic(SCH.replace("VCC VSS\n", "VCC\n+ VSS\n", 1), "darlington", ["c1"])
        self.assertIn(".subckt darlington IN OUT VCC VSS c1\nXQ1", text)
    def test_label_is_port(self):
        with self.assertRaises(pn.Unusable):
            pn.labelled_schematic(SCH, "darlington", ["VSS"])
    def test_label_not_a_net(self):
        with self.assertRaises(pn.Unusable):
            pn.labelled_schematic(SCH, "darlington", ["b1"])

class Result(unittest.TestCase):
    def setUp(self):
        scratch = tempfile.TemporaryDirectory(prefix="letloop-pex-")
        self.addCleanup(scratch.cleanup)
        self.folder = Path(scratch.name)
    def write(self, data):
        path = self.folder / "result.json"
        path.write_text(data if isinstance(data, str) else json.dumps(data))
        return path
    def test_good(self):
        path = self.write({"exit_code": 0, "stage": "done", "kpex_version": "0.11.1", "mode": "RC",
                           "files": [{"kind": "netlist", "engine": "KPEX/2.5D", "path": "x.spice", "reduced": False}]})
        self.assertEqual(pn.netlist_of_result(path), ("x.spice", "klayout-pex 0.11.1 (2.5D, RC)"))
    def test_reduced(self):
        files = [{"kind": "netlist", "engine": "KPEX/2.5D", "path": "x.spice", "reduced": False},
                 {"kind": "netlist", "engine": "KPEX/2.5D", "path": "x_reduced.spice", "reduced": True}]
        path = self.write({"exit_code": 0, "stage": "done", "kpex_version": "0.11.1", "mode": "RC",
                           "arguments": ["extract", "--reduce", "ticer", "--reduce-tau", "0.1p"], "files": files})
        self.assertEqual(pn.netlist_of_result(path), ("x.spice", "klayout-pex 0.11.1 (2.5D, RC)"))
        self.assertEqual(pn.netlist_of_result(path, reduced=True),
                         ("x_reduced.spice", "klayout-pex 0.11.1 (2.5D, RC, TICER 0.1ps)"))
    def test_reduced_missing(self):
        path = self.write({"exit_code": 0, "stage": "done", "kpex_version": "0.11.1", "mode": "RC",
                           "files": [{"kind": "netlist", "engine": "KPEX/2.5D", "path": "x.spice", "reduced": False}]})
        with self.assertRaisesRegex(pn.Unusable, "0 reduced 2.5D netlists"):
            pn.netlist_of_result(path, reduced=True)
    def test_failed_run(self):
        path = self.write({"exit_code": 1, "stage": "2.5d", "check_problems": ["the schematic has pins without port in the netlist: c1"]})
        with self.assertRaisesRegex(pn.Unusable, "pins without port"):
            pn.netlist_of_result(path)
    def test_missing(self):
        with self.assertRaises(pn.Unusable):
            pn.netlist_of_result(self.folder / "none.json")
    def test_garbled(self):
        with self.assertRaises(pn.Unusable):
            pn.netlist_of_result(self.write("{exit"))
    def test_no_netlist(self):
        with self.assertRaisesRegex(pn.Unusable, "0 2.5D netlists"):
            pn.netlist_of_result(self.write({"exit_code": 0, "stage": "done", "files": []}))

class Rhigh(unittest.TestCase):
    # PCell l, w and b against the l that the kit's LVS read off the drawn cells
    DRAWN = [("1.5u", "0.5u", 1, "2u"), ("17u", "0.5u", 3, "17.845u"), ("33.3u", "0.5u", 5, "34.265u"),
             ("12.5u", "0.5u", 11, "13.58u"), ("12.5u", "0.5u", 13, "13.595u"), ("40.5u", "0.5u", 49, "41.67u")]

    def test_schematic_takes_lvs_length(self):
        for l, w, b, read in self.DRAWN:
            line = pn.lvs_rhigh(f"XR1 a b VSS rhigh w={w} l={l} b={b}")
            self.assertEqual(line, f"XR1 a b VSS rhigh w={w} l={read} b={b}")

    def test_straight_keeps_length(self):
        self.assertEqual(pn.lvs_rhigh("XR1 a b VSS rhigh w=0.5u l=3u"), "XR1 a b VSS rhigh w=0.5u l=3u")

    def test_labelled_schematic(self):
        sch = SCH.replace("XC1 c1", "XR2 c1 VSS VSS rhigh w=0.5u l=40.5u b=49\nXC1 c1")
        self.assertIn("XR2 c1 VSS VSS rhigh w=0.5u l=41.67u b=49\n", pn.labelled_schematic(sch, "darlington", ["c1"]))

    def test_extraction_gives_pcell_length(self):
        for l, w, b, read in self.DRAWN:
            form = pn.kit_form("XR9", "resistor", ["a", "b", "VSS"], "rhigh",
                               {"w": w, "l": read, "ps": "1.8e-07", "b": str(b), "m": "1"})
            self.assertEqual(form, f"XR9 a b VSS rhigh w={w} l={l} b={b} ps=1.8e-07 postsim=1")

    def test_convert_keeps_schematic_values(self):
        sch = SCH.replace("XC1 c1", "XR2 c1 VSS VSS rhigh w=0.5u l=40.5u b=49\nXC1 c1")
        pex = PEX.replace("X$2 VSS", "X$5 c1.P1.GatPoly VSS.P1.GatPoly sub! rhigh w=5e-07 l=4.167e-05 ps=1.8e-07 b=49\n+ m=1\nX$2 VSS")
        self.assertIn("XR2 c1__2 VSS__2 VSS__3 rhigh w=5e-07 l=40.5u b=49 ps=1.8e-07 postsim=1\n", run(pex, sch))

    def test_too_short(self):
        with self.assertRaisesRegex(pn.Unusable, "too short"):
            pn.kit_form("XR9", "resistor", ["a", "b", "VSS"], "rhigh", {"w": "0.5u", "l": "0.5u", "b": "3"})

if __name__ == "__main__":
    unittest.main(verbosity=1)
