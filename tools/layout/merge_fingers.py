"""Merge the parallel MOS fingers of Magic's flat extraction into one device with m.

Magic writes each finger of a drawn MOS as a device of its own, so the slicer bank's DAC and
tails come out as about 700 transistors where the schematic has 55, and every bench that
holds the block runs two to three times longer. Fingers with the same model, size, gate, bulk
and pair of diffusion nets are one device with m fingers. Their diffusion areas and perimeters
are averaged with each finger's drain and source taken in the kept device's orientation, so m
times the result is the drawn total. Every other line (HBTs, resistors, MIM and wiring
capacitors) is copied as it is.
"""
import argparse
import sys

DIFFUSION = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(Exception):
    pass


def cards(text):
    """Lines with continuations joined, comments kept as they are."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    return joined


def parameters(words, line):
    found = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise NetlistError(f"wanted name=value, got {word!r} in: {line}")
        found[name.lower()] = value
    return found


def number(text, line):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    try:
        if text[-1].lower() in scale:
            return float(text[:-1]) * scale[text[-1].lower()]
        return float(text)
    except (ValueError, IndexError):
        raise NetlistError(f"not a number: {text!r} in: {line}") from None


def merge(text, cell):
    lines = cards(text)
    starts = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise NetlistError(f"wanted one .subckt {cell}, found {len(starts)}")
    start = starts[0]
    ends = [k for k in range(start + 1, len(lines)) if lines[k].lower().startswith(".ends")]
    if not ends:
        raise NetlistError(f".subckt {cell} has no .ends")
    end = ends[0]

    groups, order, kept = {}, [], []
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or not words[0].lower().startswith("x") or len(words) < 6 \
                or not words[5].lower().startswith("sg13_"):
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model = words[:6]
        values = parameters(words[6:], line)
        for key in ("w", "l"):
            if key not in values:
                raise NetlistError(f"no {key} in: {line}")
        if "m" in values:
            raise NetlistError(f"already multiplied: {line}")
        others = tuple(sorted((key, value) for key, value in values.items() if key not in DIFFUSION))
        key = (model.lower(), gate, bulk, frozenset((drain, source)), others)
        if key not in groups:
            groups[key] = {"name": name, "nodes": (drain, gate, source, bulk), "model": model,
                           "values": values, "fingers": []}
            order.append(key)
        group = groups[key]
        swapped = drain != group["nodes"][0]
        diffusion = {}
        for side in DIFFUSION:
            if side in values:
                diffusion[DIFFUSION[side] if swapped else side] = number(values[side], line)
        group["fingers"].append(diffusion)

    merged = []
    for key in order:
        group = groups[key]
        count = len(group["fingers"])
        words = [group["name"], *group["nodes"], group["model"]]
        for parameter, value in group["values"].items():
            if parameter in DIFFUSION:
                values = [finger[parameter] for finger in group["fingers"] if parameter in finger]
                if len(values) != count:
                    raise NetlistError(f"{group['name']}: {parameter} missing on some fingers")
                scale = 1e-12 if parameter in ("as", "ad") else 1e-6
                unit = "p" if parameter in ("as", "ad") else "u"
                value = f"{sum(values) / count / scale:.6g}{unit}"
            words.append(f"{parameter}={value}")
        if count > 1:
            words.append(f"m={count}")
        merged.append(" ".join(words))

    body = lines[:start + 1] + merged + kept + lines[end:]
    return "\n".join(body) + "\n", sum(len(groups[key]["fingers"]) for key in order), len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("extracted", help="Magic's netlist, as signoff extract writes it")
    parser.add_argument("output")
    parser.add_argument("--cell", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.extracted) as handle:
            text = handle.read()
        result, fingers, devices = merge(text, args.cell)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(f"* {args.cell}: Magic's extraction with parallel MOS fingers merged, "
                     f"written by tools/layout/merge_fingers.py\n")
        handle.write(result)
    print(f"{args.cell}: {fingers} MOS fingers into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
