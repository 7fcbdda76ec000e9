import pathlib
import tempfile
import unittest

from benches import netlist

# two fingers, one turned round, one with other areas, a dummy, and the same finger in another cell
EXTRACTED = """* extracted
.subckt core A B VDD VSS
X0 A G B VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=2u
+ pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=2u pre_layout=0 m=2
X3 A G B VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=2u pre_layout=0
X4 VSS VSS VSS VSS sg13_lv_nmos ad=1.36p pd=8.68u as=0 ps=0 w=4u l=2u pre_layout=0
X5 A G B VDD sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
C1 A VSS 1f
.ends core
.subckt other A B VSS
X0 A G B VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
.ends other
"""


def devices(text):
    found = {}
    cell = None
    for line in netlist.statements(text):
        words = line.split()
        if words and words[0] == ".subckt":
            cell = words[1]
        device = netlist.transistor(line)
        if device:
            found[(cell, device[0])] = device
    return found


class Merge(unittest.TestCase):
    def test_parallel_fingers_become_one_instance(self):
        text, merged, dropped = netlist.merge_parallel(EXTRACTED)
        found = devices(text)
        self.assertEqual((merged, dropped), (2, 1))
        self.assertEqual(sorted(found), [("core", "X0"), ("core", "X3"), ("core", "X5"), ("other", "X0")])
        name, drain, gate, source, bulk, model, parameters = found[("core", "X0")]
        self.assertEqual((drain, gate, source, bulk), ("A", "G", "B", "VSS"))
        self.assertEqual(float(parameters["m"]), 4)
        self.assertEqual((parameters["ad"], parameters["as"]), ("0.76p", "1.36p"))
        for other in (("core", "X3"), ("core", "X5"), ("other", "X0")):
            self.assertEqual(float(found[other][6]["m"]), 1)

    def test_other_lines_stay(self):
        text, _, _ = netlist.merge_parallel(EXTRACTED)
        self.assertIn("C1 A VSS 1f", text)
        self.assertEqual(text.count(".ends"), 2)

    def test_garbled_transistor_fails(self):
        for line in ("X9 A G B sg13_lv_nmos w=4u l=2u", "X9 A G B VSS sg13_lv_nmos w=4u l", "X9 A G B VSS sg13_lv_nmos m=two"):
            with self.assertRaises(netlist.NetlistError, msg=line):
                netlist.merge_parallel(EXTRACTED.replace(".ends other", line + "\n.ends other"))
        with self.assertRaises(netlist.NetlistError):
            netlist.merge_parallel("+ w=1u\n" + EXTRACTED)


class CornerNetlist(unittest.TestCase):
    def files(self, folder, header):
        folder = pathlib.Path(folder)
        (folder / "header.spice").write_text(header)
        (folder / "cells.spice").write_text(EXTRACTED)
        return {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice")}

    def test_merged_at_a_corner(self):
        with tempfile.TemporaryDirectory() as folder:
            env = self.files(folder, ".lib cornerMOSlv.lib mos_tt\n")
            path = netlist.corner_netlist(env, folder)
            self.assertNotEqual(str(path), env["SIGNOFF_NETLIST"])
            self.assertEqual(len(devices(path.read_text())), 4)

    def test_as_it_is_under_mismatch(self):
        with tempfile.TemporaryDirectory() as folder:
            env = self.files(folder, ".lib cornerMOSlv.lib mos_tt_mismatch\n")
            self.assertEqual(str(netlist.corner_netlist(env, folder)), env["SIGNOFF_NETLIST"])

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            env = self.files(folder, ".lib cornerMOSlv.lib mos_tt\n")
            env["SIGNOFF_NETLIST"] = str(pathlib.Path(folder) / "missing.spice")
            with self.assertRaises(netlist.NetlistError):
                netlist.corner_netlist(env, folder)


if __name__ == "__main__":
    unittest.main()
