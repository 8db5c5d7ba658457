import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("calibration_sweep", ROOT / "tools" / "calibration_sweep.py")
sweep = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sweep)

LOG = """# model fit, 1/f^2 = 3.448012e-20 + 1.061184e-22 coarse -1.691370e-24 fine s^2; band 54, fine 124.46 for 5.000 GHz; fine step 105.7 kHz
# model noise, dco from the dco_noise bench's .noise and impulse sensitivity function at coarse 55: -114.3 dBc/Hz at 1 MHz, flicker corner 1068.0 kHz, 3.78 fs a cycle
# model detector: flip at -0.885 ps (resolved to 0.250 ps), sign -1, regeneration 65.9 ps; divider delay 757.2 ps
inv_f2_base = 3.448012e-20
inv_f2_coarse = 1.061184e-22
inv_f2_fine = -1.691370e-24
dco_jitter_fs = 3.784
ref_jitter_fs = 402.63
pd_offset_ps = -0.885
pd_sigma_ps = 0.5533
"""


def test_fitted_figures_of_a_bench_log():
    tuning, sources, coarse, fine = sweep.fitted(LOG)
    assert (coarse, fine) == (54, 124.46)
    assert tuning.fine == pytest.approx(-1.691370e-24)
    assert sources.sign == -1
    assert sources.detector == pytest.approx(553.3e-15)
    assert sources.offset == pytest.approx(-0.885e-12)
    white = (3.784e-15) ** 2 * 5e9 ** 3
    assert sources.flicker == pytest.approx(1068e3 * white)
    assert math.isclose(sources.flicker / white, 1.068e6, rel_tol=1e-9)


@pytest.mark.parametrize("cut", ["pd_sigma_ps = 0.5533\n", "sign -1, ", "flicker corner 1068.0 kHz, "])
def test_a_log_without_a_figure_fails(cut):
    with pytest.raises(sweep.SweepError):
        sweep.fitted(LOG.replace(cut, ""))
