import numpy as np
import pytest

from espgmc.session import Session, SpiceError

RC = """rc low-pass
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1p
"""


@pytest.fixture(scope="module")
def spice():
    session = Session()
    session.load(RC)
    return session


def test_ac_matches_the_rc_pole(spice):
    spice.temperature(27)
    assert spice.analysis("ac dec 10 1e6 1e10") == pytest.approx(27)
    freq = spice.vector("frequency").real
    gain = spice.vector("v(out)")
    expected = 1 / (1 + 2j * np.pi * freq * 1e-9)
    assert np.allclose(gain, expected, rtol=1e-6)


def test_temperature_takes_effect(spice):
    spice.temperature(85)
    assert spice.analysis("op") == pytest.approx(85)


def test_unknown_device_raises(spice):
    with pytest.raises(SpiceError, match="no such device"):
        spice.command("alter vmissing dc=1")


def test_unknown_vector_raises(spice):
    with pytest.raises(SpiceError, match="no vector"):
        spice.vector("v(nowhere)")


def test_latest_plot_names_the_noise_spectrum(spice):
    spice.analysis("noise v(out) v1 dec 5 1e6 1e8")
    plot = spice.latest_plot("Noise Spectral Density Curves")
    density = spice.vector(f"{plot}.onoise_spectrum").real
    # 4kTR of 1 kohm at 85 C, rolled off by the pole
    four_ktr = 4 * 1.380649e-23 * (85 + 273.15) * 1e3
    assert density[0] == pytest.approx(np.sqrt(four_ktr), rel=0.01)
