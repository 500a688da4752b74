import argparse
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .progress import Progress
from .sim import SimError, simulate

CORNERS = ["mos_tt", "mos_ss", "mos_ff", "mos_ss:-40:1.14", "mos_ff:85:1.14"]
ROOM_V = 0.1  # VDS above VDSAT that every device keeps
MARGIN_DEG = 50.0
FIGURES = ("idd_ma", "quad_share_pct", "if_cm_v", "ms_room_v", "quad_room_v", "inj_room_v")


class CodesError(Exception):
    pass


def ends(sizing):
    """The codes' ends of each DAC with its default in between, from the sizing file."""
    try:
        values = tomllib.loads(Path(sizing).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CodesError(f"{sizing} cannot be read: {error}") from None
    try:
        bias = (0, values["weak"]["code"], values["weak"]["codes"] - 1)
        bleed = (0, values["bleed"]["code"], values["bleed"]["codes"] - 1)
    except KeyError as error:
        raise CodesError(f"{sizing} has no {error.args[0]} in its weak and bleed sections") from None
    return bias, bleed


def run(root=".", corners=CORNERS, workers=None, out=None):
    """The supply and cm_loop benches at every pair of code ends and every corner; rows of figures."""
    bias_codes, bleed_codes = ends(Path(root) / "sizing" / "mixer.toml")
    jobs = [(corner, bias, bleed) for corner in corners for bleed in bleed_codes for bias in bias_codes]
    progress = Progress("kusp codes", len(jobs), out) if out else None

    def one(job):
        corner, bias, bleed = job
        params = {"trim_bias": bias, "trim_bleed": bleed}
        tag = f"bias{bias}_bleed{bleed}"
        figures = dict(simulate("mixer", "supply", [corner], root, params, workers=1, tag=tag)[corner])
        figures.update(simulate("mixer", "cm_loop", [corner], root, params, workers=1, tag=tag)[corner])
        if (figures.get("trim_bias_loaded"), figures.get("trim_bleed_loaded")) != (bias, bleed):
            raise CodesError(f"{corner} bias {bias} bleed {bleed}: the register loaded {figures.get('trim_bias_loaded')} and {figures.get('trim_bleed_loaded')}")
        if progress:
            progress.done(f"{corner} bias {bias} bleed {bleed}")
        return dict(corner=corner, bias=bias, bleed=bleed, **figures)

    with ThreadPoolExecutor(max_workers=workers or 4) as pool:
        return list(pool.map(one, jobs))


def least(rows):
    """The row with the least VDS above VDSAT of any device; the first of equals."""
    if not rows:
        raise CodesError("no rows")
    return min(rows, key=lambda row: min(row["ms_room_v"], row["quad_room_v"], row["inj_room_v"]))


def table(rows, command):
    lines = [
        "### Trim codes' ends",
        "",
        f"Made by `{command}`: the supply bench with the LO running and the cm_loop bench, at",
        "the DAC codes 0, default and full scale. Rooms are the least VDS above VDSAT over the",
        "last 20 ns and over every device of a kind, with VDSAT read over time; a room under",
        f"{ROOM_V:g} V or a margin under {MARGIN_DEG:g} degrees is marked with an asterisk.",
        "",
        "| corner | bias | bleed | supply mA | quad share % | IF CM V | MS room V | quad room V | injection room V | loop margin deg |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        rooms = [f"{row[name]:.3f}" + ("*" if row[name] < ROOM_V else "") for name in ("ms_room_v", "quad_room_v", "inj_room_v")]
        margin = f"{row['pm_deg']:.1f}" + ("*" if row["pm_deg"] < MARGIN_DEG else "")
        lines.append(
            f"| {row['corner']} | {row['bias']} | {row['bleed']} | {row['idd_ma']:.3f} | {row['quad_share_pct']:.1f} | "
            f"{row['if_cm_v']:.3f} | {' | '.join(rooms)} | {margin} |"
        )
    worst = least(rows)
    room = min(worst["ms_room_v"], worst["quad_room_v"], worst["inj_room_v"])
    lines += ["", f"The least room is {room:.3f} V, at {worst['corner']} with bias {worst['bias']} and bleed {worst['bleed']}.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kusp.codes", description="the mixer's bias at the trim codes' ends")
    parser.add_argument("out", help="markdown table to write, such as sizing/codes_ends.md")
    parser.add_argument("--workers", type=int)
    args = parser.parse_args(argv)
    try:
        rows = run(workers=args.workers, out=sys.stdout)
    except (CodesError, SimError) as error:
        print(f"kusp.codes: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(table(rows, f"python3 -m kusp.codes {args.out}") + "\n")
    print(f"kusp.codes: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
