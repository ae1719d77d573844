import pytest

from delaygen import noise


def rawfile(path, variables):
    lines = ["Title: * jitter", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(variables)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, (name, _) in enumerate(variables)]
    lines += ["Values:", f" 0\t{variables[0][1]}"] + [f"\t{value}" for _, value in variables[1:]]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


RESISTOR = "onoise_total_r.xnmirror.xrbias.x0."
KNOWN = [("onoise_total", 1e-3), (RESISTOR + "rbody", 3e-4), (RESISTOR + "rbody_thermal", 3e-4),
         (RESISTOR + "rhead", 4e-4), (RESISTOR + "rhead_1overf", 1e-9), ("onoise_total_r.xdut.xmirror.xrbias.x0.rbody", 5e-4),
         ("onoise_total.m.xnmirror.xmmirror_base0", 8e-4)]


def test_known_share(tmp_path):
    # (0.3^2 + 0.4^2) / 1^2 of the power; amplitudes summed instead would give 70 %
    share = noise.resistor_share(noise.read_integrated(rawfile(tmp_path / "noise2.raw", KNOWN)))
    assert share == pytest.approx(0.25, rel=1e-9)


def test_missing_resistor_fails(tmp_path):
    variables = [item for item in KNOWN if not item[0].startswith(RESISTOR)]
    with pytest.raises(noise.NoiseError):
        noise.resistor_share(noise.read_integrated(rawfile(tmp_path / "noise2.raw", variables)))


def test_silent_resistor_fails(tmp_path):
    variables = [(name, 0.0 if name.startswith(RESISTOR) else value) for name, value in KNOWN]
    with pytest.raises(noise.NoiseError):
        noise.resistor_share(noise.read_integrated(rawfile(tmp_path / "noise2.raw", variables)))


def test_garbled_or_missing_rawfile_fails(tmp_path):
    path = tmp_path / "noise2.raw"
    rawfile(path, KNOWN)
    path.write_text(path.read_text().replace("0.0003", "x"))
    with pytest.raises(noise.NoiseError):
        noise.read_integrated(str(path))
    path.write_text("Title: nothing\n")
    with pytest.raises(noise.NoiseError):
        noise.read_integrated(str(path))
    with pytest.raises(noise.NoiseError):
        noise.read_integrated(str(tmp_path / "absent.raw"))


def test_known_jitter():
    # today's code-16 figures at tt: 788.915 uV over 0.170743 V/ns
    assert noise.rms_jitter(788.915e-6, 0.170743e9) == pytest.approx(4.62048e-12, rel=1e-5)
    assert noise.band_start(5e-9) == pytest.approx(10.1321e6, rel=1e-5)


@pytest.mark.parametrize("noise_v, slope", [(788.915e-6, -0.170743e9), (788.915e-6, 0.0), (0.0, 0.170743e9),
                                            (float("nan"), 0.170743e9), (788.915e-6, float("inf"))])
def test_jitter_from_a_bad_figure_fails(noise_v, slope):
    with pytest.raises(noise.NoiseError):
        noise.rms_jitter(noise_v, slope)


@pytest.mark.parametrize("ramp_s", [0.0, -4.5e-9, float("nan")])
def test_band_from_a_bad_ramp_time_fails(ramp_s):
    with pytest.raises(noise.NoiseError):
        noise.band_start(ramp_s)
