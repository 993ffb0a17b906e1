# ------------------------------------------------------------------
# test_noise.py  known answers for the noise integration
# ------------------------------------------------------------------
import math

import numpy as np
import pytest

from calla import noise

FREQUENCY = np.logspace(0, math.log10(20e3), 200)


def test_white_noise_integrates_to_density_times_bandwidth():
    density = np.full_like(FREQUENCY, 1e-12)
    assert noise.rms(FREQUENCY, density) == pytest.approx(1e-12 * math.sqrt(20e3 - 1), rel=1e-9)


def test_flicker_noise_integrates_to_log_of_band():
    density = np.sqrt(4e-24 / FREQUENCY)
    assert noise.integrate(FREQUENCY, density) == pytest.approx(4e-24 * math.log(20e3), rel=1e-9)


def test_sub_band_of_a_wider_sweep():
    frequency = np.logspace(-1, 6, 141)
    density = np.full_like(frequency, 3e-13)
    assert noise.integrate(frequency, density, 1, 20e3) == pytest.approx(9e-26 * (20e3 - 1), rel=1e-9)


def test_rising_slope_between_points():
    frequency = np.array([1.0, 20e3])
    density = np.sqrt(1e-26 * frequency)
    assert noise.integrate(frequency, density) == pytest.approx(1e-26 * (20e3 ** 2 - 1) / 2, rel=1e-9)


@pytest.mark.parametrize("frequency, density", [
    (np.array([1.0, 10.0]), np.array([1e-12, 1e-12])),
    (np.array([1.0, 20e3, 10.0]), np.array([1e-12] * 3)),
    (np.array([1.0, 20e3]), np.array([1e-12, math.nan])),
    (np.array([1.0]), np.array([1e-12])),
])
def test_bad_spectra_fail(frequency, density):
    with pytest.raises(noise.NoiseError):
        noise.integrate(frequency, density)


def plot_of(contributions, gain=10.0):
    """A noise plot as ngspice writes it, from input-referred densities per device."""
    output = {name: np.asarray(value) * gain for name, value in contributions.items()}
    total = np.sqrt(sum(value ** 2 for value in output.values()))
    plot = {"frequency": FREQUENCY, "onoise_spectrum": total, "inoise_spectrum": total / gain}
    for name, value in output.items():
        plot["onoise_" + name] = value
        plot["onoise_" + name + "_thermal"] = value
        plot["onoise_" + name + "_1overf"] = np.zeros_like(value)
    return plot


def test_split_groups_devices_by_block():
    white = np.full_like(FREQUENCY, 1e-13)
    plot = plot_of({
        "m.xdut.xcore.xarray.xunit0.msky130_fd_pr__nfet_01v8": 2 * white,
        "r.xdut.xcore.xfb.xr1.rbody": white,
        "rpd": 0.5 * white,
    })
    total, groups = noise.split(plot)
    band = math.sqrt(20e3 - 1)
    assert groups["units"] == pytest.approx(2e-13 * band, rel=1e-9)
    assert groups["rf"] == pytest.approx(1e-13 * band, rel=1e-9)
    assert groups["photodiode"] == pytest.approx(0.5e-13 * band, rel=1e-9)
    assert total == pytest.approx(math.sqrt(4 + 1 + 0.25) * 1e-13 * band, rel=1e-9)


def test_split_charges_the_whole_feedback_block_to_rf():
    # Rinj sits in the feedback block, and the extracted block has no
    # instance names, so every resistor of xfb is charged to rf
    white = np.full_like(FREQUENCY, 1e-13)
    plot = plot_of({
        "r.xdut.xcore.xfb.xr4.rbody": white,
        "r.xdut.xcore.xfb.x17.rbody": 3 * white,
        "m.xdut.xcore.xmux.xs2n.msky130_fd_pr__nfet_01v8_lvt": 2 * white,
    })
    _, groups = noise.split(plot)
    band = math.sqrt(20e3 - 1)
    assert groups["rf"] == pytest.approx(math.sqrt(10) * 1e-13 * band, rel=1e-9)
    assert groups["switches"] == pytest.approx(2e-13 * band, rel=1e-9)


