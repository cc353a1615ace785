#!/usr/bin/env python3
"""The TIA's own second-order product with every device's mismatch and with one device group's at a time."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from macdor import measure  # noqa: E402
from scripts.iip2_seeds import collect  # noqa: E402

CONFIG = "bench/tia_groups.toml"
NETLISTS = ("spice/ota.spice", "spice/bias.spice", "spice/tia.spice")
DECK = "bench/model_tia.sp"
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "rsil", "cap_cmim")

# Instance names by prefix. A device in no group below falls in "rest", so the groups cover every device
# once; "all" keeps every device's mismatch and "none" keeps none.
GROUPS = {
    "injector_sinks": ("xmicm_sink",),
    "injector_sources": ("xmicm_source",),
    "input_loop": ("xmicm_tail", "xmicm_sense", "xmicm_ref", "xmicm_mirror", "xmicm_feed", "xmicm_diode"),
    "sinks": ("xmsink",),
    "pair": ("xminput", "xmtail"),
    "output": ("xmdriver", "xmload", "xmmirror", "xmreplica", "xmrzero", "xrzero", "xcmiller"),
    "cmfb": ("xmcmfb", "xrsense", "xcsense", "xrdegen", "xmdump", "xmocm", "xcocm"),
    "pullups": ("xmpullup",),
    "feedback": ("xrf", "xrser", "xcf", "xcif"),
    "bias": ("xmbias",),
}


def group_of(instance):
    name = instance.lower()
    for group, prefixes in GROUPS.items():
        if name.startswith(prefixes):
            return group
    return "rest"


def kit_device(line):
    words = line.split(";")[0].split()
    return bool(words) and words[0].lower().startswith("x") and any(word in KIT_DEVICES for word in words[1:])


def without_mismatch(text, keep):
    """The netlist with mm_ok=0 on every kit device whose group keep() refuses; comments stay after it."""
    lines = []
    for line in text.splitlines():
        if kit_device(line) and not keep(group_of(line.split()[0])):
            body, _, comment = line.partition(";")
            line = body.rstrip() + " mm_ok=0" + (f"  ;{comment}" if comment else "")
        lines.append(line)
    return "\n".join(lines) + "\n"


def keeper(group):
    if group == "all":
        return lambda name: True
    if group == "none":
        return lambda name: False
    if group != "rest" and group not in GROUPS:
        raise ValueError(f"no device group {group}")
    return lambda name: name == group


def write_group(group, out):
    """Writes the group's netlists and the TIA deck that includes them to out."""
    out.mkdir(parents=True, exist_ok=True)
    keep = keeper(group)
    for netlist in NETLISTS:
        source = ROOT / netlist
        (out / source.name).write_text(without_mismatch(source.read_text(), keep))
    deck = (ROOT / DECK).read_text()
    deck, count = re.subn(r"^\.include\s+\S*tia\.spice\s*$", f".include {(out / 'tia.spice').resolve()}", deck, flags=re.M)
    if count != 1:
        raise ValueError(f"{DECK} does not include tia.spice exactly once")
    (out / "model_tia.sp").write_text(deck)


def rms(values):
    return math.sqrt(sum(value * value for value in values) / len(values))


def run_group(group, corner, samples, build):
    write_group(group, build / group)
    runs = build / "runs" / group
    command = ["signoff", "sim", CONFIG, "tia_two_tone", "-D", f"group={group}", "--corner", corner,
               "--samples", str(samples), "--out", str(runs)]
    done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    folders = list(runs.rglob(f"{corner}_sample_1"))
    if not folders:
        raise measure.MeasureError(f"signoff sim left no sample folders for {group}:\n{done.stdout[-2000:]}")
    folder = folders[0].parent
    h2, failed = collect(folder, corner, "post.log", "h2_per_v")
    offset, _ = collect(folder, corner, "post.log", "offset_mv")
    if failed or len(h2) != samples:
        raise measure.MeasureError(f"{group}: {len(failed)} of {samples} runs gave no figure, see {folder}")
    return h2, offset


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/tia_groups.py")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--groups", default=",".join(["all", "none", *GROUPS, "rest"]))
    parser.add_argument("--out", help="CSV file to write, one row a group")
    args = parser.parse_args(argv)
    build = ROOT / "build" / "tia_groups"
    rows = []
    try:
        for group in args.groups.split(","):
            h2, offset = run_group(group, args.corner, args.samples, build)
            worst = max(h2, key=h2.get)
            rows.append((group, rms(list(h2.values())), h2[worst], worst, rms(list(offset.values()))))
            print(f"{group:<11} H2 rms {rows[-1][1]:.3g} /V, worst {h2[worst]:.3g} /V (seed {worst}), "
                  f"output offset rms {rows[-1][4]:.3g} mV", flush=True)
    except (measure.MeasureError, ValueError) as error:
        print(f"tia groups: {error}", file=sys.stderr)
        return 1
    if args.out:
        lines = [f"# Generated by scripts/tia_groups.py (make tia-groups): tia_two_tone at {args.corner}, "
                 f"schematic, {args.samples} seeds a group",
                 "group,h2_rms_per_v,h2_worst_per_v,worst_seed,offset_rms_mv"]
        lines += [f"{group},{h2:.3g},{worst:.3g},{seed},{offset:.3g}" for group, h2, worst, seed, offset in rows]
        Path(args.out).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
