"""Noise synthesis, bit-error and long-eye record tests"""

import math
import os
import shutil
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

from piarxtia import ber, eye, longeye, noise

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import crossings  # noqa: E402
import records  # noqa: E402
import runs  # noqa: E402

COUNT = 1 << 16
STEP = 15.625e-12
RESOLUTION = 1 / (COUNT * STEP)
FREQ = np.logspace(3, 12, 361)


def sample_rms(samples):
    return float(np.sqrt(np.mean(samples ** 2)))


# Noise synthesis

def test_flat_density_gives_its_rms():
    density = np.full(FREQ.size, 2e-9)
    requested = 2e-9 * math.sqrt((COUNT // 2 - 1) * RESOLUTION)
    assert noise.expected_rms(FREQ, density, COUNT, STEP) == pytest.approx(requested, rel=1e-9)
    samples = noise.synthesise(FREQ, density, COUNT, STEP, seed=3)
    assert samples.size == COUNT
    assert abs(np.mean(samples)) < 0.02 * requested
    assert sample_rms(samples) == pytest.approx(requested, rel=0.02)


def test_shaped_density_gives_its_rms_and_shape():
    corner, level = 1e9, 5e-9
    density = level / np.sqrt(1 + (FREQ / corner) ** 2)
    low, high = RESOLUTION, (COUNT // 2 - 1) * RESOLUTION

    def power(start, stop):
        return level ** 2 * corner * (math.atan(stop / corner) - math.atan(start / corner))

    requested = math.sqrt(power(low, high))
    assert noise.expected_rms(FREQ, density, COUNT, STEP) == pytest.approx(requested, rel=0.01)
    samples = noise.synthesise(FREQ, density, COUNT, STEP, seed=5)
    assert sample_rms(samples) == pytest.approx(requested, rel=0.03)

    # Compare the share of power below the corner in the waveform's own spectrum
    spectrum = np.abs(np.fft.rfft(samples)) ** 2
    bins = np.arange(spectrum.size) * RESOLUTION
    below = spectrum[(bins > 0) & (bins <= corner)].sum() / spectrum[1:].sum()
    assert below == pytest.approx(power(low, corner) / power(low, high), rel=0.03)


def test_synthesis_repeats_for_a_seed():
    density = 1e-9 * np.sqrt(1 + 1e6 / FREQ)
    first = noise.synthesise(FREQ, density, COUNT, STEP, seed=11)
    again = noise.synthesise(FREQ, density, COUNT, STEP, seed=11)
    other = noise.synthesise(FREQ, density, COUNT, STEP, seed=12)
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


def test_density_outside_its_frequencies_is_zero():
    band = (FREQ >= 1e8) & (FREQ <= 1e9)
    freq, density = FREQ[band], np.full(np.count_nonzero(band), 3e-9)
    bins, power = noise.bin_power(freq, density, COUNT, STEP)
    assert np.all(power[(bins < freq[0]) | (bins > freq[-1])] == 0)
    requested = 3e-9 * math.sqrt(np.count_nonzero((bins >= freq[0]) & (bins <= freq[-1])) * RESOLUTION)
    assert noise.expected_rms(freq, density, COUNT, STEP) == pytest.approx(requested, rel=1e-9)


@pytest.mark.parametrize("arguments", [
    (FREQ, np.full(FREQ.size, -1e-9), COUNT, STEP, 1),
    (FREQ[::-1], np.full(FREQ.size, 1e-9), COUNT, STEP, 1),
    (FREQ, np.full(FREQ.size, np.nan), COUNT, STEP, 1),
    (FREQ, np.full(FREQ.size, 1e-9), 2, STEP, 1),
    (FREQ, np.full(FREQ.size, 1e-9), COUNT, 0.0, 1),
    (FREQ, np.full(FREQ.size, 1e-9), COUNT, STEP, -1),
    (FREQ, np.full(FREQ.size, 1e-9), COUNT, STEP, 1.5),
    (np.array([1e15, 1e16]), np.array([1e-9, 1e-9]), COUNT, STEP, 1),
])
def test_synthesis_refuses(arguments):
    with pytest.raises(noise.NoiseError):
        noise.synthesise(*arguments)


# Noise tables

def test_noise_table_is_read():
    freq, density = noise.read_density(CASES / "records_noise.txt", 3)
    assert freq.size == 13 and freq[0] == 1e4
    assert density[0] == pytest.approx(1.2e-8, rel=1e-6)
    _, inputs = noise.read_density(CASES / "records_noise.txt", 1)
    assert inputs[0] == pytest.approx(2e-11, rel=1e-3)


@pytest.mark.parametrize("name", ["records_noise_text.txt", "records_noise_columns.txt", "records_noise_short.txt",
                                  "records_noise_frequency.txt", "records_noise_infinite.txt", "missing.txt"])
def test_bad_noise_table_fails(name):
    with pytest.raises(noise.NoiseError):
        noise.read_density(CASES / name, 3)


def test_empty_noise_table_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(noise.NoiseError):
        noise.read_density(tmp_path / "empty.txt", 3)


def test_band_rms_of_a_flat_density():
    freq = np.linspace(1e6, 1e9, 101)
    assert noise.band_rms(freq, np.full(freq.size, 1e-9), (1e6, 1e9)) == pytest.approx(1e-9 * math.sqrt(999e6))
    with pytest.raises(noise.NoiseError):
        noise.band_rms(freq, np.full(freq.size, 1e-9), (2e9, 3e9))


# Bit-error rate

def test_ber_at_known_q():
    assert ber.ber(7) == pytest.approx(1.28e-12, rel=0.01)
    assert ber.ber(0) == pytest.approx(0.5)
    assert ber.ber(6) == pytest.approx(9.87e-10, rel=0.01)


def test_ber_series_meets_erfc():
    q = ber.SERIES_FROM
    direct = math.log10(0.5 * math.erfc(q / math.sqrt(2)))
    assert ber.log10_ber(q) == pytest.approx(direct, abs=1e-6)
    assert ber.log10_ber(q - 1e-9) == pytest.approx(direct, abs=1e-6)


def test_ber_below_a_double():
    assert ber.log10_ber(40) == pytest.approx(-349.4, abs=0.1)
    assert ber.ber_text(40).endswith("e-350")
    with pytest.raises(ber.BerError):
        ber.ber(40)


def test_q_factor():
    assert ber.q_factor(20e-3, 1e-3) == pytest.approx(10)


@pytest.mark.parametrize("opening, sigma", [(0.0, 1e-3), (-1e-3, 1e-3), (10e-3, 0.0), (10e-3, float("nan")),
                                            (float("inf"), 1e-3)])
def test_q_factor_refuses(opening, sigma):
    with pytest.raises(ber.BerError):
        ber.q_factor(opening, sigma)


# Patterns and PWL tables

def test_prbs7_matches_the_bench():
    assert np.array_equal(longeye.prbs(7, 300), eye.prbs7(300))


def test_prbs15_period():
    bits = longeye.prbs(15, 32767 + 200)
    assert np.array_equal(bits[:200], bits[32767:])
    assert int(bits[:32767].sum()) == 16384


def test_split_pwl_sums_to_the_waveform():
    generator = np.random.default_rng(2)
    times = np.cumsum(generator.uniform(1, 3, 1001))
    values = generator.standard_normal(times.size)
    gap = 1e-6
    tables = longeye.split_pwl(times, values, 64, gap)
    assert len(tables) == 16
    assert max(table[0].size for table in tables) <= 65

    # Check that no two tables share a time
    every = np.concatenate([table_times for table_times, _ in tables])
    assert np.unique(every).size == every.size

    # Compare the sum with the waveform, which it follows exactly outside the intervals after a hand-over
    probe = np.concatenate([times, np.linspace(times[0] - 5, times[-1] + 5, 20000)])
    total = sum(np.interp(probe, table_times, table_values) for table_times, table_values in tables)
    error = np.abs(total - np.interp(probe, times, values))
    starts = times[[64 * number for number in range(1, len(tables))]]
    ends = times[[64 * number + 1 for number in range(1, len(tables))]]
    handing = np.any((probe[:, None] >= starts) & (probe[:, None] <= ends), axis=1)
    assert np.all(error[~handing] < 1e-12)
    assert np.all(error[np.isin(probe, times)] < 1e-12)
    assert error.max() <= np.abs(np.diff(values)).max() * gap / np.diff(times).min()


def test_split_pwl_refuses_a_wide_gap():
    with pytest.raises(longeye.LongEyeError):
        longeye.split_pwl(np.arange(10.0), np.ones(10), 3, 0.6)


def test_pwl_chain_runs_in_series():
    tables = longeye.split_pwl(np.arange(7.0), np.ones(7), 2, 1e-3)
    lines = longeye.pwl_chain("VN", "noise", tables)
    sources = [line for line in lines if line.startswith("VN")]
    assert sources == ["VN0 vn_1 0 pwl(", "VN1 vn_2 vn_1 pwl(", "VN2 noise vn_2 pwl("]


# Rawfiles

def raw_bytes(points, names=("time", "vd")):
    header = ["Title: * test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(points)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'notype'}" for index, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(row)}d", *row) for row in points)
    return ("\n".join(header) + "\nBinary:\n").encode() + body


def test_raw_is_read(tmp_path):
    (tmp_path / "eye.raw").write_bytes(raw_bytes([(0.0, 1.0), (1e-12, 2.0), (1e-12, 2.0), (2e-12, 3.0)]))
    waveform = longeye.read_raw(tmp_path / "eye.raw", ["vd"])
    assert np.array_equal(waveform["time"], [0.0, 1e-12, 2e-12])
    assert np.array_equal(waveform["vd"], [1.0, 2.0, 3.0])


@pytest.mark.parametrize("data", [
    raw_bytes([(0.0, 1.0), (1e-12, 2.0), (2e-12, 3.0)])[:-4],
    raw_bytes([(0.0, 1.0), (1e-12, 2.0)], names=("time", "other")),
    raw_bytes([(0.0, 1.0), (0.0, 2.0)]),
    raw_bytes([(0.0, 1.0), (2e-12, 2.0), (1e-12, 3.0)]),
    raw_bytes([(0.0, 1.0), (0.0, 1.0)]),
    raw_bytes([(0.0, 1.0), (1e-12, float("nan"))]),
    b"not a rawfile",
])
def test_bad_raw_fails(tmp_path, data):
    (tmp_path / "eye.raw").write_bytes(data)
    with pytest.raises(longeye.LongEyeError):
        longeye.read_raw(tmp_path / "eye.raw", ["vd"])


# The record tool

def model_run(folder, onoise_mv):
    return records.ModelRun("tt", "0", "signoff sim", folder, {"onoise_model_mv": onoise_mv}, 6, [], "")


def test_output_noise_must_match_the_bench(tmp_path):
    shutil.copy(CASES / "records_noise.txt", tmp_path / "model_va_noise.txt")
    freq, density = noise.read_density(tmp_path / "model_va_noise.txt", 3)
    whole = noise.band_rms(freq, density, (freq[0], freq[-1])) * 1e3
    found, _ = records.output_noise(model_run(tmp_path, whole), "model_va_noise.txt")
    assert np.array_equal(found, freq)
    with pytest.raises(records.RecordError):
        records.output_noise(model_run(tmp_path, 1.01 * whole), "model_va_noise.txt")


def test_garbled_model_noise_fails(tmp_path):
    shutil.copy(CASES / "records_noise_text.txt", tmp_path / "model_va_noise.txt")
    with pytest.raises(noise.NoiseError):
        records.output_noise(model_run(tmp_path, 1.0), "model_va_noise.txt")
    with pytest.raises(noise.NoiseError):
        records.output_noise(model_run(tmp_path / "absent", 1.0), "model_va_noise.txt")


@pytest.mark.parametrize("deck", [
    "* broken\nV1 a 0 dc 1\nR1 a 0 nonsense\n.control\nset num_threads=1\nop\necho \"r_done = 1\"\n.endc\n.end\n",
    "* unfinished\nV1 a 0 dc 1\nR1 a 0 1k\n.control\nset num_threads=1\nop\n.endc\n.end\n",
])
def test_failed_ngspice_run_fails(tmp_path, deck):
    with pytest.raises(records.RecordError):
        records.run_ngspice(tmp_path / "run", deck)


def test_finished_ngspice_run_passes(tmp_path):
    deck = "* fine\nV1 a 0 dc 1\nR1 a 0 1k\n.control\nset num_threads=1\nop\necho \"r_done = 1\"\n.endc\n.end\n"
    assert records.run_ngspice(tmp_path / "run", deck) >= 0


def test_each_target_rewrites_its_own_section(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "DOC", tmp_path / "records.md")
    records.write_section("eye-long", ["## Long eyes", "", "first eyes"])
    records.write_section("ber", ["## Bit-error estimate", "", "first estimate"])
    records.write_section("eye-long", ["## Long eyes", "", "second eyes"])
    text = (tmp_path / "records.md").read_text()
    assert "generated by tools/records.py" in "\n".join(text.splitlines()[:3])
    assert "second eyes" in text and "first eyes" not in text
    assert "first estimate" in text
    assert text.index("second eyes") < text.index("first estimate")


def test_a_section_not_run_says_so(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "DOC", tmp_path / "records.md")
    records.write_section("ber", ["## Bit-error estimate", "", "estimate"])
    assert "Not run yet. Run `make eye-long`." in (tmp_path / "records.md").read_text()


def test_stalled_ngspice_run_is_stopped(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "ngspice"
    fake.write_text("#!/bin/sh\nfor i in $(seq 1 80); do printf ' Reference value :  4.63500e-06\\r'; done\n"
                    "exec sleep 30\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    monkeypatch.setattr(records, "STALL_REPORTS", 50)
    with pytest.raises(records.RecordError, match="stalled"):
        records.run_ngspice(tmp_path / "run", "* stalled\n.end\n")


# The long-eye deck

def test_photocurrent_starts_at_the_average():
    bits = longeye.prbs(7, 20)
    tables = records.photocurrent(bits, 50e-6)
    times = np.concatenate([table_times for table_times, _ in tables])
    microamps = sum(np.interp(times, table_times, values) for table_times, values in tables)
    assert microamps[0] == pytest.approx(50.0)
    first = 50 + (10 if bits[0] else -10)
    assert np.interp(records.EDGE, times, microamps) == pytest.approx(first, abs=1e-6)
    # Every bit after the first keeps the bench pattern's level and timing
    late = records.BIT_PERIOD * (np.arange(1, len(bits)) + 0.5)
    levels = np.interp(late, times, microamps)
    assert levels == pytest.approx(np.where(bits[1:] == 1, 60.0, 40.0))


def test_eye_deck_runs_the_receiver_mode(tmp_path):
    model = records.ModelRun("tt", "50u", "signoff sim", tmp_path, {"code": 8.0}, 6, [],
                             ".temp 27\n.param vdd=1.8\n.param iavg=50u\n")
    bits = longeye.prbs(7, 254)
    text = records.eye_deck(model, "prbs7", bits, 127 * records.BIT_PERIOD, None)
    lines = text.splitlines()
    assert ".param loop=1" in lines and ".param code=8" in lines and ".param iavg=5e-05" in lines
    assert "GPD vdd pda pdv 0 1e-6" in lines
    assert lines.index(".param loop=1") < lines.index(f".include {ROOT / 'benches' / 'fixture.spice'}")
    assert ".param iavg=50u" not in lines


# Figures of a signoff line that signoff shortened

SHORTENED = ("model tt: code=8, tz_error_db=0.10466 and 2 more\n"
             "row model, met: 0.104656 dB (at most 0.5) at tt\n"
             "Not a sign-off. Configured netlists; runs in build/x/spec\n")


def command_log(folder, values):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["# trim at 27 C"] + [f"{name} = {value}" for name, value in values.items()] + ["# 6 ngspice runs"]
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    return folder


def test_full_line_is_read():
    output = SHORTENED.replace(" and 2 more", ", fc_loop_khz=18.959")
    assert runs.figures(output, "model", "tt") == {"code": 8, "tz_error_db": 0.10466, "fc_loop_khz": 18.959}


def test_shortened_line_is_read_from_the_log(tmp_path):
    logged = {"code": 8, "tz_error_db": 0.104656, "fc_loop_khz": 18.9588, "pin_error_db": 0.0527}
    found = runs.figures(SHORTENED, "model", "tt", folder=command_log(tmp_path, logged))
    assert found == logged


@pytest.mark.parametrize("logged", [
    {"code": 8, "tz_error_db": 0.104656, "fc_loop_khz": 18.9588},
    {"code": 8, "tz_error_db": 0.2, "fc_loop_khz": 18.9588, "pin_error_db": 0.0527},
    {"code": 9, "tz_error_db": 0.104656, "fc_loop_khz": 18.9588, "pin_error_db": 0.0527},
])
def test_shortened_line_must_match_the_log(tmp_path, logged):
    with pytest.raises(runs.RunError):
        runs.figures(SHORTENED, "model", "tt", folder=command_log(tmp_path, logged))


def test_shortened_line_needs_a_folder(tmp_path):
    with pytest.raises(runs.RunError):
        runs.figures(SHORTENED, "model", "tt")
    with pytest.raises(runs.RunError):
        runs.figures(SHORTENED, "model", "tt", folder=tmp_path / "absent")


def test_crossings_read_the_op_benchs_saturation_lines():
    lines = ["# code 13, -40 uA: out of saturation: none", "# code 15, 0 uA: out of saturation: xpa.xmt1 -0.040 V",
             "# code 8, 0 uA: tightest bias device xbias.xmg at 0.074 V"]
    results = {("x", "op"): (None, {"": ({}, lines)})}
    assert crossings.out_of_saturation(["x"], results) == [("x", 15, 0.0, "xpa.xmt1 -0.040 V")]
    with pytest.raises(crossings.RunFailed, match="no saturation line"):
        crossings.out_of_saturation(["x"], {("x", "op"): (None, {"": ({}, lines[2:])})})
