import json
import os
from pathlib import Path

import numpy

from . import blocks, model
from .post import say


def parameters():
    """The model's parameters from the block runs at this corner."""
    phases, psi, phase_delay = blocks.phase_transfer()
    levels, offsets, response, envelope_delay = blocks.envelope_steps()
    density = blocks.output_noise()
    # the step response starts at the envelope edge; before it the path is at rest
    after = offsets >= 0
    return {"corner": os.environ.get("SIGNOFF_CORNER", "unknown"), "sample": 0,
            "phase": {"phi_rad": phases.tolist(), "re": psi.real.tolist(), "im": psi.imag.tolist()},
            "levels": {name: [value.real, value.imag] for name, value in levels.items()},
            "step": {"time_s": offsets[after].tolist(), "response": response[after].tolist()},
            "delays": {"envelope_s": envelope_delay, "phase_s": phase_delay},
            "noise": {"floor_v2_per_hz": density,
                      "note": "estimate from .noise of the d2s and driver at the full-level operating point; the "
                              "clocked modulator, limiter and quad have no periodic noise analysis in ngspice"}}


def main():
    path = Path(os.environ["SIGNOFF_DIR"]) / "model_parameters.json"
    path.write_text(json.dumps(parameters(), indent=1))
    chain = model.load(path)
    sideband, order = model.sideband(chain)
    result = model.evm(chain)
    say("model_sideband_dbc", sideband)
    say("model_sideband_order", order)
    say("evm_pct", result.evm_pct)
    say("evm_unaligned_pct", result.evm_unaligned_pct)
    say("aclr_db", result.aclr_db)
    print(f"# alignment: {result.alignment}")
    say("envelope_delay_ns", 1e9 * chain.envelope_delay)
    say("phase_delay_ns", 1e9 * chain.phase_delay)
    say("noise_floor_dbm_hz", 10 * numpy.log10(chain.noise_density / 50 / 1e-3))


if __name__ == "__main__":
    main()
