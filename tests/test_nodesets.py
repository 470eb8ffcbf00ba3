import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import nodesets  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "nodesets.py")


def rawfile(folder, name, values, points=2):
    """An ascii rawfile in ngspice's layout whose last point holds `values` (name: voltage)."""
    names = ["time"] + list(values)
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines.append("\t0\ttime\ttime")
    for index, node in enumerate(values, start=1):
        kind = "current" if node.endswith("#branch") else "voltage"
        label = node if kind == "current" else f"v({node})"
        lines.append(f"\t{index}\t{label}\t{kind}")
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{point * 1e-3:e}")
        for node in values:
            value = values[node] if point == points - 1 else 0.0
            lines.append(f"\t{value:e}")
    path = Path(folder, name)
    path.write_text("\n".join(lines) + "\n")
    return path


def run(vdd, scale):
    return {"vdd": vdd, "vref": 0.2 * scale, "xafe.vbp": 0.9 * scale, "xafe.xcomp.dp": 0.6 * scale,
            "xafe.xcomp.xstage.z": vdd, "xafe.xdet.x": 0.5, "xafe.xdet.xrfb1.t1": 0.4,
            "xafe.xdet.net_1_2": 0.3, "xafe.xcomp.wp": 0.8, "xafe.xcomp.xladder.a0_3": 0.8,
            "xafe.xcomp.xladder.sel2_b": 1.2, "xafe.xcomp.xladder.t3": 0.78,
            "xsel.node": 1.0, "v1#branch": 1e-9}


NETLIST = """deck
xafe vdd 0 rfin vref dout arcwake_afe
xsel sel 0 board_sel level=0
.subckt arcwake_afe VDD VSS RFIN VREF DOUT
xbias VDD VSS VBP VBN arcwake_bias
xdet VDD VSS RFIN VREF OUTAMP VBP VBN
+ arcwake_detector
xcomp VDD VSS VREF OUTAMP VBN DOUT arcwake_comparator
.ends
.subckt arcwake_detector VDD VSS RFIN VREF OUTAMP VBP VBN
XRFB1 VREF FB1 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=200 mult=1 m=1
XM1 X VREF RFIN VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
.ends
.subckt arcwake_comparator VDD VSS INP INN VBN OUT
xstage VDD VSS DP DN VBN OUT arcwake_comp_stage
xladder VDD VSS WP arcwake_ladder
.ends
.subckt arcwake_ladder VDD VSS WP
XRU1 T3 T4 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=86
XML A0_3 SEL2_B T3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
.ends
.subckt arcwake_comp_stage VDD VSS DP DN VBN OUT
XMBN Z Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
.ends
.subckt arcwake_bias VDD VSS VBP VBN
.ends
"""


def read_netlist():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder, "deck.sp")
        path.write_text(NETLIST)
        return nodesets.instances([path])


def cells():
    return read_netlist()[0]


def nets():
    return read_netlist()[1]


class ReadRaw(unittest.TestCase):
    def test_last_point_by_name(self):
        with tempfile.TemporaryDirectory() as folder:
            values = nodesets.read_raw(rawfile(folder, "a.raw", run(1.2, 1.0), points=3))
        self.assertAlmostEqual(values["xafe.vbp"], 0.9)
        self.assertAlmostEqual(values["vdd"], 1.2)
        self.assertNotIn("v1#branch", values)

    def test_missing_file_fails(self):
        with self.assertRaises(nodesets.RawError):
            nodesets.read_raw("/nonexistent/operating_point.raw")

    def test_short_body_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = rawfile(folder, "a.raw", run(1.2, 1.0))
            path.write_text("\n".join(path.read_text().splitlines()[:-2]) + "\n")
            with self.assertRaises(nodesets.RawError):
                nodesets.read_raw(path)

    def test_not_a_number_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = rawfile(folder, "a.raw", run(1.2, 1.0))
            path.write_text(path.read_text().replace("9.000000e-01", "nan"))
            with self.assertRaises(nodesets.RawError):
                nodesets.read_raw(path)

    def test_no_supply_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            values = run(1.2, 1.0)
            del values["vdd"]
            with self.assertRaises(nodesets.RawError):
                nodesets.read_raw(rawfile(folder, "a.raw", values))


class Fit(unittest.TestCase):
    def test_quadratic_is_exact(self):
        def curve(x):
            return 0.3 - 0.5 * (x - 1.2) + 2.0 * (x - 1.2) ** 2
        middle, value, slope, curvature = nodesets.fit([(x, curve(x)) for x in (1.3, 1.1, 1.2)])
        self.assertEqual(middle, 1.2)
        self.assertAlmostEqual(value, 0.3)
        self.assertAlmostEqual(slope, -0.5)
        self.assertAlmostEqual(curvature, 2.0)

    def test_equal_supplies_fail(self):
        with self.assertRaises(nodesets.RawError):
            nodesets.fit([(1.2, 0.0), (1.2, 0.1), (1.3, 0.2)])

    def test_constant_is_a_number(self):
        self.assertEqual(nodesets.expression(1.2, 0.25, 0.0, 0.0), "0.2500")
        self.assertIn("(vdd-1.2)", nodesets.expression(1.2, 0.25, 0.1, 0.0))


