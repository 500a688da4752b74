"""CPU seconds of every ngspice process of a run (README, Times).

`make cputime` writes build/cputime/ngspice, which runs the real ngspice and appends a line to
the file that NGSPICE_CPU_LOG names: user and system CPU seconds, wall seconds, the folder it
ran in and its arguments. With that folder first on PATH a whole `.ci/run` is logged, signoff's
benches too, and `python -m kusp.cputime table LOG ROOT` sums the log by bench and corner.
"""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ff_cold")
LINE = re.compile(r"^(\d+(?:\.\d+)?) (\d+(?:\.\d+)?) (\d+(?:\.\d+)?) (\S+)(?: .*)?$")


class CpuLogError(Exception):
    pass


def real_ngspice(own_folder):
    """The first ngspice on PATH that is not the logging one."""
    own = Path(own_folder).resolve()
    folders = [folder for folder in os.environ.get("PATH", "").split(os.pathsep) if folder and Path(folder).resolve() != own]
    found = shutil.which("ngspice", path=os.pathsep.join(folders))
    if not found:
        raise CpuLogError("no ngspice on PATH besides the logging one")
    return found


def record(arguments, log, own_folder):
    """Run ngspice with the arguments and append its CPU line to log; ngspice's exit code."""
    start = time.time()
    code = subprocess.call([real_ngspice(own_folder), *arguments])
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "a") as out:
        out.write(f"{used.ru_utime:.2f} {used.ru_stime:.2f} {time.time() - start:.2f} {os.getcwd()} {' '.join(arguments)}\n")
    return code


def kind(folder, root):
    """(group, item, corner) of a run folder, relative to the project's root."""
    root = str(root).rstrip("/") + "/"
    relative = folder[len(root):] if folder.startswith(root) else folder
    parts = relative.split("/")
    if relative.startswith("build/signoff/mixer/spec/") and len(parts) > 5:
        bench, place = parts[4], parts[5]
        corner = next((name for name in sorted(CORNERS, key=len, reverse=True) if place == name or place.startswith(name + "_")), None)
        if corner is None:
            raise CpuLogError(f"no corner in the spec folder {relative}")
        return "spec", bench + (" samples" if "_sample_" in place else ""), corner
    if relative.startswith("build/signoff/mixer/faults/") and len(parts) > 4:
        return "fault", parts[4], ""
    if relative.startswith("build/signoff/"):
        return "signoff", parts[2], ""
    if relative.startswith("build/sim/") and len(parts) > 4:
        return "kusp sim", f"{parts[2]} {parts[3]}", ""
    if relative.startswith("build/sizing/"):
        return "sizing", "", ""
    return "other", "", ""


def table(lines, root):
    """{(group, item, corner): [CPU seconds, runs]} over the log's lines."""
    found = defaultdict(lambda: [0.0, 0])
    for number, line in enumerate(lines, 1):
        match = LINE.match(line.rstrip("\n"))
        if not match:
            raise CpuLogError(f"line {number} is not 'user system wall folder ...': {line.strip()!r}")
        key = kind(match.group(4), root)
        found[key][0] += float(match.group(1)) + float(match.group(2))
        found[key][1] += 1
    if not found:
        raise CpuLogError("the log holds no run")
    return dict(found)


def write_shim(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shim = folder / "ngspice"
    shim.write_text(f'#!/bin/sh\nexec "{sys.executable}" -m kusp.cputime run "{folder.resolve()}" "$@"\n')
    shim.chmod(0o755)
    return shim


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    try:
        if argv[:1] == ["shim"] and len(argv) == 2:
            print(write_shim(argv[1]))
            return 0
        if argv[:1] == ["run"] and len(argv) >= 2:
            log = os.environ.get("NGSPICE_CPU_LOG")
            if not log:
                raise CpuLogError("NGSPICE_CPU_LOG is not set")
            return record(argv[2:], log, argv[1])
        if argv[:1] == ["table"] and len(argv) == 3:
            rows = table(Path(argv[1]).read_text().splitlines(), argv[2])
            for (group, item, corner), (seconds, runs) in sorted(rows.items()):
                print(f"{seconds:9.1f} {runs:4d}  {group} {item} {corner}".rstrip())
            print(f"{sum(seconds for seconds, _ in rows.values()):9.1f}       all")
            return 0
    except (CpuLogError, OSError) as error:
        print(f"kusp.cputime: {error}", file=sys.stderr)
        return 2
    print("usage: python -m kusp.cputime shim FOLDER | run FOLDER ARGS... | table LOG ROOT", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
