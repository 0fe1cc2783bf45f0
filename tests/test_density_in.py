"""The macro's density at its own DC input, read from the channel sources in the raw file."""

import numpy as np
import pytest

from binmod_meas import MeasureError
from binmod_meas.density import density_in
from synthetic import sigma_delta, transient, weighted, write_raw


def macro_run(folder, level, vin, ramp=0.0):
    columns = transient(sigma_delta(level))
    columns["v(in0p_src)"] = 0.6 + vin / 2 + ramp * columns["time"]
    columns["v(in0n_src)"] = np.full_like(columns["time"], 0.6 - vin / 2)
    write_raw(folder / "density_in.raw", columns)
    return weighted(sigma_delta(level))


@pytest.mark.parametrize("vin", [0.1, -0.25])
def test_error_against_the_recorded_input(tmp_path, vin):
    found = macro_run(tmp_path, 0.5 + vin / 2 + 0.004, vin)
    figures = density_in(tmp_path)
    assert figures["vin_mv"] == pytest.approx(vin * 1e3, abs=1e-9)
    assert figures["d_in"] == pytest.approx(found, abs=1e-12)
    assert figures["error_in_pct"] == pytest.approx(abs(found - (0.5 + vin / 2)) * 100, abs=1e-9)


def test_swapped_input_shows_a_large_error(tmp_path):
    macro_run(tmp_path, 0.55, -0.1)
    assert density_in(tmp_path)["error_in_pct"] > 9


def test_moving_input_fails(tmp_path):
    macro_run(tmp_path, 0.55, 0.1, ramp=100.0)
    with pytest.raises(MeasureError, match="not a DC input"):
        density_in(tmp_path)


def test_missing_input_vector_fails(tmp_path):
    write_raw(tmp_path / "density_in.raw", transient(sigma_delta(0.55)))
    with pytest.raises(MeasureError, match="in0p_src"):
        density_in(tmp_path)
