"""Post script runner for tests"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_post(module, folder, timeout=120):
    """Run a bench's post script on a folder as signoff does, and return the result and its figures."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run(
        [sys.executable, "-m", module], cwd=ROOT, env=environment,
        capture_output=True, text=True, timeout=timeout)
    print(result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures
