import math

import numpy
import pytest

from benches import noise

T_RAMP = 5e-9
C_RAMP = 100e-15
S_WHITE = 1e-24  # A^2/Hz
FREQUENCY = numpy.logspace(2, 11, 9 * 20 + 1)  # dec 20 from 100 Hz to 100 GHz


def rawfile(path, frequency, densities):
    """A noise1 rawfile as ngspice writes it in ASCII; densities in V/sqrt(Hz) by name."""
    names = ["frequency"] + list(densities)
    lines = ["Title: * jitter noise", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, value in enumerate(frequency):
        lines.append(f" {point}\t{value:.15e}")
        lines += [f"\t{densities[name][point]:.15e}" for name in names[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def white(frequency, current=S_WHITE):
    """Power density on C of a white current: S_i / (2 pi f C)^2."""
    return current / (2 * math.pi * frequency * C_RAMP) ** 2


# a mirror with one unit of each kind, a dummy, a decap and a gating stack that must not count
MIRROR = """* mirror
.subckt mirror_trim IREF IOUT EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
X1 vb IREF mid_r VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
X2 mid_r vb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4
X3 IOUT line_base mid_o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
X4 mid_o vb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4
X6 VSS vb VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=7
X7 drive TRIM0 stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X8 stack EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 IREF vb VSS sky130_fd_pr__res_high_po_0p35 l=35
.ends
"""
FET = "msky130_fd_pr__nfet_01v8"
# power of each generator's parts, in units of the white density: (name, thermal, flicker)
PARTS = [(f"onoise.m.xnmirror.x4.{FET}", 8.0, 0.5), (f"onoise.m.xnmirror.x2.{FET}", 2.0, 0.25),
         (f"onoise.m.xnmirror.x3.{FET}", 1.0, 0.0), (f"onoise.m.xnmirror.x1.{FET}", 0.5, 0.0),
         (f"onoise.m.xnmirror.x8.{FET}", 0.25, 0.0), ("onoise_r.xnmirror.x9.x0.rbody", 1.0, 0.5),
         ("onoise_ren", 0.5, 0.0)]
# shares by group: output 8, reference 2, cascode 1.5, resistor 1, flicker 1.25, rest 0.75 of 14.5
KNOWN_SPLIT = dict(output=8, reference=2, cascode=1.5, resistor=1, flicker=1.25, rest=0.75)


def split_densities(scale=1.0, base=None):
    """Every generator of one shape, white on C unless given; thermal parts as .id or _thermal,
    flicker as .1overf or _1overf."""
    base = white(FREQUENCY) if base is None else base
    densities, total = {}, numpy.zeros_like(base)
    for name, thermal, flicker in PARTS:
        kit = name.startswith("onoise.m.")
        densities[name] = numpy.sqrt((thermal + flicker) * base)
        densities[name + (".id" if kit else "_thermal")] = numpy.sqrt(thermal * base)
        densities[name + (".1overf" if kit else "_1overf")] = numpy.sqrt(flicker * base)
        total += (thermal + flicker) * base
    densities["onoise_spectrum"] = numpy.sqrt(total * scale)
    return densities


def test_white_noise_gives_s_t_over_2c2_both_ways(tmp_path):
    # by hand: 1e-24 A^2/Hz x 5 ns / (2 x (100 fF)^2) = 0.25e-6 V^2, 0.5 mV rms; slope 0.2 V/ns gives 2.5 ps
    path = rawfile(tmp_path / "noise1.raw", FREQUENCY, {"onoise_spectrum": numpy.sqrt(white(FREQUENCY))})
    frequency, densities = noise.read_spectrum(path)
    powers = noise.integrals(frequency, T_RAMP, 100, {"total": densities["onoise_spectrum"] ** 2})
    band, window = powers["total"]
    assert band == pytest.approx(0.25e-6, rel=1e-3)
    assert window == pytest.approx(0.25e-6, rel=1e-3)
    assert noise.rms_jitter(math.sqrt(window), 0.2e9) == pytest.approx(2.5e-12, rel=1e-3)


def test_noise_below_the_band_counts_in_the_window_only(tmp_path):
    # S0 / (1 + (f/fc)^4) with fc thirty times below the band's start: the window gives
    # 4 pi^2 T^2 S0 fc^3 pi / (2 sqrt 2), the band S0 fc^4 / (3 f0^3), near a tenth of it
    f0 = noise.band_start(T_RAMP)
    fc = f0 / 30
    s0 = 1e-12
    density = s0 / (1 + (FREQUENCY / fc) ** 4)
    frequency, densities = noise.read_spectrum(rawfile(tmp_path / "noise1.raw", FREQUENCY,
                                                       {"onoise_spectrum": numpy.sqrt(density)}))
    band, window = noise.integrals(frequency, T_RAMP, 100, {"total": densities["onoise_spectrum"] ** 2})["total"]
    assert window == pytest.approx(4 * math.pi ** 2 * T_RAMP ** 2 * s0 * fc ** 3 * math.pi / (2 * math.sqrt(2)),
                                   rel=0.01)
    assert band == pytest.approx(s0 * fc ** 4 / (3 * f0 ** 3), rel=0.02)
    assert band < window / 5


def split_rawfile(tmp_path, densities):
    return rawfile(tmp_path / "noise1.raw", FREQUENCY, densities)


@pytest.mark.parametrize("shape", ["below", "inside"])
def test_jitter_reads_the_larger_integral(tmp_path, shape):
    # below the band only the window sees the noise; a bump from 12 to 25 MHz, inside the
    # band where 4 sin^2(pi f T) stays under 1, weighs more in the band
    if shape == "below":
        base = 1e-12 / (1 + (FREQUENCY / 3e5) ** 4)
    else:
        base = 1e-14 * (numpy.exp(-((numpy.log(FREQUENCY / 17e6)) / 0.2) ** 8) + 1e-9)
    densities = split_densities(base=base)
    groups = noise.mirror_groups(MIRROR)
    result = noise.jitter_estimate(split_rawfile(tmp_path, densities), groups, T_RAMP, 0.2e9, 100)
    larger = max(result["rms_band_s"], result["rms_window_s"])
    assert result["rms_s"] == larger
    if shape == "below":
        assert result["rms_window_s"] > 2 * result["rms_band_s"]
    else:
        assert result["rms_band_s"] > 1.2 * result["rms_window_s"]


def test_split_by_group_adds_up_to_the_total(tmp_path):
    groups = noise.mirror_groups(MIRROR)
    assert groups == {"x1": "cascode", "x2": "reference", "x3": "cascode", "x4": "output", "x9": "resistor"}
    result = noise.jitter_estimate(split_rawfile(tmp_path, split_densities()), groups, T_RAMP, 0.2e9, 100)
    whole = sum(KNOWN_SPLIT.values())
    for group, (band, window) in result["split"].items():
        assert band == pytest.approx(KNOWN_SPLIT[group] / whole, rel=1e-6)
        assert window == pytest.approx(KNOWN_SPLIT[group] / whole, rel=1e-6)
    # the resistor row counts the resistor with its flicker: 1.5 of 14.5
    assert result["share"] == pytest.approx(1.5 / whole, rel=1e-6)
    # 14.5 times the white power by both integrals
    assert result["rms_band_s"] == pytest.approx(math.sqrt(14.5 * 0.25e-6) / 0.2e9, rel=1e-3)


def test_generators_that_miss_the_total_fail(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.jitter_estimate(split_rawfile(tmp_path, split_densities(scale=1.1)), noise.mirror_groups(MIRROR),
                              T_RAMP, 0.2e9, 100)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("X1 vb IREF", "X1 other IREF"),  # no reference pair
    lambda text: text.replace("X3 IOUT", "X3 other"),  # no output pair
    lambda text: text.replace("X9 IREF vb VSS sky130_fd_pr__res_high_po_0p35 l=35\n", ""),  # no resistor
    lambda text: text.replace("mirror_trim", "other_cell"),  # no mirror
])
def test_a_mirror_without_its_groups_fails(edit):
    with pytest.raises(noise.NoiseError):
        noise.mirror_groups(edit(MIRROR))


def test_a_window_that_still_moves_fails(tmp_path):
    # a 1/f current on C: the window integral grows by the same amount each decade downward
    density = 1e-24 * 1e6 / FREQUENCY / (2 * math.pi * FREQUENCY * C_RAMP) ** 2
    frequency, densities = noise.read_spectrum(rawfile(tmp_path / "noise1.raw", FREQUENCY,
                                                       {"onoise_spectrum": numpy.sqrt(density)}))
    with pytest.raises(noise.NoiseError):
        noise.window_moves(frequency, T_RAMP, 100, densities["onoise_spectrum"] ** 2)
    white_total = white(FREQUENCY)
    assert noise.window_moves(frequency, T_RAMP, 100, white_total) < 1e-5


def test_garbled_or_missing_rawfile_fails(tmp_path):
    path = tmp_path / "noise1.raw"
    good = rawfile(path, FREQUENCY, split_densities())
    text = path.read_text()
    assert noise.read_spectrum(good)[0][0] == pytest.approx(100)
    values = text.index("Values:")
    for broken in (text[:values] + text[values:].replace("e-", "x-", 1), text.rsplit("\t", 3)[0] + "\n", text.replace("frequency", "time", 1),
                   "Title: nothing\n"):
        path.write_text(broken)
        with pytest.raises(noise.NoiseError):
            noise.read_spectrum(str(path))
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(str(tmp_path / "absent.raw"))


def test_a_spectrum_that_starts_too_high_fails(tmp_path):
    frequency, densities = noise.read_spectrum(rawfile(tmp_path / "noise1.raw", FREQUENCY[20:],
                                                       {"onoise_spectrum": numpy.sqrt(white(FREQUENCY[20:]))}))
    with pytest.raises(noise.NoiseError):
        noise.integrals(frequency, T_RAMP, 100, {"total": densities["onoise_spectrum"] ** 2})


def test_known_jitter():
    # the code-16 figures at tt of an earlier run: 788.915 uV over 0.170743 V/ns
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
