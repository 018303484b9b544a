import argparse
import collections
import re
from pathlib import Path

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_")


def parameters(words):
    return dict(word.split("=", 1) for word in words)


# Merge the fingers of each device into one instance with m, keeping every capacitor: the drawn upmixer has 208
# fingers and dummies where the schematic has four devices, which made the whole-chain benches three times slower.
def merge(text):
    groups = collections.OrderedDict()
    lines = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6 or not MOSFET.match(words[5]):
            lines.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        values = parameters(words[6:])
        if set(values) - {"ad", "as", "pd", "ps", "w", "l", "m"}:
            raise ValueError(f"unexpected parameters in: {line}")
        # drain and source are interchangeable in a symmetric device, so order them and their junctions alike
        if source < drain:
            drain, source = source, drain
            values["ad"], values["as"], values["pd"], values["ps"] = values["as"], values["ad"], values["ps"], values["pd"]
        key = ((drain, source), gate, bulk, model, values["w"], values["l"])
        groups.setdefault(key, []).append(values)
        if len(groups[key]) == 1:
            lines.append(key)
    merged = []
    for index, line in enumerate(lines):
        if not isinstance(line, tuple):
            merged.append(line)
            continue
        (drain, source), gate, bulk, model, width, length = line
        fingers = groups[line]
        count = sum(float(finger.get("m", 1)) for finger in fingers)
        mean = {name: sum(float(finger[name]) * float(finger.get("m", 1)) for finger in fingers) / count
                for name in ("ad", "as", "pd", "ps")}
        merged.append(f"Xmerged{index} {drain} {gate} {source} {bulk} {model} w={width} l={length} m={count:g} "
                      + " ".join(f"{name}={value:.6g}" for name, value in mean.items()))
    return "\n".join(merged) + "\n"


def main():
    parser = argparse.ArgumentParser(description="merge the parallel fingers of a Magic extraction")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    arguments = parser.parse_args()
    arguments.merged.parent.mkdir(parents=True, exist_ok=True)
    arguments.merged.write_text(merge(arguments.extracted.read_text()))


if __name__ == "__main__":
    main()
