import subprocess
from pathlib import Path


def devices(text):
    return [line.split("$")[0].split() for line in text.split("\n") if line.startswith(("x", "c", "r"))]


def test_the_hold_fault_applies_and_touches_only_the_down_side(tmp_path):
    root = Path(__file__).resolve().parent.parent
    patch = root / "tests" / "faults" / "dll_cp_hold_wrong_sense.patch"
    assert patch.read_text().startswith("Deliberate test bug.")
    (tmp_path / "circuits").mkdir()
    design = (root / "circuits" / "dll_cp.sp").read_text()
    (tmp_path / "circuits" / "dll_cp.sp").write_text(design)
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    changed = [(old, new) for old, new in zip(devices(design), devices((tmp_path / "circuits" / "dll_cp.sp").read_text()))
               if old != new]
    assert {old[0] for old, _ in changed} == {"xdnnandp1", "xdnnandp2", "xdnnandn1", "xdnnandn2", "xdnbiasn",
                                              "xdnbiasp", "xdnbiasoff", "xdnpark"}
    assert ["xdnnandp2", "dnoffn", "hold", "dnstack", "vdd", "pfet", "nfin=6"] in [new for _, new in changed]
