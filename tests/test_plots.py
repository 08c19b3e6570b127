import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402

RAMP_LOG = """code_row1 = 40    ideal 40.3
code_row2 = 253    ideal 253.6
model_code_row1 = 40
model_code_row2 = 254
code_err_lsb = 0.6
"""


def test_ramp_rows_pairs_each_row_with_its_model_code():
    assert plots.ramp_rows(RAMP_LOG) == [(40.3, 40, 40), (253.6, 253, 254)]


def test_ramp_rows_refuses_a_missing_model_row():
    with pytest.raises(plots.PlotError):
        plots.ramp_rows(RAMP_LOG.replace("model_code_row2 = 254\n", ""))


def test_ramp_rows_refuses_a_log_without_codes():
    with pytest.raises(plots.PlotError):
        plots.ramp_rows("code_err_lsb = 0.6\n")


def test_figure_value_reads_one_printed_figure():
    assert plots.figure_value("noise_bank_uv = 4.2e+01\nnoise_uv = 1.83e+02\n", "noise_uv") == pytest.approx(183.0)


def test_figure_value_refuses_missing_and_repeated_figures():
    with pytest.raises(plots.PlotError):
        plots.figure_value("noise_bank_uv = 42\n", "noise_uv")
    with pytest.raises(plots.PlotError):
        plots.figure_value("noise_uv = 183\nnoise_uv = 190\n", "noise_uv")


def test_figure_value_refuses_a_garbled_number():
    with pytest.raises(ValueError):
        plots.figure_value("noise_uv = 1.8.3\n", "noise_uv")


def test_run_log_takes_the_named_folder_and_fails_without_it(tmp_path):
    # the 27 C run of the gain row sits beside the noise row's 85 C run; the 85 C one is read
    for folder, value in [("tt", 165), ("tt_temp_85", 183)]:
        (tmp_path / "spec" / "noise" / folder).mkdir(parents=True)
        (tmp_path / "spec" / "noise" / folder / "run.log").write_text(f"noise_uv = {value}\n")
    found = plots.run_log(tmp_path, "noise", plots.noise_folder("tt"), "run.log")
    assert plots.figure_value(found.read_text(), "noise_uv") == pytest.approx(183.0)
    with pytest.raises(plots.PlotError):
        plots.run_log(tmp_path, "noise", plots.noise_folder("ff_hot"), "run.log")
    # sample 1 is not taken for sample 10's folder, nor the other way round
    for sample in (1, 10):
        (tmp_path / "spec" / "model" / f"ss_cold_sample_{sample}").mkdir(parents=True)
        (tmp_path / "spec" / "model" / f"ss_cold_sample_{sample}" / "model.log").write_text(f"{sample}\n")
    assert plots.run_log(tmp_path, "model", "ss_cold_sample_10", "model.log").read_text() == "10\n"
    assert plots.run_log(tmp_path, "model", "ss_cold_sample_1", "model.log").read_text() == "1\n"


def test_figure_of_merit_of_a_quantization_limited_converter():
    # without noise the ENOB of a 10-bit converter is 10
    enob, fom = plots.figure_of_merit(102.4, 1e-9)
    assert enob == pytest.approx(10.0, abs=0.01)
    assert fom == pytest.approx(100.0, rel=0.01)


def test_figure_of_merit_with_noise_equal_to_quantization():
    # noise equal to the quantization's rms halves the SNR power, 3 dB or half a bit
    step = 1.0 / 1024
    enob, fom = plots.figure_of_merit(100.0, 1e6 * step / 12 ** 0.5)
    assert enob == pytest.approx(10.0 - 3.0103 / 6.02, abs=0.01)
    assert fom == pytest.approx(100e3 / 2 ** enob, rel=1e-6)


def test_figure_of_merit_refuses_missing_figures():
    with pytest.raises(plots.PlotError):
        plots.figure_of_merit(0.0, 180.0)
    with pytest.raises(plots.PlotError):
        plots.figure_of_merit(80.0, float("nan"))
