import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_sequencer_timing(tmp_path):
    image = tmp_path / "sequencer_tb.vvp"
    sources = [ROOT / "rtl/clock_gate.sv", ROOT / "rtl/sequencer.sv", ROOT / "tests/sequencer_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in sources], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    assert "sequencer timing: PASS" in result.stdout, result.stdout
    assert "FAIL" not in result.stdout, result.stdout
