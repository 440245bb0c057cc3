import os

import pytest

from pllbench import ring
from pllbench.common import BenchError
from pllbench.netlist import read_subcircuits

# a drawn ring's extraction in the shape signoff writes it: flat, renumbered, plain capacitors beside the devices
EXTRACTED = """* extracted
.subckt vco vbp diode_drain vb band0 band1 band2 ring_start outp outn vddr vss
X0 x1n outp vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
+ as=0.87 ad=0.87
C0 x1p vss 4.0f
C1 x1p x1n 0.5f
C2 x1n VSUBS 4.5f
C3 x2p vss 6f
C4 x2n vss 5f
C5 x3p vss 12f
C6 x3n vss 13.5f
C7 outp vss 3f
C8 outn vss 5.0f
C9 vbp vddr 9f
C10 vbp vss 1.5f
.ends
.subckt other a b
C0 x1p vss 100f
.ends
"""


def read(tmp_path, text=EXTRACTED):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return read_subcircuits(path)


def test_wire_is_summed_to_every_net_and_to_vss_apart(tmp_path):
    total, to_vss = ring.wire_capacitance(read(tmp_path))
    assert total["x1p"] == pytest.approx(4.5e-15)
    assert total["x1n"] == pytest.approx(5.0e-15)
    assert to_vss["x1p"] == pytest.approx(4.0e-15)
    assert to_vss["x1n"] == pytest.approx(4.5e-15)
    assert total["vbp"] == pytest.approx(10.5e-15)
    assert to_vss["vbp"] == pytest.approx(1.5e-15)


def test_figures_hold_each_node_to_its_own_estimate(tmp_path):
    figures = ring.wire_figures(read(tmp_path))
    assert figures["x3p_wire_ff"] == pytest.approx(12.0)
    # outp is 2 fF under its 5 fF, x2p 1 fF over, x3n 0.5 fF over its 13 fF
    assert figures["stage_wire_error_most_ff"] == pytest.approx(2.0)
    assert figures["output_balance_ff"] == pytest.approx((3 + 5 - 12 - 13.5) / 2)
    assert figures["vbp_vss_drawn_ff"] == pytest.approx(1.5)
    assert figures["vbp_vss_ff"] == pytest.approx(1.5 + ring.link_estimate("vbp") * 1e15)


def test_worst_node_is_found_in_either_order(tmp_path):
    swapped = EXTRACTED.replace("C3 x2p vss 6f", "C3 x2p vss 5f").replace("C7 outp vss 3f", "C7 outp vss 8f")
    assert ring.wire_figures(read(tmp_path, swapped))["stage_wire_error_most_ff"] == pytest.approx(3.0)


def test_a_node_without_wire_fails(tmp_path):
    with pytest.raises(BenchError, match="no wire on x2n"):
        ring.wire_figures(read(tmp_path, EXTRACTED.replace("C4 x2n vss 5f\n", "")))


def test_a_garbled_value_fails(tmp_path):
    with pytest.raises(BenchError, match="not a SPICE number"):
        ring.wire_figures(read(tmp_path, EXTRACTED.replace("C4 x2n vss 5f", "C4 x2n vss five")))


def test_a_netlist_without_the_ring_fails(tmp_path):
    with pytest.raises(BenchError, match="no subcircuit vco"):
        ring.wire_figures(read(tmp_path, EXTRACTED.replace(".subckt vco", ".subckt ring")))


def test_neighbours_come_from_the_schematic_only_where_the_netlist_lacks_them(tmp_path):
    files = ring.missing_neighbours(read(tmp_path, ".subckt header sel1 sel2 sel3 vdd vddr vss\n.ends\n.SUBCKT d2s a b c d e\n.ends\n"))
    names = [path.stem for path in files]
    assert names == ["trim_dac", "ring_bias", "divider", "out_driver"]


def test_wire_bench_prints_the_wire_and_runs_no_simulation(tmp_path):
    from test_pll_cli import run
    from stand_ins import fake_ngspice, signoff_environment

    environment = fake_ngspice(tmp_path, "Error: no simulation expected", code=1) | signoff_environment(tmp_path)
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    done = run(["ring-wire"], environment)
    assert done.returncode == 0, done.stderr
    assert "stage_wire_error_most_ff = 2\n" in done.stdout
    assert "vbp_vss_ff = " in done.stdout
    assert "fmax_mhz" not in done.stdout
    assert not (tmp_path / "fmax").exists()


def test_wire_bench_fails_on_a_netlist_without_the_ring(tmp_path):
    from test_pll_cli import run
    from stand_ins import signoff_environment

    environment = {**os.environ, **signoff_environment(tmp_path)}
    done = run(["ring-wire"], environment)
    assert done.returncode == 1
    assert "no subcircuit vco" in done.stderr
    assert "stage_wire" not in done.stdout
