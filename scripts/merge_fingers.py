"""Merge parallel MOS fingers of an extracted netlist"""
import re
import sys

MOS = re.compile(r"^sg13_(lv|hv)_(n|p)mos$", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    found = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text.strip())
    if not found:
        raise ValueError(f"cannot read the value {text!r}")
    return float(found.group(1)) * SCALE[found.group(2)]


def is_mos(line):
    words = line.split()
    return len(words) > 5 and words[0][0] in "Xx" and bool(MOS.match(words[5]))


def merged(lines):
    """Element lines with parallel fingers joined into one device with m."""
    groups, order = {}, []
    for line in lines:
        if not is_mos(line):
            order.append(line)
            continue
        words = line.split()
        name, drain, gate, source, bulk, model = words[:6]
        values = dict(word.split("=", 1) for word in words[6:])
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in values:
                raise ValueError(f"{name} has no {key}: {line}")
        if "m" in values and number(values["m"]) != 1:
            raise ValueError(f"{name} has m other than 1: {line}")
        # Group: same model, gate, bulk, length, finger width and pair of nodes
        fingers = int(number(values.get("ng", "1")))
        width = number(values["w"])
        key = (model.lower(), gate, bulk, frozenset((drain, source)), values["l"], fingers, round(width * 1e9),
               values.get("pre_layout", ""))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "model": model, "l": values["l"],
                           "pre": values.get("pre_layout"), "w": width, "ng": fingers, "count": 0, "ad": 0.0, "as": 0.0,
                           "pd": 0.0, "ps": 0.0}
            order.append(key)
        group = groups[key]
        # Fingers written source first add their areas the other way round
        same = drain == group["drain"]
        group["count"] += 1
        group["ad"] += number(values["ad"] if same else values["as"])
        group["as"] += number(values["as"] if same else values["ad"])
        group["pd"] += number(values["pd"] if same else values["ps"])
        group["ps"] += number(values["ps"] if same else values["pd"])
    out = []
    for item in order:
        if isinstance(item, str):
            out.append(item)
            continue
        group = groups[item]
        gate, bulk = item[1], item[2]
        # One finger's size, its areas the mean of the group's, times m
        count = group["count"]
        text = (f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {group['model']} "
                f"w={group['w'] * 1e6:.6g}u l={group['l']} ng={group['ng']} m={count} "
                f"ad={group['ad'] / count * 1e12:.6g}p as={group['as'] / count * 1e12:.6g}p "
                f"pd={group['pd'] / count * 1e6:.6g}u ps={group['ps'] / count * 1e6:.6g}u")
        if group["pre"] is not None:
            text += f" pre_layout={group['pre']}"
        out.append(text)
    return out


def main(source, target):
    text = open(source).read().splitlines()
    # Join continuation lines first
    lines = []
    for line in text:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    out, body, before, after = [], None, 0, 0
    for line in lines:
        if line.lower().startswith(".subckt"):
            out.append(line)
            body = []
        elif line.lower().startswith(".ends") and body is not None:
            joined = merged(body)
            before += sum(map(is_mos, body))
            after += sum(map(is_mos, joined))
            out.extend(joined)
            out.append(line)
            body = None
        elif body is not None:
            body.append(line)
        else:
            out.append(line)
    if before == 0:
        raise SystemExit(f"{source}: no MOS device found")
    header = f"* Written by scripts/merge_fingers.py from {source}: {before} fingers merged into {after} devices"
    open(target, "w").write("\n".join([header, *out, ""]))
    print(f"{target}: {before} MOS fingers, {after} devices")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    main(sys.argv[1], sys.argv[2])
