import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_sequencer_timing(tmp_path):
    image = tmp_path / "sequencer_tb.vvp"
    sources = [ROOT / "rtl/clock_gate.sv", ROOT / "rtl/sequencer.sv", ROOT / "tests/sequencer_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in sources], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    assert "sequencer timing: PASS" in result.stdout, result.stdout
    assert "FAIL" not in result.stdout, result.stdout


BENCH = ["tests/sequencer_model.sv", "tests/sequencer_bench.sv"]
RESET = ["tests/sequencer_reset.sv"]


def copy_rtl(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))


def simulate(tmp_path, rtl, tests, *arguments):
    image = tmp_path / "image.vvp"
    sources = [rtl / "rtl/clock_gate.sv", rtl / "rtl/sequencer.sv"] + [ROOT / name for name in tests]
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in sources], check=True)
    result = subprocess.run(["vvp", "-n", str(image)] + list(arguments), capture_output=True, text=True, check=True)
    return result.stdout


def figure(output, name):
    found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    assert len(found) == 1, output
    return int(found[0])


def test_bench_passes_the_sequencer(tmp_path):
    output = simulate(tmp_path, ROOT, BENCH)
    assert figure(output, "failures") == 0, output
    assert "seed 1," in output


def test_bench_seed_from_plusarg(tmp_path):
    output = simulate(tmp_path, ROOT, BENCH, "+seed=5")
    assert figure(output, "failures") == 0, output
    assert "seed 5," in output


def test_bench_catches_precharge_overlap(tmp_path):
    copy = copy_rtl(tmp_path)
    patch = ROOT / "tests/faults/precharge_overlap.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    output = simulate(tmp_path, copy, BENCH)
    assert figure(output, "failures") > 0
    assert "pre on with a switch" in output


def test_bench_catches_a_request_ignored_while_settling(tmp_path):
    copy = copy_rtl(tmp_path)
    edit(copy / "rtl/sequencer.sv",
         "if (!requested) begin\n                        sw    <= '0;\n                        state <= BREAK;\n"
         "                    end else if (count",
         "if (count")
    output = simulate(tmp_path, copy, BENCH)
    assert figure(output, "failures") > 0


def test_reset_test_passes_the_sequencer(tmp_path):
    output = simulate(tmp_path, ROOT, RESET)
    assert figure(output, "unknown_outputs") == 0, output


def test_reset_test_catches_a_switch_left_out_of_reset(tmp_path):
    copy = copy_rtl(tmp_path)
    edit(copy / "rtl/sequencer.sv",
         "if (sleep) begin\n            state   <= WAKE_SYNC;\n            count   <= '0;\n            sw      <= '0;\n",
         "if (sleep) begin\n            state   <= WAKE_SYNC;\n            count   <= '0;\n")
    output = simulate(tmp_path, copy, RESET)
    assert figure(output, "unknown_outputs") > 0


def test_bench_target_fails_when_the_rtl_does_not_compile(tmp_path):
    copy = copy_rtl(tmp_path)
    shutil.copy(ROOT / "Makefile", copy)
    shutil.copytree(ROOT / "tests", copy / "tests", ignore=shutil.ignore_patterns("__pycache__"))
    with open(copy / "rtl/sequencer.sv", "a") as source:
        source.write("module broken (\n")
    result = subprocess.run(["make", "-s", "sequencer-bench"], cwd=copy, capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
