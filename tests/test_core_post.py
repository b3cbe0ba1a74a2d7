import pytest

from measure import post
from measure.transfer import MAJOR_CARRIES

CODES = [0, 1023] + [code for carry in MAJOR_CARRIES for code in (carry, carry + 1)]
LSB_A = 30e-9
OFFSET_A = -3.8e-6


def ladder(errors):
    """-i(vvg) for each code, with the step at each carry given extra LSB."""
    def current(code):
        extra = sum(size for carry, size in errors.items() if code > carry)
        return OFFSET_A + (code + extra) * LSB_A
    return "".join(f"ivg_c{code} = {current(code):.9e}\n" for code in CODES)


def run(capsys, folder):
    code = post.main(["core", str(folder)])
    out = capsys.readouterr().out
    return code, {name.strip(): float(value) for name, value in (line.split("=") for line in out.splitlines())}


def test_carry_error_is_found(tmp_path, capsys):
    (tmp_path / "run.log").write_text(ladder({511: 0.3}))
    code, figures = run(capsys, tmp_path)
    assert code == 0
    assert figures["dnl_major_lsb"] == pytest.approx(0.3, abs=2e-3)
    assert figures["lsb_na"] == pytest.approx(30.0 * 1023.3 / 1023, rel=1e-3)


@pytest.mark.parametrize("errors", [{127: -0.5, 895: 0.2}, {127: 0.2, 895: -0.5}])
def test_largest_magnitude_in_either_order(tmp_path, capsys, errors):
    (tmp_path / "run.log").write_text(ladder(errors))
    assert run(capsys, tmp_path)[1]["dnl_major_lsb"] == pytest.approx(0.5, abs=3e-3)


def test_missing_carry_fails(tmp_path, capsys):
    (tmp_path / "run.log").write_text(ladder({}).replace("ivg_c640", "ivg_x640"))
    assert run(capsys, tmp_path)[0] == 1


def test_reversed_ladder_fails(tmp_path, capsys):
    (tmp_path / "run.log").write_text(ladder({}).replace("ivg_c0 ", "ivg_cX ").replace("ivg_c1023 ", "ivg_c0 ").replace("ivg_cX ", "ivg_c1023 "))
    assert run(capsys, tmp_path)[0] == 1
