import math
from pathlib import Path

import numpy as np
import pytest

from watcap import noise
from watcap.noise import NoiseError

KT = noise.BOLTZMANN * 300.15


# sampled noise into a density

def test_aliased_density_matches_periodogram():
    rng = np.random.default_rng(7)
    sigma = 3e-6
    samples = rng.normal(0.0, sigma, 2 ** 16)
    spectrum = np.abs(np.fft.rfft(samples)) ** 2 * 2 * noise.PERIOD / len(samples)
    measured = math.sqrt(np.mean(spectrum[1:-1]))
    assert measured == pytest.approx(noise.aliased_density(sigma ** 2), rel=0.02)


def test_aliased_density_spreads_over_half_the_sample_rate():
    variance = 1e-10
    density = noise.aliased_density(variance)
    assert density ** 2 * (0.5 / noise.PERIOD) == pytest.approx(variance)


def test_loop_transfer_near_dc_is_one_over_a():
    assert noise.loop_transfer(0.0, 0.25) == pytest.approx(4.0)
    assert noise.loop_transfer(10.0, 0.25) == pytest.approx(4.0, rel=1e-3)
    assert noise.loop_transfer(0.5 / noise.PERIOD, 0.25) == pytest.approx(1 / 1.75)


def test_loop_transfer_agrees_with_the_update():
    a = 0.25
    frequency = 200.0
    cycles = np.arange(20000)
    error = np.sin(2 * np.pi * frequency * noise.PERIOD * cycles)
    vm = np.zeros_like(error)
    for k in range(1, len(cycles)):
        vm[k] = (1 - a) * vm[k - 1] + error[k]
    settled = vm[len(cycles) // 2:]
    assert np.max(np.abs(settled)) == pytest.approx(noise.loop_transfer(frequency, a), rel=0.01)


def test_loop_coefficient_from_the_capacitors():
    assert noise.LOOP_A == pytest.approx(0.25, abs=0.002)
    assert noise.OTA2_SCALE == pytest.approx(0.52, abs=0.005)


# kT/C

def test_ktc_of_one_picofarad():
    assert noise.ktc_variance(1e-12, 27.0) == pytest.approx(KT / 1e-12)
    assert math.sqrt(noise.ktc_variance(1e-12, 27.0)) == pytest.approx(64.4e-6, rel=0.01)


def test_c4_ktc_term_matches_the_budget():
    # two switch openings a cycle each leave kT C4 of charge on Cf
    variance = 2 * noise.ktc_variance(noise.C4, 27.0) * noise.C4 ** 2 / noise.CF ** 2
    assert noise.cycle_error_density(variance) * 1e6 == pytest.approx(0.23, abs=0.01)


def test_charge_error_reaches_vm_through_the_bridge():
    # a charge q a cycle at PM gives q / (C1 + C2) at Vm in the loop's band
    charge = 1e-16
    variance = (noise.C4 / noise.CF * charge / noise.C3) ** 2
    expected = noise.aliased_density((charge / noise.BRIDGE) ** 2)
    assert noise.cycle_error_density(variance, frequency=0.0) == pytest.approx(expected, rel=1e-6)


def test_cds_weight():
    frequency = np.logspace(5, 7, 20001)
    assert np.mean(noise.cds_weight(frequency)) == pytest.approx(1.0, abs=0.02)
    assert noise.cds_weight(10.0) < 1e-4


def test_integrate_flat_spectrum():
    frequency = np.logspace(0, 6, 601)
    assert noise.integrate(frequency, np.full_like(frequency, 2.0)) == pytest.approx(2.0 * (1e6 - 1))


def test_thermal_ratio_of_a_resistor():
    resistance = 10e3
    onoise = math.sqrt(4 * KT * resistance)
    ratio, found = noise.thermal_ratio(onoise, onoise / resistance, 27.0)
    assert ratio == pytest.approx(1.0)
    assert found == pytest.approx(resistance)
    with pytest.raises(NoiseError):
        noise.thermal_ratio(0.0, 1e-12, 27.0)


def test_mechanical_floor():
    assert noise.mechanical_density(27.0) * 1e6 == pytest.approx(0.03, abs=0.003)


# refusing failed runs and unread output

def test_parse_figures_refuses_missing_and_nonfinite():
    assert noise.parse_figures("a = 1.5\nb = 2\n", ["a", "b"]) == {"a": 1.5, "b": 2.0}
    with pytest.raises(NoiseError, match="not printed"):
        noise.parse_figures("a = 1.5\n", ["a", "b"])
    with pytest.raises(NoiseError, match="not finite"):
        noise.parse_figures("a = nan\n", ["a"])
    with pytest.raises(NoiseError, match="unreadable"):
        noise.parse_figures("a = 1.5x\n", ["a"])


def raw_text(names, rows):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


NAMES = ["frequency", "onoise_spectrum", "onoise_n.xsampler.x3.nsg13_hv_nmos",
         "onoise_n.xsampler.x3.nsg13_hv_nmos_idid", "onoise_n.xsampler.x3.nsg13_hv_nmos_flicker",
         "onoise_rcm_thermal"]


def rows_for(scale=1.0):
    rows = []
    for frequency in (1.0, 10.0, 100.0):
        white, flicker, resistor = 3e-8, 4e-8 / math.sqrt(frequency), 1e-9
        device = math.hypot(white, flicker)
        total = math.hypot(device, resistor) * scale
        rows.append((frequency, total, device, white, flicker, resistor))
    return rows


def test_raw_file_is_read_and_grouped(tmp_path):
    path = tmp_path / "good.raw"
    path.write_text(raw_text(NAMES, rows_for()))
    result = noise.spectrum(noise.read_raw(path), {"x11"})
    assert set(result.groups) == {"ota1", "reference"}
    assert result.psd(["ota1"])[0] == pytest.approx(3e-8 ** 2 + 4e-8 ** 2, rel=1e-5)
    assert result.psd(["ota1"], white_only=True)[0] == pytest.approx(3e-8 ** 2, rel=1e-5)


def test_contributions_that_do_not_add_up_are_refused(tmp_path):
    path = tmp_path / "short.raw"
    path.write_text(raw_text(NAMES, rows_for(scale=1.5)))
    with pytest.raises(NoiseError, match="do not add up"):
        noise.spectrum(noise.read_raw(path), set())


@pytest.mark.parametrize("damage", ["missing", "truncated", "garbled", "nan"])
def test_damaged_raw_file_is_refused(tmp_path, damage):
    path = tmp_path / "bad.raw"
    text = raw_text(NAMES, rows_for())
    if damage == "truncated":
        path.write_text(text[: len(text) * 2 // 3])
    elif damage == "garbled":
        path.write_text(text.replace("e-08", "e-0x", 1))
    elif damage == "nan":
        path.write_text(text.replace("1.000000e-09", "nan", 1))
    with pytest.raises(NoiseError):
        noise.read_raw(path)


def test_group_names():
    switches = {"x11"}
    assert noise.group_of("onoise_n.xsampler.x11.nsg13_hv_pmos_idid", switches) == "switch"
    assert noise.group_of("onoise_n.xsampler.xota.xmi1a.nsg13_hv_pmos_idid", switches) == "ota1"
    assert noise.group_of("onoise_n.xintegrator.xota.xmo.nsg13_hv_nmos_flicker", switches) == "ota2"
    assert noise.group_of("onoise_n.xintegrator.xs4an.nsg13_hv_nmos_idid", switches) == "switch"
    assert noise.group_of("onoise_n.xexcitation.xe1rn.nsg13_hv_nmos_idid", switches) == "electrode"
    assert noise.group_of("onoise_rrefp_thermal", switches) == "reference"
    assert noise.group_of("onoise_rdc_cf", switches) == "other"


def test_switches_found_in_the_sampler():
    netlist = """.subckt sampler VDD VSS VCM PM V1 IB R RB M MB MC MCB
X3 fl vbn VSS VSS sg13_hv_nmos w=1u l=8u
X11 VCM MCB PM VDD sg13_hv_pmos w=2u l=0.5u
X12 PM R V1 VSS sg13_hv_nmos w=0.5u l=0.5u
.ends sampler
.subckt other A R B
X1 A R B VSS sg13_hv_nmos w=1u l=1u
.ends other
"""
    assert noise.switch_devices(netlist) == {"x11", "x12"}


def test_frozen_v1_gives_no_settling_fraction():
    frozen = dict(v1_before=1.65, v1_stored=1.65, v1_settled=1.65)
    with pytest.raises(NoiseError, match="too little"):
        noise.residue_fraction(frozen, frozen)


def test_settling_fraction():
    plain = dict(v1_before=1.65, v1_stored=1.6501, v1_settled=1.6504)
    kicked = dict(v1_before=1.65, v1_stored=1.6506, v1_settled=1.6474)
    assert noise.residue_fraction(kicked, plain) == pytest.approx(3.5 / 3.0)


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert noise.main([]) != 0
    assert "vn_uv_rthz =" not in capsys.readouterr().out


def flat_spectrum(groups, density):
    frequency = np.logspace(-1, 9, 201)
    psd = {group: np.full_like(frequency, density ** 2) for group in groups}
    total = sum(psd.values())
    return noise.Spectrum(frequency, psd, dict(psd), total)


def test_terms_of_flat_spectra():
    corner = noise.Corner("tt", 3.3, 27.0, Path("h"), Path("n"), Path("."))
    white = 1e-9
    bandwidth = 1e9 - 0.1
    hold = {"hold_v1": flat_spectrum(["other"], white), "hold_vout": flat_spectrum(["ota2"], white)}
    sample = {"sample_cf": flat_spectrum(["other"], white)}
    densities, variances = noise.terms(corner, hold, sample, residue=1.0)
    assert variances["unassigned"] > 0
    assert densities["ota2_read"] == pytest.approx(noise.aliased_density(white ** 2 * bandwidth), rel=1e-3)
    assert densities["ota2_offset"] == pytest.approx(noise.OTA2_SCALE * white, rel=1e-6)
    assert densities["ota1_cds"] == 0
    expected = densities["ota2_read"] * noise.LOOP_A * noise.loop_transfer()
    assert densities["ota2_electrodes"] == pytest.approx(expected, rel=1e-9)
    assert densities["ktc_c4"] * 1e6 == pytest.approx(0.23, abs=0.01)
    read, update = noise.tester_noise(hold, variances)
    assert read == pytest.approx(white * math.sqrt(bandwidth), rel=1e-3)
    assert update ** 2 == pytest.approx(sum(variances.values()), rel=1e-12)
    assert update ** 2 > variances["ktc_c4"] + variances["unassigned"]


def test_switch_noise_replaced_by_its_scale():
    corner = noise.Corner("tt", 3.3, 27.0, Path("h"), Path("n"), Path("."))
    hold = {"hold_v1": flat_spectrum(["electrode"], 1e-9), "hold_vout": flat_spectrum(["ota2"], 1e-9)}
    sample = {"sample_cf": flat_spectrum(["electrode"], 1e-9)}
    _, plain = noise.terms(corner, hold, sample, residue=1.0)
    _, scaled = noise.terms(corner, hold, sample, residue=1.0, electrode_scale=(2.0, 2.0))
    assert scaled["references"] == pytest.approx(2 * plain["references"])
