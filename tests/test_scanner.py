import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCE = ROOT / "rtl" / "scanner.v"
TESTBENCH = ROOT / "rtl" / "scanner_tb.v"
SHIFT = "token <= {token[6:0], 1'b0};"
PARK = "assign park_n = |token;"

# faults as (text, replacement)
FAULTS = {
    "skips_stage_3": (SHIFT, "token <= token[2] ? 8'b0001_0000 : {token[6:0], 1'b0};"),
    "start_keeps_token": ("token <= 8'b1;", "token <= {token[6:0], 1'b1};"),
    "reset_waits_for_clock": ("always @(posedge clock or posedge reset)", "always @(posedge clock)"),
    "token_wraps_around": (SHIFT, "token <= {token[6:0], token[7]};"),
    "park_misses_stage_7": (PARK, "assign park_n = |token[6:0];"),
    "park_inverted": (PARK, "assign park_n = ~|token;"),
}


def run_testbench(folder, source):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    image = folder / "scanner_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(source), str(TESTBENCH)],
                              capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def test_testbench_passes_on_the_scanner(tmp_path):
    code, output = run_testbench(tmp_path, SOURCE)
    assert code == 0, output
    assert "scanner_tb PASS" in output and "FAIL" not in output, output


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_testbench_fails_on_a_broken_scanner(tmp_path, fault):
    original, broken = FAULTS[fault]
    text = SOURCE.read_text()
    assert text.count(original) == 1, f"{original!r} is not once in {SOURCE.name}"
    source = tmp_path / "scanner.v"
    source.write_text(f"// deliberate test bug, {fault.replace('_', ' ')}\n" + text.replace(original, broken))

    code, output = run_testbench(tmp_path, source)
    assert code != 0, output
    assert "scanner_tb FAIL" in output and "PASS" not in output, output
