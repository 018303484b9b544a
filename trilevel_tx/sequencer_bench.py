import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["benches/sequencer_tb.sv", "rtl/sequencer.sv"]
FIGURES = ("reset_unknowns", "failures")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
TIME_LIMIT = 300


def fail(message):
    print(f"sequencer_bench: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIME_LIMIT)
    except FileNotFoundError:
        fail(f"{command[0]} is not on PATH")
    except subprocess.TimeoutExpired:
        fail(f"{command[0]} ran past {TIME_LIMIT} s")
    log.write(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}")
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        fail(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def figures(output):
    """The bench's figures in order; every other line goes to stderr as the bench's own report."""
    found = []
    for line in output.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            print(line, file=sys.stderr)
            continue
        name, value = match.groups()
        if name not in FIGURES or not value.isdigit():
            fail(f"unexpected figure line: {line}")
        found.append((name, int(value)))
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/sequencer_tb"))
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "sequencer_tb.vvp"
    image.unlink(missing_ok=True)

    with open(folder / "sequencer_tb.log", "w") as log:
        run(["iverilog", "-g2012", "-s", "sequencer_tb", "-o", str(image), *SOURCES], log)
        output = run(["vvp", "-n", str(image)], log)

    # the bench prints failures last, so it marks the end of the run
    found = figures(output)
    if [name for name, _ in found] != list(FIGURES):
        fail(f"expected {' then '.join(FIGURES)} once each, got {[name for name, _ in found] or 'none'}")

    for name, value in found:
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
