"""The working tree's revision for the recorded docs."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def revision():
    """git describe of HEAD, with -dirty when the tree holds uncommitted work. --no-optional-locks
    keeps git from refreshing the index while other work runs in the tree."""
    described = subprocess.run(["git", "--no-optional-locks", "describe", "--always", "--dirty"],
                               cwd=ROOT, capture_output=True, text=True)
    if described.returncode != 0 or not described.stdout.strip():
        raise RuntimeError(f"git describe failed: {described.stderr.strip()}")
    return described.stdout.strip()
