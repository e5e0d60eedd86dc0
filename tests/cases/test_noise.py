import math
from pathlib import Path
import tomllib

import numpy as np
import pytest

from lodegrid_sizer.measure import MeasureError, noise
from lodegrid_sizer.measure.__main__ import main
from test_sfdr import clocked_waves, tone

ROOT = Path(__file__).resolve().parents[2]
COUNT, FUNDAMENTAL = 64, 31
AMPLITUDE = 0.75
# harmonics 2 to 5 of bin 31 in 64 samples: 62 folds to 2, 93 - 64 = 29, 124 - 64 = 60 folds to 4,
# 155 - 128 = 27
HARMONICS = {2: 2, 3: 29, 4: 4, 5: 27}
NAMES = ["time", "v(vout)", "v(clk)", "v(vin)"]
KTC_TEXT = "hold_cap_f = 1.0788E-12\ntemp_k = 300.15\nktc_rms_v = 6.19784E-05\n"


def limit(row, bound):
    with open(ROOT / "signoff" / "track_hold.limits.toml", "rb") as handle:
        specs = tomllib.load(handle)["spec"]
    return next(s[bound] for s in specs if s["name"] == row)


def white(rms, seed=1):
    """Noise of the given rms whose power lies evenly in the bins that the SNR counts, random phases.

    Only the counted bins carry it, so the noise power of the SNR is rms squared exactly.
    """
    rng = np.random.default_rng(seed)
    bins = [k for k in range(1, COUNT // 2 + 1) if k != FUNDAMENTAL and k not in HARMONICS.values()]
    n = np.arange(COUNT)
    total = np.zeros(COUNT)
    for k in bins:
        total += np.cos(2 * np.pi * k * n / COUNT + rng.uniform(0, 2 * np.pi))
    return total * rms / np.sqrt(np.mean(total ** 2))


def sine_with_harmonics(harmonic_dbc=-60.0):
    samples = 1.65 + tone(COUNT, FUNDAMENTAL, AMPLITUDE)
    for order in HARMONICS:
        samples += tone(COUNT, order * FUNDAMENTAL, AMPLITUDE * 10 ** (harmonic_dbc / 20), 0.4 * order)
    return samples


def snr_of(rms):
    return 10 * math.log10(AMPLITUDE ** 2 / 2 / rms ** 2)


# the SNR
def test_harmonic_bins_are_aliased_and_folded():
    assert noise.harmonic_bins(FUNDAMENTAL, COUNT, range(2, 6)) == HARMONICS


def test_bin_powers_add_up_to_the_mean_square():
    samples = sine_with_harmonics() + white(1e-3) + 1e-3 * np.cos(np.pi * np.arange(COUNT))
    assert noise.bin_powers(samples).sum() == pytest.approx(np.mean(samples ** 2), rel=1e-12)


def test_snr_against_hand_calculation():
    # hand: (0.75^2 / 2) / (100 uV)^2 = 2.8125e7, 74.49 dB; the harmonics at -60 dBc do not count
    value, _, harmonics = noise.snr_db(sine_with_harmonics() + white(100e-6), FUNDAMENTAL, range(2, 6))
    assert value == pytest.approx(74.491, abs=0.001)
    assert harmonics == HARMONICS


def test_harmonics_two_to_five_do_not_count_and_the_sixth_does():
    quiet, _, _ = noise.snr_db(1.65 + tone(COUNT, FUNDAMENTAL, AMPLITUDE) + white(100e-6), FUNDAMENTAL,
                               range(2, 6))
    loud, _, _ = noise.snr_db(sine_with_harmonics(-40.0) + white(100e-6), FUNDAMENTAL, range(2, 6))
    assert loud == pytest.approx(quiet, abs=1e-9)
    # the sixth harmonic, 186 - 128 = 58, folds to bin 6, where 1 mV is all the noise there is
    sixth = sine_with_harmonics() + tone(COUNT, 6 * FUNDAMENTAL, 1e-3)
    value, _, _ = noise.snr_db(sixth, FUNDAMENTAL, range(2, 6))
    assert value == pytest.approx(snr_of(1e-3 / math.sqrt(2)), abs=1e-6)


@pytest.mark.parametrize("margin, passes", [(0.1, True), (-0.1, False)])
def test_snr_just_past_and_just_within_the_limit(margin, passes):
    floor = limit("snr", "min")
    rms = AMPLITUDE / math.sqrt(2) * 10 ** (-(floor + margin) / 20)
    value, _, _ = noise.snr_db(sine_with_harmonics() + white(rms), FUNDAMENTAL, range(2, 6))
    assert value == pytest.approx(floor + margin, abs=0.001)
    assert (value >= floor) == passes


def test_gaussian_noise_reads_near_its_rms():
    # The counted bins carry 53/64 of white noise's power, 2/64 in each of 26 bins and 1/64 at
    # Nyquist. With 53 degrees of freedom one draw scatters by 0.8 dB rms, so 3 dB is a wide band.
    rng = np.random.default_rng(7)
    value, _, _ = noise.snr_db(sine_with_harmonics() + rng.normal(0, 100e-6, COUNT), FUNDAMENTAL,
                               range(2, 6))
    assert value == pytest.approx(snr_of(100e-6) - 10 * math.log10(53 / 64), abs=3.0)


def test_wrong_fundamental_bin_is_refused():
    with pytest.raises(MeasureError, match="largest bin"):
        noise.snr_db(sine_with_harmonics() + white(1e-4), 30, range(2, 6))


# the run folder
def waveform(levels, path):
    w = clocked_waves(list(levels))
    rows = np.column_stack([w.time, w["v(vout)"], w["v(clk)"], w["v(vout)"]])
    np.savetxt(path, rows, header=" ".join(NAMES), comments="", fmt="%.12e")
    return path


def run_folder(folder, offsets, ktc=KTC_TEXT):
    """Quiet and noisy runs of 72 held levels, the noisy one moved by offsets in its 64 measured holds."""
    quiet = np.concatenate([np.full(8, 1.65), sine_with_harmonics()])
    waveform(quiet, folder / noise.QUIET)
    waveform(quiet + np.concatenate([np.zeros(8), offsets]), folder / noise.NOISY)
    (folder / noise.KTC).write_text(ktc)
    return folder


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_command_prints_held_noise_against_kt_over_c(tmp_path, capsys):
    offsets = white(50e-6)
    assert main(["noise", "--dir", str(run_folder(tmp_path, offsets))]) == 0
    found = printed(capsys.readouterr().out)
    # hand: 50 uV of held noise against sqrt(kT/C) = 61.978 uV of 1.0788 pF at 300.15 K
    assert found["held_noise_uv"] == pytest.approx(50.0, abs=0.001)
    assert found["ktc_uv"] == pytest.approx(61.978, abs=0.001)
    assert found["noise_ratio"] == pytest.approx(50.0 / 61.9784, abs=1e-4)
    assert found["hold_cap_pf"] == pytest.approx(1.0788, abs=1e-4)
    assert found["snr_db"] == pytest.approx(snr_of(50e-6), abs=0.01)
    assert found["snr_quiet_db"] > 150
    assert (tmp_path / "noise.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_noise_that_never_reached_the_output_fails(tmp_path, capsys):
    assert main(["noise", "--dir", str(run_folder(tmp_path, np.zeros(64)))]) == 1
    assert "did not reach the held output" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    (None, "wrote no kT/C file"),
    ("", "no hold_cap_f"),
    ("hold_cap_f = 1.0788E-12\ntemp_k = 300.15\n", "no ktc_rms_v"),
    ("hold_cap_f = 1.0788E-12\ntemp_k = 300.15\nktc_rms_v = 6.19784E-05\nktc_rms_v = 6.2E-05\n", "twice"),
    ("hold_cap_f = 1.0788E-12\ntemp_k = 300.15\nktc_rms_v 6.19784E-05\n", "not a line"),
    ("hold_cap_f = 1.0788E-12\ntemp_k = 300.15\nktc_rms_v = nan\n", "not a positive number"),
    ("hold_cap_f = 1.0788E-12\ntemp_k = 300.15\nktc_rms_v = 6.19x84E-05\n", "not a number"),
    ("hold_cap_f = -1.0788E-12\ntemp_k = 300.15\nktc_rms_v = 6.19784E-05\n", "not a positive number"),
    ("hold_cap_f = 0\ntemp_k = 300.15\nktc_rms_v = 6.19784E-05\n", "not a positive number"),
    ("hold_cap_f = 1.0788E-12\ntemp_k = 300.15\nktc_rms_v = 6.19784E-05\nseed = 1\n", "unknown name"),
    ("hold_cap_f = 1.0788E-12\ntemp_k = 300.15\nktc_rms_v = 6.19784E-04\n", "sqrt\\(kT/C\\)"),
])
def test_missing_garbled_or_non_positive_kt_over_c_fails(tmp_path, capsys, text, message):
    run_folder(tmp_path, white(50e-6))
    if text is None:
        (tmp_path / noise.KTC).unlink()
    else:
        (tmp_path / noise.KTC).write_text(text)
    with pytest.raises(MeasureError, match=message):
        noise.read_ktc(tmp_path / noise.KTC)
    assert main(["noise", "--dir", str(tmp_path)]) == 1
    assert "noise: error:" in capsys.readouterr().err


@pytest.mark.parametrize("name", [noise.QUIET, noise.NOISY])
@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "cut", "novin"])
def test_missing_empty_and_garbled_output_fails(tmp_path, capsys, name, damage):
    run_folder(tmp_path, white(50e-6))
    path = tmp_path / name
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    elif damage == "garbled":
        path.write_text("\n".join(lines[:40] + ["1e-7 1.0 x 1.0"] + lines[41:]))
    elif damage == "cut":
        path.write_text("\n".join(lines[:len(lines) // 2]))
    else:
        path.write_text("\n".join(" ".join(line.split()[:3]) for line in lines))
    assert main(["noise", "--dir", str(tmp_path)]) == 1
    assert "noise: error:" in capsys.readouterr().err


def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["noise"]) == 1
    assert "no --dir and no SIGNOFF_DIR" in capsys.readouterr().err
