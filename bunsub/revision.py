"""The work tree's revision, for runs made outside CI that name what they ran."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def revision(root=ROOT):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SystemExit(f"cannot read the revision: {error}")
    if not head:
        raise SystemExit(f"{root} has no commit")
    return head + (" with uncommitted changes" if dirty else "")


if __name__ == "__main__":
    print(revision(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT))
