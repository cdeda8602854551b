import subprocess
import sys

import pytest

from erta import corners
from erta.kit import Kit, KitError


def test_wrong_kit_name_is_refused():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_missing_kit_file(tmp_path):
    with pytest.raises(KitError, match="missing"):
        Kit(pdk_root=tmp_path)


def test_unknown_cell_and_corner():
    kit = Kit()
    corner = corners.corner("slow_1p08V_125C")
    with pytest.raises(KitError, match="sg13g2_nocell_1"):
        kit.cell(corner, "sg13g2_nocell_1")
    with pytest.raises(KitError, match="sg13g2_nocell_1"):
        kit.subckt("sg13g2_nocell_1")
    with pytest.raises(corners.CornerError, match="slow_9V_125C"):
        corners.corner("slow_9V_125C")


def test_garbled_corner_table(tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text("[slow]\nsection = \"mos_xx\"\nvdd = 1\ntemperature = 1\nlibrary = \"a.lib\"\n")
    with pytest.raises(corners.CornerError, match="mos_xx"):
        corners.load(path)
    path.write_text("[slow\n")
    with pytest.raises(corners.CornerError):
        corners.load(path)


def test_header_and_cell_from_the_shipped_library():
    kit = Kit()
    corner = corners.corner("slow_1p08V_125C")
    header = kit.header(corner)
    assert header.thresholds["slew_lower_threshold_pct_rise"] == 0.2
    assert header.thresholds["slew_upper_threshold_pct_fall"] == 0.8
    assert header.slew_derate == 1.0
    info = kit.cell(corner, "sg13g2_buf_8")
    assert info.loads[-1] == 2.4 and len(info.slews) == 7
    assert kit.subckt_ports("sg13g2_o21ai_1") == ["Y", "A1", "A2", "B1", "VDD", "VSS"]


@pytest.mark.parametrize("arguments, message", [
    (["--kit", "nokit", "--corner", "slow_1p08V_125C", "--cells", "sg13g2_inv_1"], "nokit"),
    (["--corner", "slow_9V_125C", "--cells", "sg13g2_inv_1"], "slow_9V_125C"),
    (["--corner", "slow_1p08V_125C", "--cells", "sg13g2_nocell_1"], "sg13g2_nocell_1"),
])
def test_command_refuses_bad_input_and_writes_nothing(tmp_path, arguments, message):
    build = tmp_path / "build"
    done = subprocess.run([sys.executable, "-m", "erta.cli", "characterise", "--build", str(build), *arguments],
                          capture_output=True, text=True)
    assert done.returncode == 2
    assert message in done.stderr
    assert not (build / "lib").exists()


def test_command_with_missing_kit_file(tmp_path):
    build = tmp_path / "build"
    done = subprocess.run([sys.executable, "-m", "erta.cli", "characterise", "--build", str(build),
                           "--corner", "slow_1p08V_125C", "--cells", "sg13g2_inv_1"],
                          capture_output=True, text=True, env={"PDK_ROOT": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 2
    assert "missing" in done.stderr
    assert not (build / "lib").exists()
