import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import tuning  # noqa: E402
from toplevel import BenchError  # noqa: E402

MODELS = "/kit/models"


def header(process, passives, scale):
    lines = [f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
             f".lib {MODELS}/cornerMOShv.lib mos_{process}",
             f".lib {MODELS}/cornerRES.lib res_{passives}",
             f".lib {MODELS}/cornerCAP.lib cap_{passives}",
             f".lib {MODELS}/cornerHBT.lib hbt_{passives}",
             f".lib {MODELS}/cornerDIO.lib dio_{process}",
             ".temp -40", ".param vdd=1.26", f".param wire_scale={scale}"]
    return "\n".join(lines) + "\n"


class Corner:
    def __init__(self, folder, text, name):
        self.folder = folder
        self.header = folder / "header.spice"
        self.header.write_text(text)
        self.name = name


@pytest.mark.parametrize("process,own,other,scale", [("ff", "bcs", "wcs", "1.1"), ("ss", "wcs", "bcs", "0.9")])
def test_passives_and_wire_scale_swapped(tmp_path, monkeypatch, process, own, other, scale):
    monkeypatch.setenv("SIGNOFF_PROCESS", process)
    corner = Corner(tmp_path, header(process, own, "0.9" if own == "bcs" else "1.1"), f"{process}_corner")
    variant = tuning.crossed(corner)
    text = variant.header.read_text()
    for part in ("res", "cap", "hbt"):
        assert f"{part}_{other}" in text
        assert f"{part}_{own}" not in text
    assert f"mos_{process}" in text and f"dio_{process}" in text
    assert f".param wire_scale={scale}\n" in text
    assert ".temp -40\n" in text and ".param vdd=1.26\n" in text
    assert variant.name == f"{process}_corner with {other} passives"
    assert variant.settle == tuning.CROSSED_SETTLE
    assert variant.crossing == other
    assert corner.header.read_text() == header(process, own, "0.9" if own == "bcs" else "1.1")


def test_typical_process_has_no_crossing(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    with pytest.raises(BenchError, match="no crossing"):
        tuning.crossed(Corner(tmp_path, header("tt", "typ", "1.0"), "tt"))


@pytest.mark.parametrize("drop", ["cornerCAP.lib", "wire_scale"])
def test_header_without_a_section_fails(tmp_path, monkeypatch, drop):
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    text = "".join(line + "\n" for line in header("ff", "bcs", "0.9").splitlines() if drop not in line)
    with pytest.raises(BenchError, match="not 3 and 1"):
        tuning.crossed(Corner(tmp_path, text, "ff_cold"))
