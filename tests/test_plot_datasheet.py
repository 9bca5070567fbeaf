# ==============================================================================
# test_plot_datasheet.py : datasheet plot readers and their failures
# ==============================================================================

import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import plot_datasheet as plots  # noqa: E402

CASES = ROOT / "tests" / "cases" / "plot_datasheet"


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# 60 dB at 10 Hz and 40 dB at 1 kHz: 100 Hz is halfway in log frequency, so
# 50 dB. A linear interpolation in frequency would give 59.8 dB.

def test_psrr_at_100_hz():
    columns = plots.read_columns(CASES / "psrr_sweep.txt", ["frequency", "psrr_curve"], least=3)
    assert plots.value_at(columns["frequency"], columns["psrr_curve"], 100.0) == pytest.approx(50.0)
    assert plots.value_at(columns["frequency"], columns["psrr_curve"], 1e4) == pytest.approx(30.0)


def test_psrr_outside_the_sweep_fails():
    with pytest.raises(plots.PlotError):
        plots.value_at([10.0, 1e3], [60.0, 40.0], 1.0)


def test_unity_gain_crossing():
    frequency = [1e3, 1e4, 1e5, 1e6]
    assert plots.first_fall_through(frequency, [40.0, 20.0, -20.0, -40.0], 0.0) == pytest.approx(
        math.sqrt(1e4 * 1e5))
    assert plots.first_fall_through(frequency, [-40.0, -20.0, 20.0, 40.0], 0.0) is None


def test_tempco_log():
    log = CASES / "tempco_run.log"
    temps, vrefs = plots.read_points(log, "temp", 3)
    assert temps == [-40.0, 27.0, 125.0]
    assert vrefs == [1.1925, 1.2003, 1.1962]
    assert plots.read_trimmed_code(log) == 17
    assert plots.read_figure(log, "tc_ppm") == pytest.approx(39.515)


def test_model_samples():
    columns = plots.read_columns(CASES / "model_samples.csv", ["sample", "error_mv", "tc_ppm"], least=3)
    assert columns["error_mv"] == [-0.8, 1.1, 0.2]
    assert columns["tc_ppm"] == [27.5, 31.0, 29.4]


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["psrr_garbled.txt", "psrr_short_row.txt", "missing.txt"])
def test_bad_sweep_fails(case):
    with pytest.raises((plots.PlotError, OSError)):
        plots.read_columns(CASES / case, ["frequency", "psrr_curve"], least=2)


def test_too_few_rows_fail():
    with pytest.raises(plots.PlotError):
        plots.read_columns(CASES / "psrr_sweep.txt", ["frequency", "psrr_curve"], least=10)


def test_model_without_tc_column_fails():
    with pytest.raises(plots.PlotError):
        plots.read_columns(CASES / "model_samples_no_tc.csv", ["sample", "error_mv", "tc_ppm"], least=3)


@pytest.mark.parametrize("case, word", [("tempco_falling.log", "temp"), ("codes_stopped.log", "code")])
def test_bad_log_fails(case, word):
    with pytest.raises(plots.PlotError):
        plots.read_points(CASES / case, word, 3)


# ------------------------------------------------------------------------------
# Whole build folder
# ------------------------------------------------------------------------------
# The build is assembled from the cases and from short synthetic curves.

