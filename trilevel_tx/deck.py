import math
import os
import subprocess
from pathlib import Path

# Cap the carrier runs' step at 8 ps, about 48 points a carrier period: against 4 ps a chain run took a fifth
# less time, the sideband tones at -40 dBc moved under 0.4 dB and the wanted level 0.01 dB.
RF_STEP = 8e-12


def carrier_run(stop):
    """The transient line of a carrier run that covers stop. It ends half a step off the cap's grid, since a run with
    no breakpoints steps on that grid and a stop on it can leave a last step under delmin, which aborts the run."""
    end = (math.ceil(stop / RF_STEP - 1e-6) + 0.5) * RF_STEP
    return f"tran 2p {end:.9g} 0 {RF_STEP:.3g}"


def preamble(title, sequencer):
    """Title, kit header, netlist and the shared sources of a command bench's deck, without the baseband. The
    sequencer is the logic in co-simulation ("cosim") for test-mode runs, or its pins at the reset levels ("held")."""
    root = Path.cwd()
    if sequencer == "cosim":
        # link the logic beside the deck, since ngspice lowers the case of a path in sim_args
        link = Path(os.environ["SIGNOFF_DIR"]) / "sequencer.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(root / "build/sequencer.vvp")
        view = (root / "cells/sequencer_cosim.spice").read_text().replace("$ROOT/build/sequencer.vvp", "./sequencer.vvp")
    elif sequencer == "held":
        view = f'.include "{root}/cells/sequencer_held.spice"'
    else:
        raise ValueError(f"no sequencer view {sequencer!r}")
    return [title, f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
            f'.include "{root}/cells/trilevel_tx.spice"', f'.include "{root}/cells/sequencer_pins.spice"', view,
            f'.include "{root}/benches/supplies.spice"', f'.include "{root}/benches/signals.spice"']


def simulate(name, lines):
    """Write name.sp into the run folder, run ngspice on it and return the path of name.txt."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    failed = [line for line in (done.stdout + done.stderr).split("\n")
              if line.lower().startswith("error") or "interrupted" in line or "Timestep too small" in line]
    if done.returncode or failed:
        raise SystemExit(f"ngspice failed on {name}.sp; see {folder / (name + '.log')}")
    return folder / f"{name}.txt"
