import argparse
import pathlib
import sys

SIZES = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def _lines(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not joined:
                raise NetlistError("the netlist begins with a continuation line")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def _transistor(fields):
    drain, gate, source, body, model = fields[1:6]
    sizes = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals:
            raise NetlistError(f"{fields[0]}: '{field}' is not key=value")
        sizes[key.lower()] = float(value)
    missing = [key for key in ("w", "l", *SIZES) if key not in sizes]
    if missing:
        raise NetlistError(f"{fields[0]}: no {', '.join(missing)}")
    if "nf" in sizes or "m" in sizes:
        raise NetlistError(f"{fields[0]}: already has nf or m")

    # drain and source in name order, so a finger drawn the other way round joins its twin
    if source < drain:
        drain, source = source, drain
        sizes["ad"], sizes["as"] = sizes["as"], sizes["ad"]
        sizes["pd"], sizes["ps"] = sizes["ps"], sizes["pd"]
    return (model, drain, gate, source, body, sizes["l"], sizes["w"]), sizes


def merge(text):
    """Join the fingers of each extracted transistor into one instance with nf.

    Fingers are transistors of one model with the same four nets, length and finger
    width. The instance gets the summed width and the summed junction areas and
    perimeters, as the schematic's multi-finger devices have them, and the name of
    its first finger. Every other line is kept as it is.
    """
    out, fingers, names, seen_ends = [], {}, {}, False
    for line in _lines(text):
        fields = line.split()
        if not fields or line.startswith("*") or fields[0].lower() == ".subckt":
            out.append(line)
        elif fields[0].lower() == ".ends":
            if seen_ends:
                raise NetlistError("more than one .ends")
            seen_ends = True
            for key, group in fingers.items():
                model, drain, gate, source, body, length, width = key
                sums = {size: sum(finger[size] for finger in group) for size in SIZES}
                out.append(
                    f"{names[key]} {drain} {gate} {source} {body} {model} "
                    f"ad={sums['ad']:.6g} pd={sums['pd']:.6g} as={sums['as']:.6g} ps={sums['ps']:.6g} "
                    f"w={width * len(group):.6g} l={length:.6g} nf={len(group)}"
                )
            out.append(line)
        elif fields[0][0] in "Xx" and len(fields) > 5 and "fet" in fields[5]:
            key, sizes = _transistor(fields)
            names.setdefault(key, fields[0])
            fingers.setdefault(key, []).append(sizes)
        elif fields[0][0] in "Xx" and len(fields) > 3 and "cap_mim" in fields[3]:
            out.append(line)
        elif fields[0][0] in "Cc" and len(fields) == 4:
            out.append(line)
        else:
            raise NetlistError(f"unexpected line: {line}")
    if not seen_ends:
        raise NetlistError("no .ends, so the netlist is cut short")
    if not fingers:
        raise NetlistError("no transistor found")
    return "\n".join(out) + "\n", sum(len(group) for group in fingers.values()), len(fingers)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kelbiq.fingers")
    parser.add_argument("extracted", type=pathlib.Path)
    parser.add_argument("merged", type=pathlib.Path)
    arguments = parser.parse_args(argv)
    try:
        text, finger_count, device_count = merge(arguments.extracted.read_text())
    except (OSError, NetlistError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    arguments.merged.write_text(text)
    print(f"fingers: {finger_count} fingers in {device_count} transistors, {arguments.merged}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
