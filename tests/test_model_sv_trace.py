# Training trace reader and plot

import pytest

from aucbidi import plot_training

HEADER = "# time_ns state code tap_code trim_a trim_b flag lane_flag ready\n"
ROWS = "1.000 0 16 0 0 0 0 -1 0\n850.000 6 16 0 1 -1 0 0 0\n1233.000 10 15 -1 0 -4 0 0 0\n2100.000 12 15 -3 0 -4 0 0 1\n"


def test_trace_columns_read_in_order(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(HEADER + ROWS)
    trace = plot_training.read_trace(path)
    assert list(trace["time_ns"]) == [1.0, 850.0, 1233.0, 2100.0]
    assert list(trace["tap_code"]) == [0, 0, -1, -3]
    assert list(trace["trim_b"]) == [0, -1, -4, -4]
    assert list(trace["ready"]) == [0, 0, 0, 1]


def test_plot_names_the_run(tmp_path, capsys):
    path = tmp_path / "trace.txt"
    path.write_text(HEADER + ROWS)
    output = tmp_path / "training.png"
    assert plot_training.main([str(path), "--run", "tb_model +run=bringup_prbs, synthetic parameters",
                               "--output", str(output)]) == 0
    assert output.stat().st_size > 1000
    assert "wrote" in capsys.readouterr().out


@pytest.mark.parametrize("case, text, message", [
    ("missing", None, "no trace file"),
    ("empty", "", "does not start with the header"),
    ("header", "# time state code\n" + ROWS, "does not start with the header"),
    ("short row", HEADER + "1.0 0 16 0 0\n" + ROWS, "5 fields"),
    ("garbled", HEADER + ROWS.replace("850.000", "85x.000"), "line 3"),
    ("backwards", HEADER + ROWS + "5.000 12 15 -3 0 -4 0 0 1\n", "time runs backwards"),
    ("one row", HEADER + "1.000 0 16 0 0 0 0 -1 0\n", "fewer than two rows"),
])
def test_bad_trace_fails(tmp_path, case, text, message):
    path = tmp_path / "trace.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(plot_training.TraceError, match=message):
        plot_training.read_trace(path)
    assert plot_training.main([str(path), "--run", "a run", "--output", str(tmp_path / "out.png")]) == 1
    assert not (tmp_path / "out.png").exists()
