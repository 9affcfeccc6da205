import os
import pathlib
import subprocess
import tempfile

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
MAGICRC = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"


def run_magic(body, timeout=300):
    """Run a Tcl body in batch Magic with the primitives loaded; return (ok, output)."""
    with tempfile.TemporaryDirectory() as work:
        script = pathlib.Path(work) / "case.tcl"
        script.write_text(
            "drc off\n"
            f"source {ROOT}/design/sizes.tcl\n"
            f"source {ROOT}/layout/primitives/util.tcl\n"
            f"foreach f [lsort [glob {ROOT}/layout/primitives/*.tcl]] {{source $f}}\n"
            "if {[catch {\n" + body + "\n} message]} {puts \"CASE-ERROR: $message\"; exit 1}\n"
            "puts CASE-DONE\nquit -noprompt\n"
        )
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
            cwd=work, capture_output=True, text=True, timeout=timeout,
        )
        output = result.stdout + result.stderr
        ok = result.returncode == 0 and "CASE-DONE" in output
        return ok, output


@pytest.fixture
def magic():
    return run_magic


def pytest_configure(config):
    config.addinivalue_line("markers", "after_signoff: needs the last sign-off run, so make test runs it after the sign-off")
