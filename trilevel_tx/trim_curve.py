import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import abtrim, dctest
from .post import say

CODES = range(16)


def main():
    """A/B against trim code in the DC test and in RF mode at one corner, for the datasheet; not run in CI."""
    reading, _, _, _ = abtrim.dc_test()
    workers = int(os.environ.get("TRIM_CURVE_WORKERS", "8"))
    with ThreadPoolExecutor(workers) as pool:
        runs = dict(zip(CODES, pool.map(lambda code: abtrim.rf_test([code])[0][code], CODES)))
    lines = ["code ab_dc ab_rf"]
    for code in CODES:
        difference = dctest.difference({level: reading[0, code, level] for level in abtrim.LEVELS},
                                        {level: reading[2, code, level] for level in abtrim.LEVELS})
        ratio = dctest.ab_dc(*(difference[level] for level in abtrim.LEVELS))
        lines.append(f"{code} {ratio:.6g} {runs[code]['ab']:.6g}")
        say(f"ab_dc_code_{code}", ratio)
        say(f"ab_rf_code_{code}", runs[code]["ab"])
    (Path(os.environ["SIGNOFF_DIR"]) / "trim_curve.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
