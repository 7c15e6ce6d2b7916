import subprocess

import pytest

from model_params import FILTER_MEASURES, echoed, filter_figures
from waveform import MeasureError


def measured(tmp_path, r, c1, c2, loss=""):
    deck = "\n".join([
        "* filter measurement on known parts",
        f"R1 vctrl mid {r}",
        f"C1 mid 0 {c1}",
        f"C2 vctrl 0 {c2}",
        loss,
        "Itest 0 vctrl dc 0 ac 1",
        "Rset vctrl 0 1e15",
        *FILTER_MEASURES,
        ".endc",
        ".end",
    ]) + "\n"
    (tmp_path / "filter.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "filter.sp"], cwd=tmp_path, capture_output=True, text=True,
                          check=True, timeout=60)
    return filter_figures(echoed(done.stdout + done.stderr))


@pytest.mark.parametrize("r, c1, c2", [(50e3, 150e-12, 0.6e-12), (25e3, 300e-12, 1.2e-12)])
def test_known_filter(tmp_path, r, c1, c2):
    values = measured(tmp_path, r, c1, c2)
    assert values["filter_r"] == pytest.approx(r, rel=0.005)
    assert values["filter_c1"] == pytest.approx(c1, rel=0.01)
    assert values["filter_c2"] == pytest.approx(c2, rel=0.01)


def test_loss_at_high_frequency_does_not_lower_r(tmp_path):
    # 20 fF through 20 kohm adds 15% of 1/R to Re(Y) at 100 MHz and almost nothing at 1 MHz.
    values = measured(tmp_path, 50e3, 150e-12, 0.6e-12, "Rloss vctrl lossy 20k\nCloss lossy 0 20f")
    assert values["filter_r"] == pytest.approx(50e3, rel=0.005)
    assert values["filter_c2"] == pytest.approx(0.62e-12, rel=0.01)


def test_missing_values_fail():
    with pytest.raises(MeasureError):
        filter_figures({"filter_r": 50e3, "filter_c1": 150e-12})
    with pytest.raises(MeasureError):
        filter_figures({"filter_r": 50e3, "filter_c1": -1, "filter_c2": 0.6e-12})
