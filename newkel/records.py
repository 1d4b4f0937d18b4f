"""What the generated records say about the tree they ran on."""

import subprocess


def commit_text(root):
    """The commit at root, with the tracked files that differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        return f"unknown ({error})"
    changed = sorted(line[3:] for line in status.splitlines() if line.strip())
    return head + (f" with local changes to {', '.join(changed)}" if changed else "")
