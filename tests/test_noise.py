# ============================================================================
# test_noise.py  in-band noise arithmetic
# ============================================================================
import importlib.util
import math
import pathlib

import pytest

from fenland import noise
from fenland.waveform import read_wrdata

CASES = pathlib.Path(__file__).parent / "cases"


def test_white_density():
    frequency = [10.0, 100.0, 1e3, 1e4, 1e5]
    density = [10e-9] * 5
    expected = 10e-9 * math.sqrt(24e3 - 20)
    assert noise.inband_rms(frequency, density) == pytest.approx(expected, rel=1e-9)


def test_white_density_from_file():
    frequency, columns = read_wrdata(CASES / "white_density.txt", ["density"])
    assert noise.inband_rms(frequency, columns["density"]) == pytest.approx(1.5486e-6, rel=1e-4)


def test_flicker_density():
    constant = 1e-12
    frequency = [10 * 10 ** (k / 10) for k in range(41)]
    density = [math.sqrt(constant / f) for f in frequency]
    expected = math.sqrt(constant * math.log(24e3 / 20))
    assert noise.inband_rms(frequency, density) == pytest.approx(expected, rel=1e-6)


def test_band_must_be_covered():
    with pytest.raises(noise.NoiseError):
        noise.inband_rms([100.0, 1e5], [1e-8, 1e-8])
    with pytest.raises(noise.NoiseError):
        noise.inband_rms([10.0, 1e5], [1e-8, 0.0])


def test_ktc_per_corner():
    # 4 kT / (Cs OSR): 8.1 uVrms at 2.0 pF and 27 C, 9.9 uVrms at 1.8 pF and 125 C
    assert noise.ktc_rms(2.0e-12, 27) == pytest.approx(8.14e-6, rel=2e-3)
    assert noise.ktc_rms(1.8e-12, 125) == pytest.approx(9.89e-6, rel=2e-3)
    assert noise.ktc_rms(2.2e-12, -40) == pytest.approx(6.84e-6, rel=2e-3)
    with pytest.raises(noise.NoiseError):
        noise.ktc_rms(0.0, 27)


def test_total():
    assert noise.total_rms(3e-6, 4e-6) == pytest.approx(5e-6)


# ----------------------------------------------------------------------------
# Per-device contributions of noise_post.py
# ----------------------------------------------------------------------------
def load_post():
    path = pathlib.Path(__file__).resolve().parents[1] / "benches" / "noise_post.py"
    spec = importlib.util.spec_from_file_location("noise_post", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{number}\t{name}\tvoltage-density" for number, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def two_device_case(path, gain=10.0):
    # xm1 white at 3 nV, r1 white at 4 nV, both referred to the input by gain
    frequency = [10 * 10 ** (k / 10) for k in range(41)]
    first = [3e-9 * gain] * 41
    second = [4e-9 * gain] * 41
    total = [math.hypot(a, b) for a, b in zip(first, second)]
    write_raw(path, {
        "frequency": frequency,
        "inoise_spectrum": [value / gain for value in total],
        "onoise_n.xota.xm1.nsg13_lv_nmos": first,
        "onoise_n.xota.xm1.nsg13_lv_nmos_flicker": [0.0] * 41,
        "onoise_n.xota.xm1.nsg13_lv_nmos_idid": first,
        "onoise_r.xh1p.xcf.r1": second,
        "onoise_r.xh1p.xcf.r1_thermal": second,
        "onoise_spectrum": total,
    })


def test_device_totals_leave_out_sources():
    post = load_post()
    names = ["frequency", "onoise_n.xa.xm1.nsg13_lv_nmos", "onoise_n.xa.xm1.nsg13_lv_nmos_flicker",
             "onoise_r.xb.r1", "onoise_r.xb.r1_thermal", "onoise_spectrum"]
    assert post.device_totals(names) == ["onoise_n.xa.xm1.nsg13_lv_nmos", "onoise_r.xb.r1"]
    assert post.device_label("onoise_n.xota.xm1.nsg13_lv_nmos") == "xota.xm1.nsg13_lv_nmos"


def test_contributions_ranked_and_referred(tmp_path):
    post = load_post()
    two_device_case(tmp_path / "noise.raw")
    ranked = post.contributions(*post.read_raw_ascii(tmp_path / "noise.raw"))
    band = math.sqrt(24e3 - 20)
    assert [label for label, _ in ranked] == ["xh1p.xcf.r1", "xota.xm1.nsg13_lv_nmos"]
    assert ranked[0][1] == pytest.approx(4e-9 * band, rel=1e-6)
    assert ranked[1][1] == pytest.approx(3e-9 * band, rel=1e-6)


def test_contributions_must_add_up(tmp_path):
    post = load_post()
    two_device_case(tmp_path / "noise.raw")
    names, columns = post.read_raw_ascii(tmp_path / "noise.raw")
    columns[names.index("onoise_r.xh1p.xcf.r1")] = [0.0] * len(columns[0])
    with pytest.raises(post.ContributionError):
        post.contributions(names, columns)


def test_truncated_raw_file_fails(tmp_path):
    post = load_post()
    two_device_case(tmp_path / "noise.raw")
    text = (tmp_path / "noise.raw").read_text().rsplit("\n", 3)[0]
    (tmp_path / "noise.raw").write_text(text + "\n")
    with pytest.raises(post.ContributionError):
        post.read_raw_ascii(tmp_path / "noise.raw")
