# Bench behaviour on the kit

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import kit_deck  # noqa: E402


def test_band_search_fails_without_tank_kick(tmp_path):
    """With no differential .ic the symmetric tanks stay still, and the search must stop the run."""
    # Copy the benches and drop the .ic from the fixture
    shutil.copytree(ROOT / "benches", tmp_path / "benches")
    shutil.copytree(ROOT / "spice", tmp_path / "spice")
    fixture = tmp_path / "benches" / "fixture.spice"
    text = fixture.read_text()
    assert ".ic v(xdut.ti_p)" in text
    fixture.write_text(text[:text.index(".ic v(xdut.ti_p)")])

    # Run the quadrature deck at the typical corner
    print("running the quadrature deck without the tank kick", flush=True)
    with pytest.raises(RuntimeError, match="band search failed"):
        kit_deck.run(tmp_path / "benches" / "quadrature.sp", kit_deck.corner("tt_27C_1v80"),
                     {}, tmp_path / "run")
