"""Running a bench's post script on a folder, for the tests"""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_post(script, folder, *arguments, **env):
    """Run benches/SCRIPT with SIGNOFF_DIR at folder; return the process and the figures it printed."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), **env)
    command = [sys.executable, os.path.join(ROOT, "benches", script), *arguments]
    result = subprocess.run(command, cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures
