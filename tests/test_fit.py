# -----------------------------------------------------------------------------
# test_fit.py : block fits against signals with known answers
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from glostrobe import fit


# -----------------------------------------------------------------------------
# Filter
# -----------------------------------------------------------------------------
def admittance(r, c1, c2, f):
    omega = 2 * np.pi * f
    y = 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r * c1)
    return y.real, y.imag


@pytest.mark.parametrize("r, c1, c2", [(8.8e3, 68e-12, 1.7e-12), (10.5e3, 6.8e-12, 1.9e-12), (7e3, 1.7e-12, 20e-12)])
def test_filter_values_recover_r_c1_c2(r, c1, c2):
    f = np.logspace(3, 9, 121)
    assert fit.filter_values(f, *admittance(r, c1, c2, f)) == pytest.approx((r, c1, c2), rel=1e-6)


def test_filter_values_tell_c1_from_c2():
    f = np.logspace(3, 9, 121)
    r, c1, c2 = fit.filter_values(f, *admittance(8.8e3, 1.7e-12, 68e-12, f))
    assert (c1, c2) == pytest.approx((1.7e-12, 68e-12), rel=1e-6)


def test_filter_values_reject_a_bare_capacitor():
    f = np.logspace(3, 9, 121)
    with pytest.raises(ValueError):
        fit.filter_values(f, np.zeros_like(f), 2 * np.pi * f * 70e-12)


def test_filter_values_reject_a_poor_fit():
    f = np.logspace(3, 9, 121)
    y_re, y_im = admittance(8.8e3, 68e-12, 1.7e-12, f)
    with pytest.raises(ValueError):
        fit.filter_values(f, y_re + 2e-4, y_im)


@pytest.mark.parametrize("mangle", ["nan", "short", "shape"])
def test_filter_values_garbled_input_fails(mangle):
    f = np.logspace(3, 9, 121)
    y_re, y_im = admittance(8.8e3, 68e-12, 1.7e-12, f)
    if mangle == "nan":
        y_im[10] = np.nan
    elif mangle == "short":
        f, y_re, y_im = f[:3], y_re[:3], y_im[:3]
    else:
        y_re = y_re[:-1]
    with pytest.raises(ValueError):
        fit.filter_values(f, y_re, y_im)


# -----------------------------------------------------------------------------
# Pump
# -----------------------------------------------------------------------------
def sweep(up, down):
    vctrl = np.linspace(0.45, 1.35, 21)
    currents = {}
    for setting, scale in ((0, 0.8), (1, 1.0), (2, 1.2)):
        currents[(setting, "up")] = up * scale * (1 + 0.02 * (vctrl - 0.9))
        currents[(setting, "dn")] = down * scale * (1 - 0.01 * (vctrl - 0.9))
    return vctrl, currents


@pytest.mark.parametrize("up, down", [(100e-6, 101e-6), (101e-6, 100e-6)])
def test_pump_values_at_the_mean_lock_point(up, down):
    vctrl, currents = sweep(up, down)
    icp, mismatch = fit.pump_values(vctrl, currents, [0.85, 0.95, 1.0, 1.2])
    rising, falling = 1 + 0.02 * 0.1, 1 - 0.01 * 0.1
    assert icp[1] == pytest.approx(up * rising, rel=1e-9)
    assert icp[0] == pytest.approx(0.8 * up * rising, rel=1e-9)
    assert icp[2] == pytest.approx(1.2 * up * rising, rel=1e-9)
    assert mismatch[1] == pytest.approx(down * falling / (up * rising) - 1, rel=1e-9)
    assert (mismatch[1] > 0) == (down > up)


def test_pump_values_outside_the_sweep_fail():
    vctrl, currents = sweep(100e-6, 100e-6)
    with pytest.raises(ValueError):
        fit.pump_values(vctrl, currents, [1.5, 1.6])


def test_pump_values_missing_setting_fails():
    vctrl, currents = sweep(100e-6, 100e-6)
    del currents[(2, "dn")]
    with pytest.raises(ValueError):
        fit.pump_values(vctrl, currents, [0.9])


def test_pump_values_reversed_current_fails():
    vctrl, currents = sweep(100e-6, 100e-6)
    currents[(0, "dn")] = -currents[(0, "dn")]
    with pytest.raises(ValueError):
        fit.pump_values(vctrl, currents, [0.9])


# -----------------------------------------------------------------------------
# Divider
# -----------------------------------------------------------------------------
def square(time, edges, width, vdd=1.8, rise=20e-12):
    """A clock rising at `edges` and falling `width` later, with straight edges."""
    value = np.zeros_like(time)
    for edge in edges:
        value += np.clip((time - edge) / rise + 0.5, 0, 1) - np.clip((time - edge - width) / rise + 0.5, 0, 1)
    return vdd * value


def chain(first, second, period=1.25e-9, ndiv=16):
    time = np.arange(0, 60e-9, 2e-12)
    clock = np.arange(0.3e-9, 60e-9, period)
    middle = clock[::2] + first
    out = middle[::ndiv // 2] + second
    return time, square(time, clock, period / 2), square(time, middle, period), square(time, out, ndiv * period / 2)


@pytest.mark.parametrize("first, second", [(150e-12, 300e-12), (300e-12, 150e-12), (0.9e-9, 1.7e-9)])
def test_divider_delay_sums_both_stages(first, second):
    time, ph0, half, fb = chain(first, second)
    assert fit.divider_delay(time, ph0, half, fb, 1.8) == pytest.approx(first + second, abs=1e-13)


def test_divider_delay_past_its_input_period_fails():
    time, ph0, half, fb = chain(1.1e-9, 300e-12)
    with pytest.raises(ValueError):
        fit.divider_delay(time, ph0, half, fb, 1.8)


def test_divider_delay_without_output_edges_fails():
    time, ph0, half, fb = chain(150e-12, 300e-12)
    with pytest.raises(ValueError):
        fit.divider_delay(time, ph0, half, np.zeros_like(fb), 1.8)


# -----------------------------------------------------------------------------
# Bench output
# -----------------------------------------------------------------------------
def test_read_columns_by_name(tmp_path):
    (tmp_path / "sweep.txt").write_text(" v-sweep  up00  dn00\n 0.5 1e-4 2e-4\n 0.6 1.1e-4 2.1e-4\n")
    columns = fit.read_columns(tmp_path / "sweep.txt")
    assert list(columns["up00"]) == [1e-4, 1.1e-4]
    assert list(columns["v-sweep"]) == [0.5, 0.6]


@pytest.mark.parametrize("text", ["", " a b\n 1 2\n", " a b\n 1 2\n 3\n", " a b\n 1 nan\n 2 3\n", " a b\n 1 x\n 2 3\n"])
def test_read_columns_garbled_fails(tmp_path, text):
    (tmp_path / "bad.txt").write_text(text)
    with pytest.raises(ValueError):
        fit.read_columns(tmp_path / "bad.txt")


def test_read_columns_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        fit.read_columns(tmp_path / "none.txt")


def test_missing_figure_fails():
    with pytest.raises(fit.spice.SimulationError):
        fit.figure({"corner_mhz": 49.0}, "gain_ua_per_v", "v2i")


# -----------------------------------------------------------------------------
# Bands tuned over the window
# -----------------------------------------------------------------------------
MID_RAIL = {band: 1174.0 * 0.92 ** band for band in range(16)}


def test_lock_bands_are_the_nearest_at_mid_rail_and_their_neighbours():
    nearest = min(MID_RAIL, key=lambda band: abs(MID_RAIL[band] - 800.0))
    assert fit.lock_bands(MID_RAIL, (16,)) == [nearest - 1, nearest, nearest + 1]
    assert fit.lock_bands(MID_RAIL, (16,), neighbours=0) == [nearest]
    both = fit.lock_bands(MID_RAIL, (10, 16))
    assert nearest in both and min(MID_RAIL, key=lambda band: abs(MID_RAIL[band] - 500.0)) in both
    assert fit.lock_bands({0: 1200.0, 1: 1100.0}, (16,)) == [0, 1]


def test_lock_bands_need_frequencies_and_an_n():
    with pytest.raises(ValueError):
        fit.lock_bands({}, (16,))
    with pytest.raises(ValueError):
        fit.lock_bands(MID_RAIL, ())


def test_scaled_bands_keep_tuned_curves_and_scale_the_nearest_shape():
    vctrls = np.array([0.54, 0.72, 0.9, 1.08, 1.26])
    shape = np.array([0.8, 0.9, 1.0, 1.08, 1.15])
    tuned = {4: (vctrls, 700e6 * shape), 6: (vctrls, 600e6 * shape ** 2)}
    bands = fit.scaled_bands({3: 750.0, 4: 700.0, 5: 650.0, 6: 600.0, 9: 450.0}, tuned, 0.9)
    assert sorted(bands) == [3, 4, 5, 6, 9]
    assert bands[4][1] is tuned[4][1]
    np.testing.assert_allclose(bands[3][1], 750e6 * shape)
    np.testing.assert_allclose(bands[9][1], 450e6 * shape ** 2)
    # equally near: the lower code's shape
    np.testing.assert_allclose(bands[5][1], 650e6 * shape)
    with pytest.raises(ValueError):
        fit.scaled_bands({3: 750.0}, {}, 0.9)
