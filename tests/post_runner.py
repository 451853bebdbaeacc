import os
import subprocess
import sys


def run(script, folder):
    """Run a bench's post script on the record in folder and return its result and figures."""
    result = subprocess.run([sys.executable, str(script)], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line and not line.startswith("note"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures
