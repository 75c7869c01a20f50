import numpy as np
import pytest

from sundial.noise import integrate_density

BOLTZMANN = 1.380649e-23


def test_rc_network_gives_kt_over_c():
    # Thermal noise of R seen on C: 4kTR / (1 + (f/fc)^2), whose integral is kT/C.
    temperature, resistance, capacitance = 300.0, 10e3, 1e-12
    corner = 1 / (2 * np.pi * resistance * capacitance)
    frequency = np.logspace(3, np.log10(corner) + 4, 400)
    density = np.sqrt(4 * BOLTZMANN * temperature * resistance / (1 + (frequency / corner) ** 2))
    rms = integrate_density(frequency, density, frequency[-1])
    assert rms == pytest.approx(np.sqrt(BOLTZMANN * temperature / capacitance), rel=0.05)


def test_flat_density_over_a_band():
    frequency = np.logspace(2, 10, 200)
    density = np.full_like(frequency, 5e-9)
    # 5 nV/sqrt(Hz) over 100 MHz is 50 uV rms; half the band gives 1/sqrt(2) of it.
    assert integrate_density(frequency, density, 1e8) == pytest.approx(50e-6, rel=1e-3)
    assert integrate_density(frequency, density, 5e7) == pytest.approx(50e-6 / np.sqrt(2), rel=1e-3)


def test_stop_outside_the_sweep_fails():
    frequency = np.logspace(2, 8, 50)
    with pytest.raises(ValueError):
        integrate_density(frequency, np.ones(50) * 1e-9, 1e9)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_garbled_density_fails(bad):
    frequency = np.logspace(2, 8, 50)
    density = np.ones(50) * 1e-9
    density[10] = bad
    with pytest.raises(ValueError):
        integrate_density(frequency, density, 1e7)


def test_short_or_unsorted_sweep_fails():
    with pytest.raises(ValueError):
        integrate_density([1e3], [1e-9], 1e3)
    with pytest.raises(ValueError):
        integrate_density([1e6, 1e3, 1e9], [1e-9] * 3, 1e7)
