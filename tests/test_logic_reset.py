import sys
from pathlib import Path

import pytest

RTL = Path(__file__).resolve().parent.parent / "rtl"
sys.path.insert(0, str(RTL))

import logic_bench  # noqa: E402
from pllbench.common import BenchError  # noqa: E402


def test_clean_reset_has_no_unknown_bit(tmp_path):
    assert logic_bench.reset_test(tmp_path) == 0


def test_unreset_band_is_caught(tmp_path):
    source = (RTL / "pll_ctrl.sv").read_text()
    line = "      band           <= 3'd4;\n"
    assert source.count(line) == 1
    design = tmp_path / "pll_ctrl.sv"
    design.write_text(source.replace(line, ""))
    # band[2:0] and the three bits of rdata that read it at address 4
    assert logic_bench.reset_test(tmp_path, design=design) == 6


def test_silent_reset_bench_fails(tmp_path):
    bench = tmp_path / "silent_tb.sv"
    bench.write_text("module silent_tb; initial $finish; endmodule\n")
    with pytest.raises(BenchError, match="no count"):
        logic_bench.reset_test(tmp_path, bench=bench)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="not found"):
        logic_bench.reset_test(tmp_path)
