import subprocess

from sialdo_meas.fitting import ROOT
from sialdo_meas.measure import MeasureError


def tree_commit(excluded):
    """Short commit of HEAD, with +dirty when a tracked or new file other than those under the
    pathspec excluded differs from it, so that a run which rewrites its own outputs stays clean."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--", ".", f":(exclude){excluded}"],
                                cwd=ROOT, check=True, capture_output=True, text=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise MeasureError(f"git can't name the commit: {error}") from None
    return commit + ("+dirty" if status.strip() else "")
