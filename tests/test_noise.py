# ============================================================================
# test_noise.py       readout noise integration against known answers
# ============================================================================

import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from tuned_column import noise

CASE = "tests/cases/noise_known"
KELVIN = 300


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------

def test_white_noise_band():
    frequency = np.logspace(0, 6, 241)
    power = noise.integrate(frequency, np.full_like(frequency, 10e-9))
    assert power == pytest.approx(1e-16 * 1e6, rel=0.01)


def test_one_pole_band():
    frequency = np.logspace(0, 10, 401)
    density = 1e-6 / np.sqrt(1 + (frequency / 1e5) ** 2)
    assert noise.integrate(frequency, density) == pytest.approx(1e-12 * 1e5 * math.pi / 2, rel=0.01)


def test_band_limits():
    frequency = np.logspace(0, 6, 241)
    density = np.full_like(frequency, 10e-9)
    assert noise.integrate(frequency, density, low=1e5) == pytest.approx(1e-16 * 9e5, rel=0.02)
    with pytest.raises(noise.NoiseError):
        noise.integrate(frequency, density, low=1e6, high=1e5)


def test_cds_doubles_white_noise():
    frequency = np.logspace(0, 7, 281)
    density = np.full_like(frequency, 10e-9)
    plain = noise.integrate(frequency, density)
    sampled = noise.integrate(frequency, density, noise.cds_weight(frequency, 1e-4))
    assert sampled / plain == pytest.approx(2.0, rel=0.02)


def test_cds_cancels_slow_noise():
    frequency = np.logspace(-1, 7, 321)
    density = np.where(frequency < 10, 1e-6, 0.0)
    weight = noise.cds_weight(frequency, 1e-4)
    assert noise.integrate(frequency, density, weight) < 1e-3 * noise.integrate(frequency, density)


def test_cds_weight_at_half_period():
    # A tone at 1/(2T) reverses between the two samples, so its power is four times.
    frequency = np.array([4999.0, 5000.0, 5001.0])
    assert noise.cds_weight(frequency, 1e-4)[1] == pytest.approx(4.0, rel=1e-3)


def test_cds_rejects_bad_interval():
    with pytest.raises(noise.NoiseError):
        noise.cds_weight(np.array([1.0, 2.0]), 0)


def test_ktc():
    assert math.sqrt(noise.ktc(1e-12, KELVIN)) == pytest.approx(64.36e-6, rel=1e-3)
    with pytest.raises(noise.NoiseError):
        noise.ktc(0, KELVIN)


# ----------------------------------------------------------------------------
# Column figures from a known case
# ----------------------------------------------------------------------------

def test_known_case():
    figures = noise.readout(CASE)
    assert figures["column_uv"] == pytest.approx(141.4, rel=0.05)
    assert figures["clamp_uv"] == pytest.approx(254.3, rel=0.01)
    assert figures["comparator_uv"] == pytest.approx(239.7, rel=0.03)
    total = math.sqrt(figures["column_uv"] ** 2 + figures["clamp_uv"] ** 2 + figures["comparator_uv"] ** 2)
    assert figures["readout_uv"] == pytest.approx(total, rel=1e-6)
    assert figures["reset_uv"] == pytest.approx(819.0, rel=0.02)


def test_attenuation_divides(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    scalars = tmp_path / "case" / "noise_scalars.txt"
    scalars.write_text(scalars.read_text().replace("attenuation = 0.8", "attenuation = 0.4"))
    assert noise.readout(tmp_path / "case")["clamp_uv"] == pytest.approx(2 * 254.3, rel=0.01)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["column_noise.txt", "comparator_noise.txt", "reset_noise.txt", "noise_scalars.txt"])
def test_missing_file_fails(tmp_path, name):
    shutil.copytree(CASE, tmp_path / "case")
    (tmp_path / "case" / name).unlink()
    with pytest.raises(noise.NoiseError, match="no such file"):
        noise.readout(tmp_path / "case")


@pytest.mark.parametrize("text", ["", "1 2\n", "1 2\nfoo bar\n", "1 2\n2 nan\n", "2 1e-9\n1 1e-9\n", "1 1e-9\n2 -1e-9\n"])
def test_garbled_spectrum_fails(tmp_path, text):
    shutil.copytree(CASE, tmp_path / "case")
    (tmp_path / "case" / "column_noise.txt").write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.readout(tmp_path / "case")


@pytest.mark.parametrize("text", ["interval = 1e-4\n", "interval 1e-4\n", "interval = x\n"])
def test_garbled_scalars_fail(tmp_path, text):
    shutil.copytree(CASE, tmp_path / "case")
    (tmp_path / "case" / "noise_scalars.txt").write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.readout(tmp_path / "case")


def test_command_line(tmp_path):
    done = subprocess.run([sys.executable, "-m", "tuned_column.noise", CASE], capture_output=True, text=True)
    assert done.returncode == 0
    assert "readout_uv = " in done.stdout and "reset_uv = " in done.stdout
    done = subprocess.run([sys.executable, "-m", "tuned_column.noise", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0 and "no such file" in done.stderr
