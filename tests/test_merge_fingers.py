"""Tests of layout/merge_fingers.py: the extracted fingers merged back into the schematic's instances."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

CASES = ROOT / "tests" / "cases"
EXTRACTED = (CASES / "merge_fingers_extracted.spice").read_text()
SCHEMATIC = (CASES / "merge_fingers_schematic.spice").read_text()


def merged(extracted=EXTRACTED, schematic=SCHEMATIC):
    text, read, written = merge_fingers.merge(extracted, merge_fingers.schematic_groups(schematic, "tiny"))
    devices = {}
    for line in text.split("\n"):
        words = line.split()
        if words and words[0][0] in "xX" and len(words) > 5 and words[5].startswith("sg13_lv_"):
            devices[words[0]] = (words[1:6], dict(word.split("=") for word in words[6:]))
    return text, read, written, devices


def test_fingers_split_as_the_schematic_draws_its_instances():
    text, read, written, devices = merged()
    assert (read, written) == (8, 4)
    # four nMOS fingers, two schematic instances of two: m=2 each, one finger's size
    for name in ("xma", "xmb"):
        nets, sizes = devices[name]
        assert nets == ["OUT", "IN", "s1", "VSS", "sg13_lv_nmos"]
        assert sizes["w"] == "8u" and sizes["l"] == "0.13u" and sizes["m"] == "2"
    assert devices["xmp"][1]["m"] == "2"


def test_a_finger_drawn_the_other_way_gives_its_source_to_the_drain():
    # drains on OUT: 1.52p from X0 and X2, 1.52p from X1 and X3's source side: 1.52p a finger; the
    # source side 1.67p a finger. A slip that ignored the orientation would give 1.595p both
    _, _, _, devices = merged()
    sizes = devices["xma"][1]
    assert merge_fingers.value(sizes["ad"]) == pytest.approx(1.52e-12)
    assert merge_fingers.value(sizes["as"]) == pytest.approx(1.67e-12)
    assert merge_fingers.value(sizes["pd"]) == pytest.approx(8.38e-6)
    assert merge_fingers.value(sizes["ps"]) == pytest.approx(9.42e-6)
    # the pMOS diode: drain B, source VDD in the schematic, whatever the extraction's order
    pmos = devices["xmp"][1]
    assert merge_fingers.value(pmos["ad"]) == pytest.approx(0.76e-12)
    assert merge_fingers.value(pmos["as"]) == pytest.approx(1.36e-12)


def test_a_group_without_a_schematic_instance_stays_one_instance():
    # the shorted dummies, which LVS drops: one instance of m=2, their areas averaged
    _, _, _, devices = merged()
    nets, sizes = devices["X6"]
    assert nets == ["VSS", "VSS", "VSS", "VSS", "sg13_lv_nmos"] and sizes["m"] == "2"
    assert merge_fingers.value(sizes["as"]) == pytest.approx((12.347e-12 + 1.7e-12) / 2)
    assert "X7" not in devices


def test_every_other_line_is_kept_as_it_is():
    text, _, _, _ = merged()
    for line in ("X8 s1 VSS VSS rppd l=2.63u w=4u b=0", "X9 IN B cap_cmim l=10u w=10u",
                 "Cw0 OUT IN 2.3773e-15", "Cw1 OUT VSS 1.2202e-16", "Rfloat0 net_35_81_825 0 1e15"):
        assert line in text.split("\n")


def test_a_finger_count_unlike_the_schematics_fails():
    schematic = SCHEMATIC.replace("xmb OUT IN s1 VSS sg13_lv_nmos w=16u l=0.13u ng=2",
                                  "xmb OUT IN s1 VSS sg13_lv_nmos w=24u l=0.13u ng=3")
    with pytest.raises(merge_fingers.MergeError, match="5 fingers in the schematic, 4 extracted"):
        merged(schematic=schematic)


def test_a_schematic_device_the_extraction_lacks_fails():
    extracted = "\n".join(line for line in EXTRACTED.split("\n") if not line.startswith(("X4 ", "X5 ")))
    with pytest.raises(merge_fingers.MergeError, match="no fingers for the schematic's xmp"):
        merged(extracted=extracted)


@pytest.mark.parametrize("broken, words", [
    ("X0 OUT IN s1 VSS sg13_lv_nmos ad=1.52p pd=8.38u as=1.67p ps=9.42u w=8u l=0.13u pre_layout=0",
     "X0 OUT IN s1 VSS sg13_lv_nmos ad=1.52p pd=8.38u as=1.67p w=8u l=0.13u pre_layout=0"),
    ("X0 OUT IN s1 VSS sg13_lv_nmos ad=1.52p pd=8.38u as=1.67p ps=9.42u w=8u l=0.13u pre_layout=0",
     "X0 OUT IN s1 VSS sg13_lv_nmos ad=1.52p pd=8.38u as=1.67p ps=9.42u w=8u l=0.13u m=2 pre_layout=0"),
    ("X0 OUT IN s1 VSS sg13_lv_nmos ad=1.52p pd=8.38u as=1.67p ps=9.42u w=8u l=0.13u pre_layout=0",
     "X0 OUT IN s1 VSS sg13_lv_nmos ad=1.52p pd=8.38u as=1.67p ps=9.42u w=8 um l=0.13u pre_layout=0"),
    ("Cw0 OUT IN 2.3773e-15", "Cw0 OUT IN"),
    ("Cw1 OUT VSS 1.2202e-16", "Cw1 OUT VSS 1.2202e-16x"),
    ("Rfloat0 net_35_81_825 0 1e15", "Q1 c b e npn"),
])
def test_a_line_it_cannot_read_fails(broken, words):
    with pytest.raises(merge_fingers.MergeError):
        merged(extracted=EXTRACTED.replace(broken, words))


def test_no_mos_or_no_cell_fails():
    with pytest.raises(merge_fingers.MergeError, match="no MOS"):
        merged(extracted="\n".join(line for line in EXTRACTED.split("\n") if "sg13_lv" not in line))
    with pytest.raises(merge_fingers.MergeError, match="no .subckt"):
        merge_fingers.schematic_groups(SCHEMATIC, "other")


def test_names_that_would_stand_twice_fail():
    extracted = EXTRACTED.replace("X6 VSS VSS VSS VSS", "xma VSS VSS VSS VSS")
    with pytest.raises(merge_fingers.MergeError, match="stand twice"):
        merged(extracted=extracted)


def test_command_line_writes_the_netlist_and_refuses_a_missing_file(tmp_path, capsys):
    out = tmp_path / "merged.spice"
    merge_fingers.main([str(CASES / "merge_fingers_extracted.spice"), str(CASES / "merge_fingers_schematic.spice"),
                        str(out), "--cell", "tiny"])
    text = out.read_text()
    assert text.startswith("* generated by layout/merge_fingers.py") and "xma OUT IN s1" in text
    with pytest.raises(SystemExit, match="no extracted netlist"):
        merge_fingers.main([str(tmp_path / "missing.spice"), str(CASES / "merge_fingers_schematic.spice"),
                            str(out), "--cell", "tiny"])
    (tmp_path / "empty.spice").write_text("\n")
    with pytest.raises(SystemExit, match="empty"):
        merge_fingers.main([str(tmp_path / "empty.spice"), str(CASES / "merge_fingers_schematic.spice"),
                            str(out), "--cell", "tiny"])
