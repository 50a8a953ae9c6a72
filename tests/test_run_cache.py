# Run cache tests

import subprocess
import threading
import time
from pathlib import Path

import pytest

from aucbidi import fit, lane, model_bench, run_cache


@pytest.fixture
def store(tmp_path, monkeypatch):
    monkeypatch.setenv("AUCBIDI_RUN_CACHE", str(tmp_path / "cache"))
    return tmp_path


def deck(store, netlist_text):
    netlist = store / "cells.spice"
    netlist.write_text(netlist_text)
    return f"* title\n.include {netlist}\nV1 a 0 1\n.end\n"


# Keys

def test_key_follows_the_included_file_not_its_path(store):
    first = deck(store, ".subckt inv a y\n.ends\n")
    same = run_cache.key(first, store)
    (store / "moved").mkdir()
    (store / "moved" / "cells.spice").write_text(".subckt inv a y\n.ends\n")
    moved = first.replace(str(store / "cells.spice"), str(store / "moved" / "cells.spice"))
    assert run_cache.key(moved, store) == same

    # a patched cell changes the key
    changed = deck(store, ".subckt inv a y\nR1 a y 1k\n.ends\n")
    assert run_cache.key(changed, store) != same


def test_key_follows_nested_includes_and_start_lines(store):
    (store / "models.lib").write_text(".model n nmos\n")
    first = deck(store, f".include {store / 'models.lib'}\n")
    before = run_cache.key(first, store)
    (store / "models.lib").write_text(".model n pmos\n")
    assert run_cache.key(first, store) != before
    assert run_cache.key(first, store, extra="set num_threads=2") != run_cache.key(first, store)


def test_key_of_a_missing_include_uses_its_path(store):
    text = "* t\n.include /nonexistent/a.spice\n"
    other = "* t\n.include /nonexistent/b.spice\n"
    assert run_cache.key(text, store) != run_cache.key(other, store)


# Store and fetch

def test_store_then_fetch_copies_every_file(store):
    source = store / "run"
    source.mkdir()
    (source / "a.log").write_text("a_done\n")
    (source / "a.txt").write_text("1 2\n")
    with run_cache.locked("k1") as entry:
        assert not run_cache.fetch(entry, store / "other")
        run_cache.store(entry, source)
    with run_cache.locked("k1") as entry:
        assert run_cache.fetch(entry, store / "other")
    assert (store / "other" / "a.txt").read_text() == "1 2\n"
    assert not (store / "other" / "complete").exists()


def test_half_stored_run_is_not_fetched(store):
    with run_cache.locked("k2") as entry:
        entry.mkdir(parents=True)
        (entry / "a.log").write_text("partial")
        assert not run_cache.fetch(entry, store / "target")


def test_second_caller_waits_for_the_first(store):
    order = []

    def first():
        with run_cache.locked("k3"):
            order.append("first in")
            time.sleep(0.3)
            order.append("first out")

    thread = threading.Thread(target=first)
    thread.start()
    time.sleep(0.1)
    with run_cache.locked("k3"):
        order.append("second in")
    thread.join()
    assert order == ["first in", "first out", "second in"]


# Fit runs through the cache

def test_fit_runs_ngspice_once_for_identical_decks(store, monkeypatch):
    calls = []

    def fake_run(folder, name, text, marker=True, cpu=None):
        calls.append(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.log").write_text(f"x = 1\n{name}_done\n")
        cpu(2.0)
        return f"x = 1\n{name}_done\n"

    monkeypatch.setattr(lane, "run_spice", fake_run)
    fit.CPU_SECONDS.clear()
    fit.REUSED.clear()
    text = deck(store, ".subckt inv a y\n.ends\n")
    first = fit.run_spice(store / "lane" / "fit" / "launch", "launch", text)
    second = fit.run_spice(store / "model" / "fit" / "launch", "launch", text)
    assert first == second
    assert len(calls) == 1
    assert fit.REUSED == {"launch"}
    assert (store / "model" / "fit" / "launch" / "launch.sp").read_text() == text


def test_fit_reruns_a_failed_deck(store, monkeypatch):
    calls = []

    def failing(folder, name, text, marker=True, cpu=None):
        calls.append(folder)
        raise lane.LaneError("ngspice exit 1")

    monkeypatch.setattr(lane, "run_spice", failing)
    text = deck(store, ".subckt inv a y\n.ends\n")
    for _ in range(2):
        with pytest.raises(fit.FitError, match="ngspice exit 1"):
            fit.run_spice(store / "fit" / "launch", "launch", text)
    assert len(calls) == 2


def test_key_leaves_out_comment_lines(store):
    first = deck(store, "* The cells of bench model\n.subckt inv a y\n.ends\n")
    before = run_cache.key(first, store)
    second = deck(store, "* The cells of bench lane\n.subckt inv a y\n.ends\n")
    assert run_cache.key(second, store) == before


# Model builds through the cache

def test_model_build_is_shared_and_follows_the_sources(store, monkeypatch):
    root = store / "project"
    for part in ("model", "rtl"):
        (root / part).mkdir(parents=True)
    (root / "model" / "tb_model.sv").write_text("module tb_model; endmodule\n")
    (root / "rtl" / "logic.sv").write_text("module logic; endmodule\n")
    builds = []

    def fake_verilator(command, cwd=None, **options):
        if command[1] == "--version":
            return subprocess.CompletedProcess(command, 0, stdout="Verilator 5\n")
        builds.append(command)
        objects = Path(command[command.index("--Mdir") + 1])
        objects.mkdir(parents=True, exist_ok=True)
        (objects / "tb_model").write_text(f"binary {len(builds)}")
        return subprocess.CompletedProcess(command, 0, stdout="")

    monkeypatch.setattr(model_bench, "sources", lambda root: [str(root / "rtl" / "logic.sv")])
    monkeypatch.setattr(model_bench, "require_tools", lambda *names: None)
    monkeypatch.setattr(model_bench.subprocess, "run", fake_verilator)
    first = model_bench.build("tb_model", store / "a", root)
    second = model_bench.build("tb_model", store / "b", root)
    assert len(builds) == 1
    assert second.read_text() == first.read_text() == "binary 1"

    # a changed source builds again
    (root / "rtl" / "logic.sv").write_text("module logic; wire a; endmodule\n")
    third = model_bench.build("tb_model", store / "c", root)
    assert len(builds) == 2
    assert third.read_text() == "binary 2"
