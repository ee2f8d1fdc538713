# Phase-noise estimate from the noise bench log and the model fit

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "phase_noise.py"

# 300 K, F = 0.6 (1 + 2/3) = 1, P = 1 V^2 / (2 x 500 ohm) = 1 mW, f0 / (2 Q df) = 2.5 GHz / 25 MHz = 100,
# so L = 10 log10(2 x 1.380649e-23 x 300 / 1e-3 x 1e4) = 10 log10(8.283894e-14)
FREE_RUNNING_DBC = -130.8177
HALF_DB = -3.0103

LOG = """\
Circuit: * run at tt, 1.8 v, 27 c
No. of Data Rows : 1
band = 1
temp_c = 26.85
idle_supply_ua = 0.0003
tank_rp_ohm         =  5.000000e+02 at=  2.500000e+09
f_low               =  2.400000e+09
tank_f_ghz = 2.5
tank_rp_ohm = 500
tank_q = 12.5
tank_noise_nv = 2.229
tank_noise_factor = 0.6
ngspice-45 done
"""

# One-sided lock range of 1 MHz at the output on the smaller side, the other side wider
FIT = {"corner": "tt_27C_1v80", "band": 1, "lock": {"i": [5e-4, 4e-4], "q": [5e-4, 4e-4]},
       "f0": {"i": {"16": 2.5e9}, "q": {"16": 2.5e9}}}


def write_case(tmp_path, log=LOG, fit=None):
    run_log = tmp_path / "run.log"
    fit_json = tmp_path / "fit.json"
    run_log.write_text(log)
    fit_json.write_text(fit if isinstance(fit, str) else json.dumps(fit or FIT))
    return run_log, fit_json


def run_script(run_log, fit_json, *options):
    print(f"phase_noise.py {run_log.name} {fit_json.name} {' '.join(options)}", flush=True)
    return subprocess.run([sys.executable, str(SCRIPT), str(run_log), str(fit_json), *options],
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}


def test_leeson_known_answer(tmp_path):
    values = figures(run_script(*write_case(tmp_path), "--swing-mv", "1000"))
    assert values["noise_factor"] == pytest.approx(1.0)
    assert values["tank_power_uw"] == pytest.approx(1000.0)
    assert values["free_running_dbc_1mhz"] == pytest.approx(FREE_RUNNING_DBC, abs=0.01)


def test_default_swing(tmp_path):
    """550 mV instead of 1 V lowers P by 5.19 dB and raises L by as much."""
    values = figures(run_script(*write_case(tmp_path)))
    assert values["swing_mv"] == 550
    assert values["free_running_dbc_1mhz"] == pytest.approx(FREE_RUNNING_DBC + 5.1927, abs=0.01)


def test_suppression_at_lock_edge(tmp_path):
    values = figures(run_script(*write_case(tmp_path), "--swing-mv", "1000"))
    assert values["lock_range_mhz"] == pytest.approx(1.0)
    assert values["suppression_db_1mhz"] == pytest.approx(HALF_DB, abs=0.01)
    assert values["locked_added_dbc_1mhz"] == pytest.approx(FREE_RUNNING_DBC + HALF_DB, abs=0.01)
    assert "locked_dbc_1mhz" not in values


def test_carrier_transferred(tmp_path):
    """-140 dBc/Hz at the carrier reaches the output as -146.02, beside the divider's -133.83."""
    values = figures(run_script(*write_case(tmp_path), "--swing-mv", "1000", "--carrier-dbc", "-140"))
    assert values["carrier_transferred_dbc_1mhz"] == pytest.approx(-146.0206, abs=0.01)
    assert values["locked_dbc_1mhz"] == pytest.approx(-133.5734, abs=0.01)


@pytest.mark.parametrize("case, message", [
    ("missing", "no tank_q"),
    ("garbled", "not a number"),
    ("empty", "not a number"),
    ("cut", "no tank_noise_factor"),
])
def test_bad_log_fails(tmp_path, case, message):
    log = {
        "missing": LOG.replace("tank_q = 12.5\n", ""),
        "garbled": LOG.replace("tank_q = 12.5", "tank_q = 12.5.1"),
        "empty": LOG.replace("tank_q = 12.5", "tank_q = "),
        "cut": LOG[:LOG.index("tank_noise_factor")],
    }[case]
    result = run_script(*write_case(tmp_path, log=log))
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_files_fail(tmp_path):
    run_log, fit_json = write_case(tmp_path)
    fit_json.unlink()
    result = run_script(run_log, fit_json)
    assert result.returncode != 0 and "cannot read the model fit" in result.stderr

    run_log.unlink()
    result = run_script(run_log, fit_json)
    assert result.returncode != 0 and "cannot read the noise bench log" in result.stderr


def test_truncated_fit_fails(tmp_path):
    text = json.dumps(FIT)
    result = run_script(*write_case(tmp_path, fit=text[:len(text) // 2]))
    assert result.returncode != 0 and "not complete JSON" in result.stderr


def test_band_mismatch_fails(tmp_path):
    result = run_script(*write_case(tmp_path, fit=dict(FIT, band=2)))
    assert result.returncode != 0 and "band" in result.stderr
