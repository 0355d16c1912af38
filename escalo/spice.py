"""ngspice runs of the command benches."""
import subprocess


def run(deck, folder, what, bench):
    """Run one deck in batch mode in folder; refuse a run that did not finish cleanly."""
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(deck[:-3] + ".log", "w") as handle:
        handle.write(log)
    # ngspice can exit 0 after an error, so its log is read as well
    errors = [line for line in log.splitlines() if line.lstrip().startswith("Error")]
    if result.returncode != 0 or errors:
        raise SystemExit(f"{bench}: ngspice failed on {what}: {errors[:1]}")
    return log
