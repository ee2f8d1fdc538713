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
xbuf_i ti_p ti_n vtail vdd vss cml_buffer
xbuf_q tq_p tq_n vtail vdd vss cml_buffer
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
.subckt cml_buffer in_p in_n vtail vdd vss
XM1 dn in_p src vss {NFET} L=0.15 W=40 nf=4
XM2 dp in_n src vss {NFET} L=0.15 W=40 nf=4
XMT1 src vtail vss vss {NFET} L=0.5 W=100 nf=10
XMT2 src vtail vss vss {NFET} L=0.5 W=100 nf=10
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
.subckt cml_buffer in_p in_n vtail vdd vss
XM1 dn in_p src vss {NFET} L=0.15 W=40 nf=4
XM2 src in_n dp vss {NFET} L=0.15 W=40 nf=4
XMT1 src vtail vss vss {NFET} L=0.5 W=100 nf=10
.ends
"""

PAIRS = [f"m.xdut.{buffer}.{device}.m{NFET}" for buffer in ("xbuf_i", "xbuf_q") for device in ("xm1", "xm2")]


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

    # Tail mirrors and cascodes of both cores and both buffers, not the bias diode
    probed = [line for line in lines if line.startswith("let tail_margins[")]
    assert len(probed) == 10
    assert any("abs(@m.xdut.xdividers.xq.xmt2.msky130_fd_pr__nfet_01v8[vds])" in line for line in probed)
    assert any("@m.xdut.xbuf_q.xmt2.msky130_fd_pr__nfet_01v8[vdsat]" in line for line in probed)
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

    # A pair device named source first still reads drain above source
    probe = (tmp_path / "pair_probe.ctl").read_text()
    assert f"let pair_1 = -@{PAIRS[1]}[vds] - @{PAIRS[1]}[vdsat]" in probe
    assert f"let pair_0 = @{PAIRS[0]}[vds] - @{PAIRS[0]}[vdsat]" in probe


def pair_names(tmp_path):
    lines = (tmp_path / "pair_save.ctl").read_text().splitlines()
    assert lines[0] == "*ng_script"
    words = next(line for line in lines if line.startswith("set pair_vectors = (")).split()[4:-1]
    assert words[1::2] == [word.replace("[vds]", "[vdsat]") for word in words[0::2]]
    return [word[1:-len("[vds]")] for word in words[0::2]]


def test_pair_names(tmp_path):
    result = run_folder(tmp_path, SCHEMATIC)
    assert result.returncode == 0, result.stderr

    # Both buffers' pairs, and no device below a cascode
    assert pair_names(tmp_path) == PAIRS
    probe = (tmp_path / "pair_probe.ctl").read_text()
    assert "xq1" not in probe and "xmc" not in probe

    # Every measure is preset and checked, so a missing record cannot print 0
    for index in range(4):
        assert f"let pair_margin_{index} = 1e3" in probe
        assert f"length(pair_{index}) gt 1 & pair_margin_{index} lt 1e3 & pair_triode_{index} ge 0" in probe
    assert probe.index("quit 1") < probe.index('echo "pair_margin_mv = $&pair_margin_mv"')
    assert 'echo "pair_triode_pct = $&pair_triode_pct"' in probe


def test_pair_names_of_project(tmp_path):
    """The project's own top level and cell netlists give exactly the four pair devices."""
    netlists = os.path.join(ROOT, "build", "netlists")
    assert os.path.isdir(netlists), "run make netlists first"

    # Assemble the run folder as signoff does, with the schematic dividers
    def read(*parts):
        with open(os.path.join(*parts), encoding="ascii") as handle:
            return handle.read()
    deck = "".join(read(ROOT, folder, name) for folder, name in
                   (("spice", "coil.spice"), ("spice", "ditphase.spice"), ("benches", "fixture.spice")))
    cells = "".join(read(netlists, f"{name}.spice") for name in ("dividers", "bias", "cml_buffer"))
    result = run_folder(tmp_path, cells, deck)
    assert result.returncode == 0, result.stderr
    assert "4 pair devices" in result.stderr
    assert sorted(pair_names(tmp_path)) == PAIRS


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
    (SCHEMATIC.replace("dn in_p src", "dn in_p vss").replace("dp in_n src", "dp in_n vss"), "no device sits on a tail"),
])
def test_bad_netlist(tmp_path, cells, message):
    for name in ("tail_probe.ctl", "pair_save.ctl", "pair_probe.ctl"):
        (tmp_path / name).write_text("left by an earlier run\n")
    result = run_folder(tmp_path, cells)
    assert result.returncode == 1
    assert message in result.stderr
    for name in ("tail_probe.ctl", "pair_save.ctl", "pair_probe.ctl"):
        assert not (tmp_path / name).exists()


def test_deck_without_dut(tmp_path):
    result = run_folder(tmp_path, SCHEMATIC, DECK.replace("xdut ", "xother "))
    assert result.returncode == 1
    assert "no single instance xdut" in result.stderr
