"""Join Magic's finger-by-finger MOSFETs of the extracted bank back into multi-finger devices.

Magic writes one device a gate finger. The kit's rfmode=1 model of a single finger
adds the length offset of devices under three fingers, which the drawn 64-finger
varactor does not have, and two thousand PSP devices make every tank run about
twenty times slower. Fingers on the same nets with the same size become one device
with ng fingers, their junction areas and perimeters summed. Every other element,
and every wiring capacitor, is copied as Magic wrote it.
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    value, suffix = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text).groups()
    return float(value) * SCALE[suffix]


def merge(lines):
    kept, groups = [], OrderedDict()
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and re.fullmatch(r"sg13_(lv|hv)_[np]mos", words[5]):
            drain, gate, source, bulk, model = words[1:6]
            values = dict(word.split("=", 1) for word in words[6:])
            key = (model, *sorted((drain, source)), gate, bulk, values["w"], values["l"],
                   values.get("rfmode", "0"), values.get("pre_layout", "1"))
            groups.setdefault(key, []).append((words[0], values))
            continue
        kept.append(line)

    devices = []
    for (model, drain, source, gate, bulk, width, length, rfmode, pre_layout), fingers in groups.items():
        total = {name: sum(number(v.get(name, "0")) for _, v in fingers) for name in ("ad", "as", "pd", "ps")}
        ng = len(fingers)
        devices.append(
            f"{fingers[0][0]} {drain} {gate} {source} {bulk} {model} w={number(width) * ng * 1e6:.6g}u l={length} "
            f"ng={ng} ad={total['ad']:.6g} as={total['as']:.6g} pd={total['pd']:.6g} ps={total['ps']:.6g} "
            f"pre_layout={pre_layout}" + (" rfmode=1" if rfmode == "1" else ""))
    at = next(n for n, line in enumerate(kept) if line.lower().startswith(".subckt")) + 1
    return kept[:at] + devices + kept[at:]


def main(source, target):
    lines = Path(source).read_text().splitlines()
    if not lines or "extracted by Magic" not in lines[0]:
        sys.exit(f"{source} is not Magic's extraction from signoff")
    lines[0] = "* " + lines[0][2:].split(",")[0] + ", Magic's extraction with fingers merged by layout/merge_fingers.py (generated)"
    merged = merge(lines[1:])
    Path(target).write_text("\n".join([lines[0], *merged, ""]))
    fingers = sum(1 for line in lines if re.search(r"\ssg13_(lv|hv)_[np]mos\s", line))
    devices = sum(1 for line in merged if re.search(r"\ssg13_(lv|hv)_[np]mos\s", line))
    print(f"{target}: {fingers} fingers in {devices} devices")


if __name__ == "__main__":
    main(*sys.argv[1:3])
