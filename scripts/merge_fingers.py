"""Merges the parallel fingers of an extracted netlist into multi-finger devices.

Magic extracts every finger of a multi-finger MOS as a device of its own, which made a whole-filter
simulation about four times slower. Fingers that share gate, bulk, model, length and the same pair
of diffusion nets are one device: their widths and diffusion areas and perimeters add, per net,
and ng counts them. Every other line, the wiring capacitors included, is kept as it is.
"""
import argparse
import sys
from collections import OrderedDict

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
SIZES = ("w", "ad", "as", "pd", "ps")


def si(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def merge(lines):
    out, groups = [], OrderedDict()
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS_MODELS:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model = fields[:6]
        params = dict(field.split("=", 1) for field in fields[6:])
        if "l" not in params or "w" not in params or int(params.get("ng", "1")) != 1:
            raise ValueError(f"unexpected device line: {line.strip()}")
        if drain == source:
            out.append(line)
            continue
        first, second = sorted((drain, source))
        flipped = drain != first
        key = (model, gate, bulk, first, second, params["l"])
        if key not in groups:
            groups[key] = {"name": name, "ng": 0, "w": 0.0, "a1": 0.0, "a2": 0.0, "p1": 0.0,
                           "p2": 0.0, "rest": {k: v for k, v in params.items()
                                               if k not in SIZES and k != "l"}}
            out.append(key)
        group = groups[key]
        group["ng"] += 1
        group["w"] += si(params["w"])
        drain_area, source_area = si(params.get("ad", "0")), si(params.get("as", "0"))
        drain_perim, source_perim = si(params.get("pd", "0")), si(params.get("ps", "0"))
        if flipped:
            drain_area, source_area = source_area, drain_area
            drain_perim, source_perim = source_perim, drain_perim
        group["a1"] += drain_area
        group["a2"] += source_area
        group["p1"] += drain_perim
        group["p2"] += source_perim

    merged = []
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, gate, bulk, first, second, length = item
        group = groups[item]
        rest = "".join(f" {k}={v}" for k, v in group["rest"].items())
        merged.append(f"{group['name']} {first} {gate} {second} {bulk} {model} w={group['w']:.6g}"
                      f" l={length} ng={group['ng']} ad={group['a1']:.6g} as={group['a2']:.6g}"
                      f" pd={group['p1']:.6g} ps={group['p2']:.6g}{rest}\n")
    return merged, sum(group["ng"] for group in groups.values()), len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    with open(args.source) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError(f"{args.source}: no subcircuit")
    merged, fingers, devices = merge(lines)
    if devices == 0:
        raise ValueError(f"{args.source}: no MOS device")
    with open(args.target, "w") as handle:
        handle.write(f"* merged from {args.source} by scripts/merge_fingers.py\n")
        handle.writelines(merged)
    print(f"merge_fingers: {fingers} fingers into {devices} devices")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
