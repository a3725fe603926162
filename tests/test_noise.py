import numpy as np
import pytest

from mallard import noise, spice, vco
from mallard.decks import REFERENCE_HZ


class Overlap:
    def __init__(self, reset_delay):
        self.reset_delay = reset_delay


def write_noise(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def noise_table(path, transistor, resistor, total=None):
    frequencies = np.array([1e6, 1e7, 1e8])
    total = np.sqrt(transistor ** 2 + resistor ** 2) if total is None else total
    names = ["frequency", "frequency", "onoise_spectrum", "onoise_n.xcp.nm0_0a", "onoise_n.xcp.nm0_0a_id",
             "onoise_n.xcp.nm0_0a_1overf", "onoise_r.xlf.rp", "onoise_r.xlf.rp_thermal", "inoise_spectrum"]
    rows = np.column_stack([frequencies, frequencies, total, transistor, 0.8 * transistor, 0.6 * transistor,
                            resistor, resistor, total])
    write_noise(path, names, rows)


# Edge timing

def test_jitter_of_an_edge():
    # 7 mV rms at a 70 V/ns edge is 100 fs
    assert noise.jitter(7e-3, 70e9) == pytest.approx(100e-15, rel=1e-9)


def test_sampled_psd_of_known_sigmas():
    assert noise.sampled_psd([1e-12], REFERENCE_HZ) == pytest.approx(2e-24 / 312.5e6, rel=1e-9)
    assert noise.sampled_psd([3e-12, 4e-12], REFERENCE_HZ) == pytest.approx(2 * 25e-24 / 312.5e6, rel=1e-9)


def test_sampled_psd_matches_a_periodogram():
    rate = REFERENCE_HZ
    sigma = 0.5e-12
    samples = np.random.default_rng(1).normal(0.0, sigma, 2 ** 16)
    spectrum = np.abs(np.fft.rfft(samples))[1:-1] ** 2
    one_sided = 2 * spectrum / (samples.size * rate)
    assert one_sided.mean() == pytest.approx(noise.sampled_psd([sigma], rate), rel=0.02)


def test_sampled_psd_needs_sigmas():
    with pytest.raises(ValueError):
        noise.sampled_psd([], REFERENCE_HZ)
    with pytest.raises(ValueError):
        noise.sampled_psd([1e-12], 0.0)


def ramp(time, start, slope, vdd, edge):
    rising = np.clip((time - start) * slope, 0.0, vdd)
    return rising if edge == "rise" else vdd - rising


def test_slew_of_rising_and_falling_ramps():
    time = np.arange(0, 200e-12, 1e-12)
    vdd = 0.7
    assert noise.slew(time, ramp(time, 50e-12, 50e9, vdd, "rise"), vdd, "rise", 0.0) == pytest.approx(50e9, rel=1e-6)
    assert noise.slew(time, ramp(time, 50e-12, 35e9, vdd, "fall"), vdd, "fall", 0.0) == pytest.approx(35e9, rel=1e-6)


def test_slew_takes_the_first_edge_after_the_given_time():
    time = np.arange(0, 400e-12, 0.5e-12)
    vdd = 0.7
    wave = np.where(time < 200e-12, ramp(time, 20e-12, 100e9, vdd, "rise"), ramp(time, 220e-12, 25e9, vdd, "rise"))
    wave = np.where((time > 150e-12) & (time < 200e-12), 0.0, wave)
    assert noise.slew(time, wave, vdd, "rise", 0.0) == pytest.approx(100e9, rel=1e-6)
    assert noise.slew(time, wave, vdd, "rise", 190e-12) == pytest.approx(25e9, rel=1e-6)


def test_slew_of_a_missing_edge_fails():
    time = np.arange(0, 200e-12, 1e-12)
    with pytest.raises(spice.SimulationError):
        noise.slew(time, ramp(time, 50e-12, 50e9, 0.7, "fall"), 0.7, "rise", 0.0)


# Pump duty

def test_duty_of_the_reset_overlap():
    assert noise.duty(Overlap(32e-12)) == pytest.approx(0.01, rel=1e-9)
    with pytest.raises(spice.SimulationError):
        noise.duty(Overlap(0.0))
    with pytest.raises(spice.SimulationError):
        noise.duty(Overlap(4e-9))


def test_weighting_by_duty():
    on = np.array([100.0, 400.0])
    off = np.array([1.0, 2.0])
    assert noise.weighted(on, off, 0.01) == pytest.approx([1.99, 5.98])
    assert noise.weighted(off, on, 0.01) == pytest.approx([99.01, 396.02])


# Sources

def test_interpolation_in_log_log():
    frequencies = np.geomspace(1e5, 1e9, 41)
    source = noise.Source("vd", frequencies, 1e-14 / frequencies ** 2)
    offsets = np.array([1.7e5, 3.3e6, 45e6, 1e9])
    assert source.at(offsets) == pytest.approx(1e-14 / offsets ** 2, rel=1e-9)
    assert source.at(1e5) == pytest.approx(1e-24, rel=1e-9)


def test_interpolation_off_the_grid_fails():
    source = noise.Source("swing", noise.grid(), np.full(noise.grid().size, 1e-16))
    with pytest.raises(ValueError):
        source.at([5e4])
    with pytest.raises(ValueError):
        source.at([2e9])


def test_grid_spans_the_band():
    frequencies = noise.grid()
    assert frequencies[0] == pytest.approx(1e5)
    assert frequencies[-1] >= 1e9
    assert np.allclose(np.diff(np.log10(frequencies)), 0.1)


def test_source_rejects_bad_data():
    frequencies = noise.grid()
    with pytest.raises(ValueError):
        noise.Source("phase", frequencies, np.ones(frequencies.size))
    with pytest.raises(ValueError):
        noise.Source("vd", frequencies, np.zeros(frequencies.size))
    with pytest.raises(ValueError):
        noise.Source("vd", frequencies[::-1], np.ones(frequencies.size))
    with pytest.raises(ValueError):
        noise.Source("vd", frequencies, np.ones(frequencies.size - 1))


# Reading .noise output

def test_contributions_by_device(tmp_path):
    path = tmp_path / "control.txt"
    transistor = np.array([3e-9, 2e-9, 1e-9])
    resistor = np.array([4e-9, 4e-9, 3e-9])
    noise_table(path, transistor, resistor)
    frequencies, total, devices = noise.contributions(path)
    assert set(devices) == {"xcp.nm0_0a", "xlf.rp"}
    assert frequencies == pytest.approx([1e6, 1e7, 1e8])
    assert total[0] == pytest.approx(5e-9)
    assert noise.group_power(devices, ["xcp"]) == pytest.approx(transistor ** 2)
    assert noise.group_power(devices, ["xlf", "xcp"]) == pytest.approx(transistor ** 2 + resistor ** 2)
    assert noise.group_power(devices, ["xcp.nm0_0a"]) == pytest.approx(transistor ** 2)
    with pytest.raises(spice.SimulationError):
        noise.group_power(devices, ["xreg"])
    with pytest.raises(spice.SimulationError):
        noise.group_power(devices, ["xcp.nm0"])


def test_missing_noise_output_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        noise.contributions(tmp_path / "absent.txt")


def test_garbled_noise_output_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("frequency onoise_spectrum onoise_n.xcp.m1\n1e6 2e-9 2e-9\n1e7 nonsense\n")
    with pytest.raises(spice.SimulationError):
        noise.contributions(path)
    path.write_text("frequency onoise_spectrum\n1e6 2e-9\n1e7 2e-9\n")
    with pytest.raises(spice.SimulationError):
        noise.contributions(path)
    path.write_text("frequency onoise_n.xcp.m1\n1e6 2e-9\n1e7 2e-9\n")
    with pytest.raises(spice.SimulationError):
        noise.contributions(path)
    path.write_text("")
    with pytest.raises(spice.SimulationError):
        noise.contributions(path)


def test_devices_that_miss_the_total_fail(tmp_path):
    path = tmp_path / "short.txt"
    transistor = np.array([3e-9, 2e-9, 1e-9])
    resistor = np.array([4e-9, 4e-9, 3e-9])
    noise_table(path, transistor, resistor, total=2 * np.sqrt(transistor ** 2 + resistor ** 2))
    with pytest.raises(spice.SimulationError):
        noise.contributions(path)


def test_device_path():
    assert noise.device_path("onoise_n.xreg.npa1") == "xreg.npa1"
    assert noise.device_path("onoise_n.xlf.xsp.nmn0") == "xlf.xsp.nmn0"
    assert noise.device_path("onoise_rnoise") == "rnoise"


# Bias points

def test_ring_load_at_the_lock_point():
    controls = np.array(vco.CONTROLS)
    lock = vco.Lock(4, 0.1, 0.35, 0.36 + 0.1 * controls, 4.7e9 * (1 + 0.5 * controls), controls, 0.6e-3, 3e-3)
    conductance, offset = noise.ring_load(lock)
    assert conductance == pytest.approx(3e-3)
    # 0.6 mA at 0.36 V and 3 mS give 0.63 mA at the lock swing of 0.37 V
    assert conductance * lock.swing + offset == pytest.approx(0.63e-3)


def test_difference_probe_and_threshold():
    fixture = noise.Fixture("pairs", "", "ph1", "xbuf.p1,xbuf.p2", ())
    assert fixture.probe() == "v(xbuf.p1) - v(xbuf.p2)"
    assert fixture.level(0.7) == 0.0
    single = noise.Fixture("driver", "", "xbuf.b1", "clkp", ())
    assert single.probe() == "v(clkp)"
    assert single.level(0.7) == pytest.approx(0.35)


def test_pump_code_range():
    assert "vicp3 icp3 0 {1*vdd}" in noise.code_sources(8)
    assert "vicp0 icp0 0 {0*vdd}" in noise.code_sources(8)
    with pytest.raises(ValueError):
        noise.code_sources(16)


def test_stage_sigmas_need_every_edge():
    stage = noise.Stage("gate", "a", ("x.a",), (("a", "rise"), ("a", "fall")))
    sigmas = noise.stage_sigmas({"gate": 7e-3}, {("a", "rise"): 70e9, ("a", "fall"): 35e9}, (stage,))
    assert sigmas == {"gate (rise)": pytest.approx(100e-15), "gate (fall)": pytest.approx(200e-15)}
    with pytest.raises(spice.SimulationError):
        noise.stage_sigmas({"gate": 7e-3}, {("a", "rise"): 70e9}, (stage,))


def test_threshold_from_a_sweep(tmp_path):
    path = tmp_path / "sweep.txt"
    swept = np.linspace(0.0, 0.7, 141)
    output = np.clip(0.35 - 20 * (swept - 0.31), 0.0, 0.7)
    names = ["v-sweep", "xpfd.a1", "up", "vforce#branch"]
    write_noise(path, names, np.column_stack([swept, 0.5 * swept, output, np.zeros(swept.size)]))
    fixture = noise.Fixture("detector_output", "", "xpfd.a1", "up", ())
    value, nodes = noise.threshold(path, fixture, 0.7)
    assert value == pytest.approx(0.31, abs=1e-9)
    assert nodes["up"] == pytest.approx(0.35, abs=1e-9)
    assert nodes["xpfd.a1"] == pytest.approx(0.155, abs=1e-9)
    assert "vforce#branch" not in nodes


def test_threshold_of_a_difference(tmp_path):
    path = tmp_path / "sweep.txt"
    swept = np.linspace(0.1, 0.5, 81)
    names = ["v-sweep", "xbuf.p1", "xbuf.p2"]
    write_noise(path, names, np.column_stack([swept, 0.4 - 0.5 * (swept - 0.3), 0.4 + 0.5 * (swept - 0.3)]))
    fixture = noise.Fixture("buffer_pairs", "", "ph1", "xbuf.p1,xbuf.p2", ())
    value, _ = noise.threshold(path, fixture, 0.7)
    assert value == pytest.approx(0.3, abs=1e-9)
    swapped = noise.Fixture("buffer_pairs", "", "ph1", "xbuf.p2,xbuf.p1", ())
    assert noise.threshold(path, swapped, 0.7)[0] == pytest.approx(0.3, abs=1e-9)


def test_threshold_without_a_crossing_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    swept = np.linspace(0.0, 0.7, 15)
    write_noise(path, ["v-sweep", "up"], np.column_stack([swept, np.full(swept.size, 0.6)]))
    fixture = noise.Fixture("detector_output", "", "xpfd.a1", "up", ())
    with pytest.raises(spice.SimulationError):
        noise.threshold(path, fixture, 0.7)
    with pytest.raises(spice.SimulationError):
        noise.threshold(tmp_path / "absent.txt", fixture, 0.7)
    missing = noise.Fixture("detector_output", "", "xpfd.a1", "xpfd.ub", ())
    with pytest.raises(spice.SimulationError):
        noise.threshold(path, missing, 0.7)
