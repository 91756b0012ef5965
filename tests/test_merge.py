import pathlib
import tempfile
import unittest

from gullradix import merge

CELL = """* core, extracted
.subckt core d g s vdd vss
X0 d g s vss sg13_lv_nmos ad=0.3p pd=2u as=0.2p ps=1u w=5u l=0.5u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=0.4p pd=3u as=0.1p ps=4u w=5u
+ l=0.5u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=0.3p pd=2u as=0.2p ps=1u w=5u l=1u pre_layout=0
X3 vss vss cap_cmim l=11.5u w=9.9u
X4 d s cap_cmim l=11.5u w=11.5u
Cw0 d vss 1.5e-15
.ends core
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words if "=" in word))
    return found


class Merge(unittest.TestCase):
    def test_parallel_fingers_become_one_device(self):
        text, extracted, after = merge.merge(CELL)
        found = devices(text)
        self.assertEqual((extracted, after), (5, 3))
        nets, fields = found["X0"]
        self.assertEqual(nets, ["d", "g", "s", "vss"])
        self.assertAlmostEqual(float(fields["w"]), 10e-6, delta=1e-12)
        self.assertEqual(fields["ng"], "2")

    def test_swapped_finger_brings_its_drain_side(self):
        fields = devices(merge.merge(CELL)[0])["X0"][1]
        # X1 has drain and source the other way round, so its source side adds to X0's drain
        self.assertAlmostEqual(float(fields["ad"]), 0.3e-12 + 0.1e-12, delta=1e-18)
        self.assertAlmostEqual(float(fields["as"]), 0.2e-12 + 0.4e-12, delta=1e-18)
        self.assertAlmostEqual(float(fields["pd"]), 2e-6 + 4e-6, delta=1e-12)
        self.assertAlmostEqual(float(fields["ps"]), 1e-6 + 3e-6, delta=1e-12)

    def test_other_length_and_capacitances_stay(self):
        text = merge.merge(CELL)[0]
        found = devices(text)
        self.assertAlmostEqual(float(found["X2"][1]["l"]), 1e-6, delta=1e-12)
        self.assertIn("X4", found)
        self.assertNotIn("X3", found)
        self.assertIn("Cw0 d vss 1.5e-15", text)
        self.assertLess(text.index("X2"), text.index(".ends core"))

    def test_garbled_value_fails(self):
        with self.assertRaises(merge.NetlistError):
            merge.merge(CELL.replace("w=5u l=1u", "w=5q l=1u"))

    def test_multiplier_and_missing_ends_fail(self):
        with self.assertRaises(merge.NetlistError):
            merge.merge(CELL.replace("l=1u pre_layout=0", "l=1u m=2 pre_layout=0"))
        with self.assertRaises(merge.NetlistError):
            merge.merge(CELL.replace(".ends core\n", ""))

    def test_missing_file_fails(self):
        folder = pathlib.Path(tempfile.mkdtemp())
        with self.assertRaises(merge.NetlistError):
            merge.main([str(folder / "absent.spice"), "-o", str(folder / "out.spice")])


if __name__ == "__main__":
    unittest.main()
