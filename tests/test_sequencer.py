import pathlib
import re
import shutil
import subprocess

import pytest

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


def compile_image(tmp_path, rtl, tests, flags=()):
    image = tmp_path / "image.vvp"
    sources = [rtl / "rtl/clock_gate.sv", rtl / "rtl/sequencer.sv"] + [ROOT / name for name in tests]
    return image, subprocess.run(["iverilog", "-g2012", *flags, "-o", str(image)] + [str(source) for source in sources],
                                 capture_output=True, text=True)


def simulate(tmp_path, rtl, tests, *arguments, flags=()):
    image, compiled = compile_image(tmp_path, rtl, tests, flags)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    result = subprocess.run(["vvp", "-n", str(image)] + list(arguments), capture_output=True, text=True, check=True)
    return result.stdout


def figure(output, name):
    found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    assert len(found) == 1, output
    return int(found[0])


SHORT_BIAS = ["-Psequencer_bench.BIAS_WAIT=5", "-Psequencer_bench.BUFFER_WAIT=40", "-Psequencer_bench.FAST_WAIT=33"]
NARROW_COUNTER = ("localparam int COUNT_BITS = $clog2(LONGEST_WAIT + 1);", "localparam int COUNT_BITS = $clog2(BIAS_WAIT + 1);")
COUNTER_CHECK = ('    if (BUFFER_WAIT < 1 || BUFFER_WAIT > COUNT_LIMIT) $error("BUFFER_WAIT does not fit the wait counter");\n', "")


def test_bench_passes_the_sequencer(tmp_path):
    output = simulate(tmp_path, ROOT, BENCH)
    assert figure(output, "failures") == 0, output
    assert "seed 1," in output


def test_bench_seed_from_plusarg(tmp_path):
    output = simulate(tmp_path, ROOT, BENCH, "+seed=5")
    assert figure(output, "failures") == 0, output
    assert "seed 5," in output


def test_bench_passes_a_bias_wait_shorter_than_the_buffer_wait(tmp_path):
    output = simulate(tmp_path, ROOT, BENCH, flags=SHORT_BIAS)
    assert figure(output, "failures") == 0, output
    assert "waits 5, 40 (fast 33) and 4 cycles" in output


def test_a_wait_that_does_not_fit_the_counter_is_refused(tmp_path):
    copy = copy_rtl(tmp_path)
    edit(copy / "rtl/sequencer.sv", *NARROW_COUNTER)
    _, compiled = compile_image(tmp_path, copy, BENCH)
    assert compiled.returncode != 0
    assert "BUFFER_WAIT does not fit the wait counter" in compiled.stdout + compiled.stderr


def test_short_bias_run_catches_a_counter_sized_from_the_bias_wait(tmp_path):
    copy = copy_rtl(tmp_path)
    edit(copy / "rtl/sequencer.sv", *NARROW_COUNTER)
    edit(copy / "rtl/sequencer.sv", *COUNTER_CHECK)
    output = simulate(tmp_path, copy, BENCH, flags=SHORT_BIAS)
    assert figure(output, "failures") > 0
    assert "en_buf" in output or "fast" in output


def test_a_fast_start_longer_than_the_buffer_wait_is_refused(tmp_path):
    _, compiled = compile_image(tmp_path, ROOT, BENCH, ["-Psequencer_bench.FAST_WAIT=26"])
    assert compiled.returncode != 0
    assert "FAST_WAIT must lie within the buffer wait" in compiled.stdout + compiled.stderr


def test_bench_catches_fast_left_on_in_power_down(tmp_path):
    copy = copy_rtl(tmp_path)
    text = (copy / "rtl/sequencer.sv").read_text()
    assert text.count("            fast    <= 1'b0;\n") == 2
    (copy / "rtl/sequencer.sv").write_text(text.replace("            fast    <= 1'b0;\n", "", 1))
    output = simulate(tmp_path, copy, BENCH)
    assert figure(output, "failures") > 0
    assert "fast" in output


def test_bench_catches_a_fast_start_one_cycle_short(tmp_path):
    copy = copy_rtl(tmp_path)
    edit(copy / "rtl/sequencer.sv", "if (count == COUNT_BITS'(FAST_WAIT - 1)) fast <= 1'b0;",
         "if (count == COUNT_BITS'(FAST_WAIT - 2)) fast <= 1'b0;")
    output = simulate(tmp_path, copy, BENCH)
    assert figure(output, "failures") > 0
    assert "fast 0, model 1" in output


def test_timing_test_catches_waits_off_the_timing_table(tmp_path):
    copy = copy_rtl(tmp_path)
    edit(copy / "rtl/sequencer.sv", "parameter int FAST_WAIT = 12,", "parameter int FAST_WAIT = 11,")
    output = simulate(tmp_path, copy, ["tests/sequencer_tb.sv"])
    assert "sequencer timing: PASS" not in output
    assert "fast start ends FAST_WAIT cycles after the buffer enable" in output


def test_precharge_fault_applies_exactly(tmp_path):
    copy = copy_rtl(tmp_path)
    patch = ROOT / "tests/faults/precharge_overlap.patch"
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True, check=True)
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout


@pytest.mark.parametrize("flags", [(), SHORT_BIAS])
def test_bench_catches_precharge_overlap(tmp_path, flags):
    copy = copy_rtl(tmp_path)
    patch = ROOT / "tests/faults/precharge_overlap.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    output = simulate(tmp_path, copy, BENCH, flags=flags)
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


def test_reset_test_catches_fast_left_out_of_reset(tmp_path):
    copy = copy_rtl(tmp_path)
    text = (copy / "rtl/sequencer.sv").read_text()
    (copy / "rtl/sequencer.sv").write_text(text.replace("            fast    <= 1'b0;\n", "", 1))
    output = simulate(tmp_path, copy, RESET)
    assert figure(output, "unknown_outputs") > 0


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


def test_bench_target_prints_both_runs(tmp_path):
    copy = copy_rtl(tmp_path)
    shutil.copy(ROOT / "Makefile", copy)
    shutil.copytree(ROOT / "tests", copy / "tests", ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["make", "-s", "sequencer-bench"], cwd=copy, capture_output=True, text=True, check=True)
    assert re.findall(r"^failures = (\d+)$", result.stdout, re.MULTILINE) == ["0", "0"], result.stdout
    assert "waits 14, 25 (fast 12) and 4 cycles" in result.stdout
    assert "waits 5, 40 (fast 33) and 4 cycles" in result.stdout
