# Model bench tests

import pytest

from aucbidi import model_bench


def test_parse_figures_reads_numbers_and_hex():
    text = ("tb_model: run echo\ncalibration_us = 7.250\nstatus_a = 0x0000101c\nbits_each_way = 812344\n"
            "- V e r i l a t i o n   R e p o r t: Verilator 5.046\nsim_us = 1.5e1\n")
    figures = model_bench.parse_figures(text, "log")
    assert figures == {"calibration_us": 7.25, "status_a": 0x101C, "bits_each_way": 812344, "sim_us": 15.0}


def test_parse_figures_rejects_a_garbled_value():
    with pytest.raises(model_bench.ModelError):
        model_bench.parse_figures("calibration_us = 7.2.5\n", "log")
    with pytest.raises(model_bench.ModelError):
        model_bench.parse_figures("bit_errors = nan\n", "log")


def test_codes_of_needs_every_code():
    figures = {"code_a0": 17, "trim_a_a0": -3, "trim_b_a0": 4, "trim_d_a": 12, "tap_code_a0": -2,
               "clock_code_a": 18}
    assert model_bench.codes_of(figures, "run") == {"replica_code": 17, "trim_a": -3, "trim_b": 4,
                                                    "detect_trim": 12, "tap_code": -2, "clock_code": 18}
    del figures["tap_code_a0"]
    with pytest.raises(model_bench.ModelError, match="tap_code_a0"):
        model_bench.codes_of(figures, "run")


def test_missing_testbench_fails(tmp_path):
    (tmp_path / "model").mkdir()
    with pytest.raises(model_bench.ModelError):
        model_bench.sources(tmp_path)
    (tmp_path / "model/files.f").write_text("--timescale 1ps/1fs\nmodel/absent.sv\n")
    with pytest.raises(model_bench.ModelError, match="absent.sv"):
        model_bench.sources(tmp_path)
