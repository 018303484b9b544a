"""Minutes of one core that whole signoff runs spent, from their files' times: each bench's runs, each other tool run
and each planted fault's reruns. A run counts as one core for its wall time, which holds for all but the sequencer's
flow."""

import argparse
import collections
from pathlib import Path

BENCH_LOGS = ("run.log.cmd", "command.log.cmd")


def run_seconds(start, bench):
    """Wall time of the run whose command line is start: to the last file that a bench run wrote in its folder, or to
    its own log for a tool run."""
    if bench:
        return max(path.stat().st_mtime for path in start.parent.iterdir() if path.is_file()) - start.stat().st_mtime
    log = start.with_name(start.name[:-len(".cmd")])
    if not log.is_file():
        raise SystemExit(f"{start} has no log beside it, so its run did not end")
    return log.stat().st_mtime - start.stat().st_mtime


def label(run_folder, start):
    """(configuration, part, name) of a run, where part is 'spec', a fault's name or the tool's folder, or None for a
    script that ran inside a bench run's folder and so within that run's time."""
    parts = start.relative_to(run_folder).parts
    owner = ""
    if parts[0] == "faults" and len(parts) > 2:
        owner, parts = f"fault {parts[1]}: ", parts[2:]
        if parts[0] == "run":
            parts = parts[1:]
    if len(parts) == 4 and parts[0] == "spec":
        return (run_folder.name, f"{owner}spec", parts[1]) if parts[3] in BENCH_LOGS else None
    return run_folder.name, f"{owner}{parts[0] if len(parts) > 1 else '.'}", parts[-1][:-len(".log.cmd")]


def runs(run_folder):
    for start in sorted(run_folder.rglob("*.log.cmd")):
        # a fault's nested signoff run; the runs inside it are counted one by one
        if start.name == "run.log.cmd" and (start.parent / "run").is_dir():
            continue
        key = label(run_folder, start)
        if key:
            yield key, run_seconds(start, key[1].endswith("spec"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", type=Path, nargs="*",
                        help="run folders of signoff run (default: every one under build/signoff with a report)")
    arguments = parser.parse_args()
    folders = arguments.folders or sorted(path.parent for path in Path("build/signoff").glob("*/report.json")
                                          if ".sim." not in path.parent.name)
    if not folders:
        raise SystemExit("no whole signoff run under build/signoff")
    totals, counts = collections.Counter(), collections.Counter()
    for folder in folders:
        if not (folder / "report.json").is_file():
            raise SystemExit(f"{folder} holds no report.json, so it is no whole signoff run")
        for key, seconds in runs(folder):
            totals[key] += seconds
            counts[key] += 1
    if not totals:
        raise SystemExit(f"no runs under {', '.join(map(str, folders))}")
    print("| Configuration | Part | Bench or tool | Runs | Minutes of one core |")
    print("|---|---|---|---|---|")
    for (configuration, part, name), seconds in sorted(totals.items(), key=lambda item: -item[1]):
        print(f"| {configuration} | {part} | {name} | {counts[configuration, part, name]} | {seconds / 60:.1f} |")
    for configuration in dict.fromkeys(key[0] for key in totals):
        minutes = sum(seconds for key, seconds in totals.items() if key[0] == configuration) / 60
        print(f"| {configuration} | all | | {sum(count for key, count in counts.items() if key[0] == configuration)} | {minutes:.1f} |")
    print(f"| all | | | {sum(counts.values())} | {sum(totals.values()) / 60:.1f} |")


if __name__ == "__main__":
    main()