class Groups(unittest.TestCase):
    def test_copy_leaves_out_the_latch_and_blocks_drop_the_prefix(self):
        whole, copy, bias, detector, comparator = nodesets.groups(run(1.2, 1.0), cells(), nets())
        self.assertIn(("xafe.xcomp.dp", "xafe.xcomp.dp"), whole)
        self.assertIn(("vref", "vref"), whole)
        self.assertNotIn("xsel.node", [target for _, target in whole])
        self.assertEqual(copy, [("xafe.xcomp.dp", "xthreshold.xcomp.dp"), ("xafe.xcomp.xladder.t3", "xthreshold.xcomp.xladder.t3")])
        self.assertEqual(bias, [("xafe.vbp", "vbp")])
        self.assertEqual(detector, [("xafe.xdet.x", "xdet.x")])
        self.assertIn(("xafe.xcomp.xstage.z", "xcomp.xstage.z"), comparator)

    def test_nodes_inside_kit_devices_are_left_out(self):
        names = [target for group in nodesets.groups(run(1.2, 1.0), cells(), nets()) for _, target in group]
        self.assertFalse([name for name in names if "xrfb1" in name])

    def test_instances_read_continued_lines(self):
        self.assertEqual(cells()["arcwake_afe"]["xdet"], "arcwake_detector")
        self.assertEqual(cells()[""]["xafe"], "arcwake_afe")
        self.assertFalse(nodesets.known("xafe.xdet.xrfb1.t1", cells(), nets()))
        self.assertTrue(nodesets.known("xafe.xcomp.xstage.z", cells(), nets()))
        self.assertFalse(nodesets.known("xsel.node", cells(), nets()))

    def test_nodes_that_follow_the_code_are_left_out(self):
        names = [target for group in nodesets.groups(run(1.2, 1.0), cells(), nets()) for _, target in group]
        self.assertIn("xafe.xcomp.xladder.t3", names)
        self.assertFalse([name for name in names if name.endswith(("xcomp.wp", "a0_3", "sel2_b"))])

    def test_nodes_of_an_extraction_are_left_out(self):
        names = [target for group in nodesets.groups(run(1.2, 1.0), cells(), nets()) for _, target in group]
        self.assertIn("xafe.xdet.x", names)
        self.assertFalse([name for name in names if "net_1_2" in name])


class Script(unittest.TestCase):
    def test_a_file_for_each_group(self):
        with tempfile.TemporaryDirectory() as folder:
            paths = [str(rawfile(folder, f"{vdd}.raw", run(vdd, vdd / 1.2))) for vdd in (1.1, 1.2, 1.3)]
            Path(folder, "deck.sp").write_text(NETLIST)
            result = subprocess.run([sys.executable, SCRIPT, *paths, "--folder", folder,
                                     "--netlists", str(Path(folder, "deck.sp"))], capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            whole = Path(folder, "nodesets.spice").read_text()
            copy = Path(folder, "nodesets_copy.spice").read_text()
            blocks = Path(folder, "nodesets_detector.spice").read_text()
            bias = Path(folder, "nodesets_bias.spice").read_text()
        self.assertTrue(whole.startswith("* Generated by benches/nodesets.py"))
        self.assertIn("v(xafe.vbp)={0.9000+0.7500*(vdd-1.2)", whole)
        self.assertIn("v(xafe.xdet.x)=0.5000", whole)
        self.assertIn("v(xthreshold.xcomp.dp)=", copy)
        self.assertNotIn("xstage.z", copy)
        self.assertIn("v(xdet.x)=0.5000", blocks)
        self.assertIn("v(vbp)=", bias)

    def test_node_missing_from_one_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = [run(vdd, 1.0) for vdd in (1.1, 1.2, 1.3)]
            del runs[1]["xafe.xdet.x"]
            paths = [str(rawfile(folder, f"{index}.raw", values)) for index, values in enumerate(runs)]
            Path(folder, "deck.sp").write_text(NETLIST)
            result = subprocess.run([sys.executable, SCRIPT, *paths, "--folder", folder,
                                     "--netlists", str(Path(folder, "deck.sp"))],
                                    capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertIn("xafe.xdet.x", result.stderr)


if __name__ == "__main__":
    unittest.main()
