# Block bench tests

import pytest

from aucbidi import block_bench, fit


def fake_tap_run(text):
    def run(folder, header, netlist):
        (folder / "echo_tap").mkdir(parents=True)
        (folder / "echo_tap" / "echo_tap.log").write_text(text)
    return run


TAP_LOG = ("step_mv = 1.5734\nstart_ui = 2.5932\nwidth_ui = 0.96294\nlinearity_mv = 0.54914\n"
           "zero_code_mv = 0.69457\npower_uw = 27.957\necho_tap_done\n")


def test_echo_tap_figures_come_from_the_fit_run(tmp_path, monkeypatch):
    monkeypatch.setattr(fit, "tap_run", fake_tap_run(TAP_LOG))
    figures = block_bench.run("echo_tap", tmp_path / "h", tmp_path / "n", tmp_path)
    assert figures["step_mv"] == pytest.approx(1.5734)
    assert figures["start_ui"] == pytest.approx(2.5932)


def test_echo_tap_without_a_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(fit, "tap_run", fake_tap_run(TAP_LOG.replace("width_ui = 0.96294\n", "")))
    with pytest.raises(block_bench.BlockError, match="width_ui"):
        block_bench.run("echo_tap", tmp_path / "h", tmp_path / "n", tmp_path)


def test_other_blocks_need_their_figures(tmp_path, monkeypatch):
    asked = {}

    def figures(folder, name, header, netlist, needed):
        asked[name] = needed
        return {"delay_ps": 7.4}

    monkeypatch.setattr(fit, "block_figures", figures)
    assert block_bench.run("clock_buffer", tmp_path, tmp_path, tmp_path) == {"delay_ps": 7.4}
    assert "duty_error_ps" in asked["clock_buffer"]


def test_main_fails_outside_signoff_and_on_an_unknown_block(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert block_bench.main(["tx_mux2"]) == 1
    assert "not set" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        block_bench.main(["driver"])
