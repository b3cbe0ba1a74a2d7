import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def generated(script, *arguments):
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments], check=True, capture_output=True, text=True).stdout


def test_function_codes_are_current():
    assert (ROOT / "benches" / "function_codes.spice").read_text() == generated("codes.py")


def test_loop_cut_is_current():
    assert (ROOT / "benches" / "loop_cut.spice").read_text() == generated("cut.py")


def test_loop_cut_moves_only_the_two_outputs():
    top = (ROOT / "spice" / "twigdac.spice").read_text().split(".subckt twigdac ")[1].split(".ends")[0].split("\n")[1:]
    cut = generated("cut.py").split(".subckt twigdac_cut ")[1].split(".ends")[0].split("\n")[1:]
    changed = [(old, new) for old, new in zip(top, cut) if old != new]
    assert len(top) == len(cut)
    assert [new.split()[:4] for _, new in changed] == [["xa", "vp", "vg", "out_drive"], ["xb", "vcmf", "vp", "vp_drive"]]


def test_dual_loop_cut_is_current():
    assert (ROOT / "benches" / "dual_loop_cut.spice").read_text() == generated("cut.py", "dual")


def test_dual_loop_cut_moves_only_the_two_buffer_outputs():
    top = (ROOT / "spice" / "twigdac_dual.spice").read_text().split(".subckt twigdac_dual ")[1].split(".ends")[0].split("\n")[2:]
    cut = generated("cut.py", "dual").split(".subckt twigdac_dual_cut ")[1].split(".ends")[0].split("\n")[1:]
    changed = [(old, new) for old, new in zip(top, cut) if old != new]
    assert len(top) == len(cut)
    assert [new.split()[:4] for _, new in changed] == [["xb_a", "vcmf_a", "vp_a", "vp_a_drive"], ["xb_b", "vcmf_b", "vp_b", "vp_b_drive"]]


def test_sequence_holds_every_carry():
    sys.path.insert(0, str(ROOT / "benches"))
    import codes
    from measure import transfer

    for carry in transfer.MAJOR_CARRIES + transfer.BINARY_CARRIES:
        assert carry in codes.SEQUENCE and carry + 1 in codes.SEQUENCE
    assert {0, 511, 512, 1023} <= set(codes.SEQUENCE)
