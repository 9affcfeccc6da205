import subprocess


class Script:
    """A Tcl script's procedures, loaded afresh for each body that a test runs."""

    def __init__(self, path, preamble=""):
        self.path = path
        self.preamble = preamble

    def run(self, body):
        script = (f"source {{{self.path}}}\n{self.preamble}\n"
                  f"if {{[catch {{\n{body}\n}} message]}} {{puts \"CASE-ERROR: $message\"; exit 1}}\n")
        result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
        return result.returncode == 0, result.stdout + result.stderr

    def value(self, body):
        ok, output = self.run(body)
        assert ok, output
        return output.strip()

    def error(self, body):
        ok, output = self.run(body)
        assert not ok, output
        return output

    def dict(self, body):
        lines = self.value(f"dict for {{key value}} [{body}] {{puts \"$key\\t$value\"}}").splitlines()
        return dict(line.split("\t", 1) for line in lines)
