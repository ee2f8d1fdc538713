# Tail probe generator tests

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "post", "devices.py")

NFET = "sky130_fd_pr__nfet_01v8"

DECK = """* bench
.subckt ditphase vdd vss carrier_p carrier_n
xbias vtail vcasc vdd vss bias
xdividers vdd vss carrier_p carrier_n vtail vcasc dividers
xbuf vtail vcasc vdd vss cml_buffer
.ends ditphase
xdut vdd 0 carrier_p carrier_n ditphase
.end
"""

# Hierarchical, as xschem writes it, with a quoted expression holding spaces
SCHEMATIC = f"""
.subckt bias vtail vcasc vdd vss
XMr vtail vtail vss vss {NFET} L=0.5 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
.ends
.subckt dividers vdd vss carrier_p carrier_n vtail vcasc
xi vdd carrier_p carrier_n vtail vcasc vss ilfd
xq vdd carrier_n carrier_p vtail vcasc vss ilfd
.ends
.subckt ilfd vdd inj_p inj_n vtail vcasc vss
XQ1 s inj_p tail vss {NFET} L=0.15 W=15 nf=2
XQ3 sd inj_n tail vss {NFET} L=0.15 W=15 nf=2
XMC tail vcasc mid vss {NFET} L=0.15 W=80 nf=8
XMT1 mid vtail vss vss {NFET} L=0.5 W=100 nf=10
XMT2 mid vtail vss vss {NFET} L=0.5 W=100
+ nf=10
.ends
.subckt cml_buffer vtail vcasc vdd vss
XMC src vcasc mid vss {NFET} L=0.15 W=40 nf=4
XMT1 mid vtail vss vss {NFET} L=0.5 W=100 nf=10
.ends
"""

# Flat dividers, as an extraction writes it
EXTRACTED = f"""
.subckt bias vtail vcasc vdd vss
XMr vtail vtail vss vss {NFET} L=0.5 W=10 nf=1
.ends
.subckt dividers vdd vss carrier_p carrier_n vtail vcasc
X0 xi_mid vtail vss vss {NFET} l=0.5 w=100
X1 xq_mid vtail vss vss {NFET} l=0.5 w=100
X2 xi_tail vcasc xi_mid vss {NFET} l=0.15 w=80
X3 xq_tail vcasc xq_mid vss {NFET} l=0.15 w=80
X4 vss vtail xi_mid vss {NFET} l=0.5 w=100
X5 xi_s carrier_p xi_tail vss {NFET} l=0.15 w=7.5
X6 xi_sd carrier_n xi_tail vss {NFET} l=0.15 w=7.5
X7 xq_tail carrier_n xq_s vss {NFET} l=0.15 w=7.5
X8 xq_sd carrier_p xq_tail vss {NFET} l=0.15 w=7.5
C0 xi_mid vss 1f
.ends
.subckt cml_buffer vtail vcasc vdd vss
XMC src vcasc mid vss {NFET} L=0.15 W=40 nf=4
XMT1 mid vtail vss vss {NFET} L=0.5 W=100 nf=10
.ends
"""


def run_folder(tmp_path, cells, deck=DECK):
    (tmp_path / "run.sp").write_text(deck)
    if cells is not None:
        (tmp_path / "cells.spice").write_text(cells)
    return subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True, timeout=30)


def probe_lines(tmp_path):
    return (tmp_path / "tail_probe.ctl").read_text().splitlines()


def test_schematic_names(tmp_path):
    result = run_folder(tmp_path, SCHEMATIC)
    assert result.returncode == 0, result.stderr
    lines = probe_lines(tmp_path)
    assert lines[0] == "*ng_script"

    # Tail mirrors and cascodes of both cores and the buffer, not the bias diode
    probed = [line for line in lines if line.startswith("let tail_margins[")]
    assert len(probed) == 8
    assert any("abs(@m.xdut.xdividers.xq.xmt2.msky130_fd_pr__nfet_01v8[vds])" in line for line in probed)
    assert any("@m.xdut.xbuf.xmc.msky130_fd_pr__nfet_01v8[vdsat]" in line for line in probed)
    assert not any("xbias" in line or "xq1" in line for line in lines)

    # Each core's tail current sums its own mirror devices only
    current = next(line for line in lines if line.startswith("let tail_xi_ma"))
    assert current.count("[id]") == 2
    assert "xdut.xdividers.xi.xmt1" in current and "xdut.xdividers.xi.xmt2" in current

    # Quad drain nodes by their hierarchical names
    quad = (tmp_path / "quad_probe.ctl").read_text()
    assert "let drain_xq = v(xdut.xdividers.xq.s) - v(xdut.xdividers.xq.sd)" in quad


def test_extracted_names(tmp_path):
    result = run_folder(tmp_path, EXTRACTED)
    assert result.returncode == 0, result.stderr
    lines = probe_lines(tmp_path)

    # X4 has its drain and source named the other way round, and still counts

    current_i = next(line for line in lines if line.startswith("let tail_xi_ma"))
    current_q = next(line for line in lines if line.startswith("let tail_xq_ma"))
    assert "@m.xdut.xdividers.x0.m" in current_i and "@m.xdut.xdividers.x4.m" in current_i
    assert current_q.count("[id]") == 1 and "@m.xdut.xdividers.x1.m" in current_q
    assert sum(line.startswith("let tail_margins[") for line in lines) == 7

    # Quad drain nodes by their flat names
    quad = (tmp_path / "quad_probe.ctl").read_text()
    assert "let drain_xi = v(xdut.xdividers.xi_s) - v(xdut.xdividers.xi_sd)" in quad
    assert "let drain_xq = v(xdut.xdividers.xq_s) - v(xdut.xdividers.xq_sd)" in quad


@pytest.mark.parametrize("cells, message", [
    (None, "cannot read"),
    (SCHEMATIC.replace(".ends\n.subckt cml_buffer", ".subckt cml_buffer", 1), "has no .ends"),
    (SCHEMATIC.replace("vtail vss vss", "vbias vss vss").replace("vcasc mid", "vbias mid"), "no device has its gate"),
    (SCHEMATIC.replace("XMT1 mid vtail vss vss", "XMT1 other vtail vss vss").replace("XMT2 mid", "XMT2 other"),
     "has no tail mirror"),
    (SCHEMATIC.replace("xq vdd carrier_n carrier_p vtail vcasc vss ilfd", "xq vdd carrier_n vtail vcasc vss ilfd"),
     "nets for the"),
    (SCHEMATIC.replace(".subckt cml_buffer", ".subckt other_buffer"), "which no netlist defines"),
    (SCHEMATIC.replace("XQ3 sd inj_n", "XQ3 vdd inj_n"), "has no nodes s and sd"),
])
def test_bad_netlist(tmp_path, cells, message):
    (tmp_path / "tail_probe.ctl").write_text("left by an earlier run\n")
    result = run_folder(tmp_path, cells)
    assert result.returncode == 1
    assert message in result.stderr
    assert not (tmp_path / "tail_probe.ctl").exists()


def test_deck_without_dut(tmp_path):
    result = run_folder(tmp_path, SCHEMATIC, DECK.replace("xdut ", "xother "))
    assert result.returncode == 1
    assert "no single instance xdut" in result.stderr