def test_split_separates_flicker_from_thermal():
    thermal = np.full_like(FREQUENCY, 1e-13)
    flicker = np.sqrt(1e-24 / FREQUENCY)
    whole = np.sqrt(thermal ** 2 + flicker ** 2)
    plot = {"frequency": FREQUENCY, "onoise_spectrum": whole * 5, "inoise_spectrum": whole,
            "onoise_r.xdut.xcore.xarray.xref3.xr.rbody": whole * 5,
            "onoise_r.xdut.xcore.xarray.xref3.xr.rbody_1overf": flicker * 5}
    _, groups = noise.split(plot)
    assert groups["reference_flicker"] == pytest.approx(math.sqrt(1e-24 * math.log(20e3)), rel=1e-6)
    assert groups["reference_thermal"] == pytest.approx(1e-13 * math.sqrt(20e3 - 1), rel=1e-6)


def test_split_reads_both_naming_forms():
    white = np.full_like(FREQUENCY, 1e-13)
    device = "m.xdut.xcore.xamp.xp_inp.msky130_fd_pr__pfet_01v8_lvt"
    plot = {"frequency": FREQUENCY, "onoise_spectrum": white * np.sqrt(5), "inoise_spectrum": white * np.sqrt(5),
            "onoise." + device: 2 * white, "onoise." + device + ".id": 2 * white,
            "onoise." + device + ".1overf": 0 * white,
            "onoise_rpd": white, "onoise_rpd_thermal": white, "onoise_rpd_1overf": 0 * white}
    total, groups = noise.split(plot)
    band = math.sqrt(20e3 - 1)
    assert groups["opamp"] == pytest.approx(2e-13 * band, rel=1e-9)
    assert groups["photodiode"] == pytest.approx(1e-13 * band, rel=1e-9)
    assert total == pytest.approx(math.sqrt(5) * 1e-13 * band, rel=1e-9)


def test_split_fails_when_devices_do_not_add_up():
    white = np.full_like(FREQUENCY, 1e-13)
    plot = plot_of({"rpd": white})
    plot["inoise_spectrum"] = plot["inoise_spectrum"] * 2
    plot["onoise_spectrum"] = plot["onoise_spectrum"] * 2
    with pytest.raises(noise.NoiseError):
        noise.split(plot)


def test_split_fails_without_device_vectors():
    plot = {"frequency": FREQUENCY, "onoise_spectrum": np.ones_like(FREQUENCY),
            "inoise_spectrum": np.ones_like(FREQUENCY)}
    with pytest.raises(noise.NoiseError):
        noise.split(plot)


def test_main_reads_a_raw_file(tmp_path, capsys, noise_raw):
    (tmp_path / "noise_density.raw").write_text(noise_raw.read_text())
    assert noise.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # 1 kOhm and 2 kOhm in series at 300.15 K: 4kT/3k over the band
    resistors = 4 * 1.380649e-23 * 300.15 / 3e3
    host = 0.7e-12 ** 2
    band = 20e3 - 1
    assert float(printed["in_rms_pa"]) == pytest.approx(1e12 * math.sqrt(resistors * band), rel=2e-3)
    assert float(printed["in_host_rms_pa"]) == pytest.approx(1e12 * math.sqrt((resistors + host) * band), rel=2e-3)
    assert float(printed["split_isink_host_pa"]) == pytest.approx(1e12 * math.sqrt(host * band), rel=2e-3)


def test_main_fails_without_the_host_allowance(tmp_path, capsys, monkeypatch):
    white = np.full_like(FREQUENCY, 1e-13)
    monkeypatch.setattr(noise.rawfile, "read", lambda path: plot_of({"rpd": white}))
    assert noise.main([str(tmp_path)]) == 1
    assert "host" in capsys.readouterr().err


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert noise.main([str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().err
