#!/usr/bin/env python3
import re
import sys

GATE_AREA = 0.06


class LefError(ValueError):
    pass


def add_gate_area(text, area=GATE_AREA):
    """Adds ANTENNAGATEAREA to every input pin of a LEF macro that has none; returns the text and
    the number of pins given one."""
    lines = text.splitlines(keepends=True)
    out = []
    pin = None
    direction = None
    has_area = False
    added = 0
    for line in lines:
        words = line.split()
        if words[:1] == ["PIN"] and len(words) == 2:
            if pin is not None:
                raise LefError(f"pin {words[1]} starts inside pin {pin}")
            pin, direction, has_area = words[1], None, False
        elif pin is not None and words[:1] == ["DIRECTION"]:
            direction = words[1] if len(words) > 1 else None
        elif pin is not None and words[:1] == ["ANTENNAGATEAREA"]:
            has_area = True
        elif pin is not None and words == ["END", pin]:
            if direction is None:
                raise LefError(f"pin {pin} has no direction")
            if direction == "INPUT" and not has_area:
                indent = re.match(r"\s*", line).group(0)
                out.append(f"{indent}  ANTENNAGATEAREA {area} ;\n")
                added += 1
            pin = None
        out.append(line)
    if pin is not None:
        raise LefError(f"pin {pin} has no END")
    if added == 0:
        raise LefError("no input pin without a gate area")
    return "".join(out), added


def main(argv):
    if len(argv) != 2:
        print("usage: lef_antenna.py ABSTRACT_LEF OUTPUT_LEF", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as source:
            text, added = add_gate_area(source.read())
    except (OSError, LefError) as error:
        print(f"lef_antenna: {argv[0]}: {error}", file=sys.stderr)
        return 1
    with open(argv[1], "w") as target:
        target.write(text)
    print(f"lef_antenna: {added} input pins given ANTENNAGATEAREA {GATE_AREA}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
