# Helpers shared by the measurement tests

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPTS = ROOT / "scripts"


def run_script(name, *args, env_extra=None):
    """Run scripts/NAME as the sign-off tool would, without its environment."""
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    env.pop("SIGNOFF_VDD", None)
    env.update(env_extra or {})
    return subprocess.run([sys.executable, str(SCRIPTS / name), *map(str, args)],
                          capture_output=True, text=True, env=env)


def figures(stdout):
    """Read the 'name = value' lines that a script prints."""
    result = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        result[name] = float(value)
    return result
