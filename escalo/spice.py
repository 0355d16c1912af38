"""ngspice runs of the command benches."""
import os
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


def write_and_run(folder, name, text, what, bench):
    """Write text as the deck name.sp in folder, report it and run it as run does."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    print(f"{bench}: ngspice on {what}", flush=True)
    return run(deck, folder, what, bench)
