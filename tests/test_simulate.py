"""Tests of the model's Verilator build: its key, its store and its failures"""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_simulate", ROOT / "model" / "simulate.py")
simulate = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(simulate)

TOP = """`timescale 1ps/1fs
module tiny_top;
  initial begin
    #5;
    $display("locked = 1");
    $display("lock_time_us = %0.3f", $realtime / 1.0e6);
    $finish;
  end
endmodule
"""


def test_key_follows_the_sources(tmp_path):
    source = tmp_path / "tiny_top.sv"
    source.write_text(TOP)
    paths = simulate.model_sources([source])
    first = simulate.source_key("tiny_top", paths)
    assert simulate.source_key("tiny_top", paths) == first
    assert simulate.source_key("run_top", paths) != first
    source.write_text(TOP.replace("#5", "#6"))
    assert simulate.source_key("tiny_top", paths) != first


def test_missing_source_fails(tmp_path):
    with pytest.raises(simulate.ModelError, match="missing sources"):
        simulate.model_sources([tmp_path / "none.sv"])


def test_compile_once_then_run(tmp_path):
    source = tmp_path / "tiny_top.sv"
    source.write_text(TOP)
    binary = simulate.compile("tiny_top", [source], store=tmp_path / "store")
    assert binary.is_file()
    stamp = binary.stat().st_mtime_ns
    assert simulate.compile("tiny_top", [source], store=tmp_path / "store") == binary
    assert binary.stat().st_mtime_ns == stamp
    (tmp_path / "params.txt").write_text("")
    results = simulate.run(binary, tmp_path / "params.txt", expected=("locked",))
    assert results == {"locked": 1, "lock_time_us": 0.0}


def test_garbled_source_fails_and_leaves_nothing(tmp_path):
    source = tmp_path / "tiny_top.sv"
    source.write_text(TOP.replace("$finish;", "$finish"))
    with pytest.raises(simulate.ModelError, match="verilator failed"):
        simulate.compile("tiny_top", [source], store=tmp_path / "store")
    assert not [path for path in (tmp_path / "store").iterdir() if path.is_dir()]


def test_missing_binary_fails(tmp_path):
    (tmp_path / "params.txt").write_text("")
    with pytest.raises(simulate.ModelError, match="can't run"):
        simulate.run(tmp_path / "Vnone", tmp_path / "params.txt", expected=())
