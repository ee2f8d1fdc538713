# Bench behaviour on the kit, through signoff

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_band_search_fails_without_tank_kick(tmp_path):
    """With no differential .ic the symmetric tanks stay still, and the search must stop the run."""
    # Copy the sources and netlists, then drop the .ic from the fixture
    for folder in ("benches", "spice", "signoff"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    shutil.copytree(ROOT / "build" / "netlists", tmp_path / "build" / "netlists")
    fixture = tmp_path / "benches" / "fixture.spice"
    text = fixture.read_text()
    assert ".ic v(xdut.ti_p)" in text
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
