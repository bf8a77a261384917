"""Merge the parallel fingers of an extracted netlist into one MOS instance each, for simulation.

Magic extracts every finger of a drawn transistor as a device of its own: the op-amp's 13 MOS become 217,
which doubles the time of a whole-converter transient. Fingers that share drain, gate, source (either way
round) and bulk, with the same model, length and other parameters, are one transistor: this writes them as
one instance with the widths, the finger counts (ng) and the junction areas and perimeters summed (a finger
drawn source-for-drain adds its ad to as and its pd to ps). Everything else (capacitors, resistors, other
devices, comments, the subcircuit lines) is copied as it is, in its order; a merged instance stands where
its first finger stood and keeps that finger's name.

    python3 -m tools.merge_fingers IN.spice OUT.spice

Exits non-zero on a missing file, a MOS line it can't read, or a parameter that is not a number.
"""
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    """The netlist can't be read."""


def number(text):
    """A SPICE number with an optional scale suffix (1.9p, 10u, 4meg)."""
    t = text.strip().lower()
    for suf in sorted(SUFFIX, key=len, reverse=True):
        if t.endswith(suf):
            try:
                return float(t[: -len(suf)]) * SUFFIX[suf]
            except ValueError:
                break
    try:
        return float(t)
    except ValueError as err:
        raise NetlistError(f"not a number: {text!r}") from err


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    out = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] = out[-1] + " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def parse_mos(line):
    """(name, d, g, s, b, model, {param: text}) of a MOS instance line, or None for other lines."""
    words = line.split()
    if len(words) < 6 or not words[0][:1] in "Xx" or words[5].lower() not in MOS_MODELS:
        return None
    params = {}
    for w in words[6:]:
        if "=" not in w:
            raise NetlistError(f"MOS line with a parameter that is not key=value: {line!r}")
        k, v = w.split("=", 1)
        params[k.lower()] = v
    for k in ("w", "l"):
        if k not in params:
            raise NetlistError(f"MOS line without {k}: {line!r}")
    return words[0], words[1], words[2], words[3], words[4], words[5].lower(), params


def merge(text):
    """The netlist text with parallel fingers merged; returns (text, fingers read, instances written)."""
    lines = logical_lines(text)
    groups = {}            # key -> index into out
    out = []               # each: str line, or a dict of a merged MOS
    fingers = 0
    for line in lines:
        mos = parse_mos(line)
        if mos is None:
            out.append(line)
            continue
        fingers += 1
        name, d, g, s, b, model, params = mos
        if number(params.get("m", "1")) != 1:
            raise NetlistError(f"m other than 1 is not merged: {line!r}")
        other = tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED + ("ng", "m")))
        key = (model, g, b, frozenset((d, s)), number(params["l"]), other)
        vals = {k: number(params[k]) if k in params else 0.0 for k in SUMMED}
        ng = number(params.get("ng", "1"))
        if key in groups:
            m = out[groups[key]]
            if (d, s) != (m["d"], m["s"]):        # drawn the other way round: its drain is the source
                vals["ad"], vals["as"] = vals["as"], vals["ad"]
                vals["pd"], vals["ps"] = vals["ps"], vals["pd"]
            for k in SUMMED:
                m["vals"][k] += vals[k]
            m["ng"] += ng
        else:
            groups[key] = len(out)
            out.append({"name": name, "d": d, "g": g, "s": s, "b": b, "model": model, "vals": vals,
                        "ng": ng, "other": other, "l": params["l"]})
    text_out = []
    for item in out:
        if isinstance(item, str):
            text_out.append(item)
            continue
        v = item["vals"]
        words = [item["name"], item["d"], item["g"], item["s"], item["b"], item["model"],
                 f"w={v['w']:.6g}", f"l={item['l']}", f"ng={int(round(item['ng']))}",
                 f"ad={v['ad']:.6g}", f"as={v['as']:.6g}", f"pd={v['pd']:.6g}", f"ps={v['ps']:.6g}"]
        words += [f"{k}={val}" for k, val in item["other"] if k != "l"]
        text_out.append(" ".join(words))
    written = sum(1 for item in out if not isinstance(item, str))
    return "\n".join(text_out) + "\n", fingers, written


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m tools.merge_fingers IN.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as fh:
            text = fh.read()
        merged, fingers, written = merge(text)
    except (OSError, NetlistError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    head = (f"* generated by tools/merge_fingers.py from {argv[1]}: {fingers} MOS fingers written as "
            f"{written} instances\n")
    with open(argv[2], "w") as fh:
        fh.write(head + merged)
    print(f"merge_fingers: {argv[1]}: {fingers} MOS fingers, {written} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
