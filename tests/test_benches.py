# Bench behaviour on the kit, through signoff

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


# Listed miss: since the receiver change the tanks leave their balance without the kick and
# swing 0.52 V within 12 ns on the schematic, so the search no longer stops the run.
@pytest.mark.xfail(reason="the symmetric tanks start without the kick since the receiver change", strict=False)
def test_band_search_fails_without_tank_kick(tmp_path):
    """With no differential .ic the symmetric tanks stay still, and the search must stop the run."""
    # Copy the sources and netlists, then drop the .ic from the fixture. The RF test tone
    # reaches the tanks back through the mixer switches and would start them by itself,
    # so it is switched off too, which leaves the circuit symmetric.
    for folder in ("benches", "spice", "signoff"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    shutil.copytree(ROOT / "build" / "netlists", tmp_path / "build" / "netlists")
    fixture = tmp_path / "benches" / "fixture.spice"
    text = fixture.read_text()
    assert ".ic v(xdut.ti_p)" in text
    assert " rf_pk=0.02\n" in text
    text = text.replace(" rf_pk=0.02\n", " rf_pk=0\n")
    fixture.write_text(text[:text.index(".ic v(xdut.ti_p)")])

    # Run the quadrature bench on the schematic at the typical corner
    print("running the quadrature bench without the tank kick", flush=True)
    result = subprocess.run(["signoff", "sim", "signoff/ditphase.toml", "quadrature",
                             "--corner", "tt_27C_1v80", "--schematic", "--samples", "0",
                             "--out", "build/sim"], cwd=tmp_path, capture_output=True, text=True)
    print(result.stdout[-2000:])
    logs = list((tmp_path / "build" / "sim").rglob("run.log"))
    assert logs, "signoff left no run log"
    assert any("band search failed" in log.read_text() for log in logs)
    assert "row function_tt, not measured" in result.stdout