def write_curve(path, names, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def build(tmp_path):
    spec = tmp_path / "build" / "spec"
    sweep = [10 ** (k / 4) for k in range(29)]
    for corner in plots.CORNERS:
        (spec / "tempco" / corner).mkdir(parents=True)
        temps = [-40, -25, -10, 5, 20, 27, 35, 50, 65, 80, 95, 110, 125]
        log = ["trimmed to code 16 error 0.5 mV"]
        log += [f"temp {t} vref {1.2 - 1e-7 * (t - 42) ** 2:.6f}" for t in temps]
        log += ["tc_ppm = 2.5e+01"]
        (spec / "tempco" / corner / "run.log").write_text("\n".join(log) + "\n")
        (spec / "codes" / corner).mkdir(parents=True)
        codes = [f"code {k} vref {1.136 + 0.004 * k:.5f}" for k in range(32)]
        (spec / "codes" / corner / "run.log").write_text("\n".join(codes) + "\n")
        write_curve(spec / "psrr" / f"{corner}_vdd_1.62" / "psrr.txt", ["frequency", "psrr_curve"],
                    [(f, 70 - 10 * math.log10(f)) for f in sweep])
        write_curve(spec / "loop" / corner / "loop_gain.txt", ["frequency", "gain_db", "phase_deg"],
                    [(f, 80 - 20 * math.log10(f), -90 - 10 * math.log10(f)) for f in sweep])
    times = [k * 1e-6 for k in range(200)]
    for bench, name in [("ramp_fast", "power_up.txt"), ("ramp_slow", "power_up.txt"),
                        ("dip", "dip_1u.txt"), ("dip", "dip_50u.txt")]:
        write_curve(spec / bench / "tt" / name, ["time", "v(vdd)", "v(vref)"],
                    [(t, min(1.8, t * 1e6), min(1.2, t * 5e5)) for t in times])
    write_curve(spec / "noise" / "tt" / "noise_density.txt", ["frequency", "onoise_spectrum"],
                [(f, 1e-6 / math.sqrt(f)) for f in sweep])
    return tmp_path / "build"


def test_every_plot_but_the_model(tmp_path):
    folder = build(tmp_path)
    output = tmp_path / "doc"
    assert plots.main(["--build", str(folder), "--output", str(output), "--without-model"]) == 0
    names = sorted(path.name for path in output.glob("*.png"))
    assert names == ["loop_gain.png", "noise_density.png", "psrr.png", "startup.png",
                     "vref_code.png", "vref_temperature.png"]
    assert all(path.stat().st_size < 120_000 for path in output.glob("*.png"))


def test_model_missing_fails_and_draws_nothing(tmp_path):
    folder = build(tmp_path)
    output = tmp_path / "doc"
    assert plots.main(["--build", str(folder), "--output", str(output)]) == 1
    assert not list(output.glob("*.png"))


def test_model_histogram(tmp_path):
    folder = build(tmp_path)
    samples = folder / "spec" / "model" / "tt" / "model_samples.csv"
    samples.parent.mkdir(parents=True)
    rows = [f"{k},{(k % 41 - 20) * 0.1:.1f},{25 + (k % 17):.1f}" for k in range(1, 1001)]
    samples.write_text("sample,error_mv,tc_ppm\n" + "\n".join(rows) + "\n")
    output = tmp_path / "doc"
    assert plots.main(["--build", str(folder), "--output", str(output)]) == 0
    assert (output / "model_samples.png").is_file()


def test_too_few_model_samples_fail(tmp_path):
    folder = build(tmp_path)
    samples = folder / "spec" / "model" / "tt" / "model_samples.csv"
    samples.parent.mkdir(parents=True)
    shutil.copy(CASES / "model_samples.csv", samples)
    assert plots.main(["--build", str(folder), "--output", str(tmp_path / "doc")]) == 1


def test_garbled_curve_fails_and_draws_nothing(tmp_path):
    folder = build(tmp_path)
    shutil.copy(CASES / "psrr_garbled.txt", folder / "spec" / "psrr" / "slow_cold_vdd_1.62" / "psrr.txt")
    output = tmp_path / "doc"
    assert plots.main(["--build", str(folder), "--output", str(output), "--without-model"]) == 1
    assert not list(output.glob("*.png"))


def test_bench_from_another_folder(tmp_path):
    folder = build(tmp_path)
    other = tmp_path / "sim"
    (other / "spec").mkdir(parents=True)
    shutil.move(str(folder / "spec" / "noise"), str(other / "spec" / "noise"))
    output = tmp_path / "doc"
    assert plots.main(["--build", str(folder), "--output", str(output), "--without-model"]) == 1
    assert plots.main(["--build", str(folder), "--runs", f"noise={other}",
                       "--output", str(output), "--without-model"]) == 0
