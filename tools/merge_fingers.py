"""Merge the gate fingers that Magic extracts one by one back into multi-finger MOS devices."""
import argparse
import re
from collections import OrderedDict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def joined(lines):
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip("\n"))
    return out


def merge(lines):
    groups = OrderedDict()
    body = []
    for line in joined(lines):
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and words[5] in MOS:
            drain, gate, source, bulk, model = words[1:6]
            params = dict(word.split("=", 1) for word in words[6:])
            rest = tuple(sorted((k, v) for k, v in params.items() if k not in ("w", "ad", "as", "pd", "ps")))
            key = (model, gate, bulk, tuple(sorted((drain, source))), params["w"], rest)
            if key not in groups:
                groups[key] = {"count": 0, "area": {}, "perimeter": {}, "name": words[0]}
                body.append(key)
            group = groups[key]
            group["count"] += 1
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                group["area"][net] = group["area"].get(net, 0.0) + value(params.get(area, "0"))
                group["perimeter"][net] = group["perimeter"].get(net, 0.0) + value(params.get(perimeter, "0"))
        else:
            body.append(line)
    out = []
    for item in body:
        if isinstance(item, str):
            out.append(item)
            continue
        model, gate, bulk, (drain, source), width, rest = item
        group = groups[item]
        count = group["count"]
        # a device with drain and source on one net holds both areas under that net
        share = 2 if drain == source else 1
        extra = " ".join(f"{k}={v}" for k, v in rest)
        out.append(
            f"{group['name']} {drain} {gate} {source} {bulk} {model} w={value(width) * count:.6g} ng={count} "
            f"ad={group['area'][drain] / share:.6g} as={group['area'][source] / share:.6g} "
            f"pd={group['perimeter'][drain] / share:.6g} ps={group['perimeter'][source] / share:.6g} {extra}".rstrip()
        )
    return out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args()
    with open(args.netlist) as handle:
        lines = handle.readlines()
    merged = merge(lines)
    with open(args.output, "w") as handle:
        handle.write("\n".join(merged) + "\n")
    devices = sum(1 for line in merged if any(m in line.split()[5:6] for m in MOS) if line.split())
    print(f"{args.output}: {devices} MOS devices")


if __name__ == "__main__":
    main()
