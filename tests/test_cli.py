# ------------------------------------------------------------------------------
# test_cli.py    exit status and messages of the segpump command
# ------------------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

import pytest

ROOT   = pathlib.Path(__file__).parent.parent
SWITCH = ["switch", "--kind", "nfet_g5v0d10v5", "--w", "20", "--l", "0.5", "--fingers", "4", "--ring", "dnw"]
BYPASS = ["pump", "--stages", "3", "--cfly-pf", "10"]


def segpump(arguments, folder):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "segpumpkit", *arguments], cwd=folder,
                          capture_output=True, text=True, env=environment)


def test_switch_writes_three_views(tmp_path):
    result = segpump(SWITCH, tmp_path)
    assert result.returncode == 0, result.stderr
    written = sorted(path.name for path in (tmp_path / "build" / "nswitch").iterdir())
    assert written == ["nswitch.gds", "nswitch.lef", "nswitch.spice"]
    assert result.stdout.startswith("nswitch.area_um2 = ")


def test_pump_writes_the_bypass_block(tmp_path):
    result = segpump([*BYPASS, "--out", "out"], tmp_path)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == ["pump3.spice"]
    lines = (tmp_path / "out" / "pump3.spice").read_text().splitlines()

    for part in ("rail", "shifter", "stage", "decoder", "noc", "cfly", "pump3"):
        headers = [line for line in lines if line.startswith(f".subckt {part} ")]
        assert len(headers) == 1, part
    assert ".subckt pump3 VIN VSS CLK BIT1 BIT2 VHIGH" in lines
    assert ".subckt stage NIN NOUT P1 P2 EN SEL LOWV VHIGH VLOW VCAS FLOOR VIN VSS" in lines

    top = lines[lines.index(".subckt pump3 VIN VSS CLK BIT1 BIT2 VHIGH"):]
    top = top[:top.index(".ends")]
    assert "XRAIL VHIGH VLOW VCAS FLOOR LOWV VIN VSS rail" in top
    assert len([line for line in top if line.startswith("XMB1 VHIGH B1G VIN ")]) == 1
    stages = [line.split()[0] for line in top if line.endswith(" stage")]
    assert stages == ["XS1", "XS2", "XS3"]


@pytest.mark.parametrize("arguments, field", [
    (["mim-array", "--unit-pf", "2.5", "--count", "0", "--out", "out"], "count"),
    (["mim-array", "--unit-pf", "0.001", "--count", "4", "--out", "out"], "unit_pf"),
    (["mim-array", "--unit-pf", "2.5", "--count", "4", "--out", "out", "--kit", "nokit"], "kit"),
    ([*SWITCH[:6], "0.3", *SWITCH[7:], "--out", "out"], "l"),
    ([*SWITCH[:2], "nfet_g5v0d16v0", *SWITCH[3:], "--out", "out"], "kind"),
    ([*SWITCH[:-1], "moat", "--out", "out"], "ring"),
    ([*BYPASS[:2], "1", *BYPASS[3:], "--out", "out"], "stages"),
    ([*BYPASS[:2], "2", *BYPASS[3:], "--out", "out"], "stages"),
    ([*BYPASS, "--kit", "nokit", "--out", "out"], "kit"),
])
def test_bad_parameter_writes_nothing(arguments, field, tmp_path):
    result = segpump(arguments, tmp_path)
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1
    assert lines[0].startswith(f"segpump: error: {field}:")
    assert list(tmp_path.iterdir()) == []
