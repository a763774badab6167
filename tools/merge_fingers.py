#!/usr/bin/env python3
# ============================================================================
# merge_fingers.py   Parallel MOS fingers of an extraction as one device
# ============================================================================

import argparse
import os
import re
import sys

MOS_MODEL = re.compile(r"sg13_(lv|hv)_(nmos|pmos)", re.IGNORECASE)
JUNCTION  = ("ad", "pd", "as", "ps")
SIZES     = ("w", "l")
DOT_CARDS = (".subckt", ".ends", ".global", ".param")

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0,
          "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)[a-z]*")

# The kit's MOS subcircuits compute all four junction values from w and ng
# where as <= 1e-50, and ignore those given. Magic writes as=0 on a finger
# whose source area it has put on another, so such fingers are merged only
# among themselves, keep as=0 and are not oriented.
AUTO_AREA = 1e-50


class NetlistError(Exception):
    pass


def number(text, where):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    return float(match[1]) * SCALES[match[2]]


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def logical_lines(text, path):
    """Lines with their continuations, as (first line number, physical lines)."""
    joined = []
    for index, line in enumerate(text.split("\n"), start=1):
        if line.startswith("+"):
            if not joined or not joined[-1][1][0].strip() or joined[-1][1][0].lstrip().startswith("*"):
                raise NetlistError(f"{path}:{index}: continuation with no line to continue")
            joined[-1][1].append(line)
        else:
            joined.append((index, [line]))
    return joined


class Device:
    def __init__(self, words, where, physical):
        self.physical = physical
        self.name = words[0]
        nodes = [word for word in words[1:] if "=" not in word]
        first_value = next((n for n, word in enumerate(words) if "=" in word), len(words))
        if any("=" not in word for word in words[first_value:]):
            raise NetlistError(f"{where}: a node or model after a parameter")
        if len(nodes) != 5:
            raise NetlistError(f"{where}: {len(nodes) - 1} nodes on a MOS device, not 4")
        self.drain, self.gate, self.source, self.bulk, self.model = nodes

        self.keys = []
        self.values = {}
        for word in words[first_value:]:
            key, _, value = word.partition("=")
            key = key.lower()
            if not key or not value:
                raise NetlistError(f"{where}: '{word}' is no parameter")
            if key in self.values:
                raise NetlistError(f"{where}: {key} given twice")
            self.keys.append(key)
            self.values[key] = value

        for key in SIZES:
            if key not in self.values:
                raise NetlistError(f"{where}: no {key}")
        self.number = {key: number(self.values[key], where)
                       for key in (*SIZES, *JUNCTION, "m") if key in self.values}
        for key in (*SIZES, "m"):
            if key in self.number and self.number[key] <= 0:
                raise NetlistError(f"{where}: {key} is not positive")
        self.count = self.number.get("m", 1.0)
        self.auto = self.number.get("as", 0.0) <= AUTO_AREA

    def group(self):
        others = tuple(sorted((key, value.lower()) for key, value in self.values.items()
                              if key not in (*JUNCTION, *SIZES, "m")))
        return (self.model.lower(), self.gate, self.bulk, tuple(sorted((self.drain, self.source))),
                self.number["w"], self.number["l"], others, self.auto)

    def oriented(self, drain):
        """Junction values of this device as seen with drain as its drain."""
        values = {key: self.number.get(key, 0.0) for key in JUNCTION}
        if self.drain == drain or self.auto:
            return values
        return {"ad": values["as"], "pd": values["ps"], "as": values["ad"], "ps": values["pd"]}


def read(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None

    items = []
    subcircuits = 0
    inside = False
    for first, physical in logical_lines(text, path):
        where = f"{path}:{first}"
        words = " ".join([physical[0], *(line[1:] for line in physical[1:])]).split()
        if not words or words[0].startswith("*"):
            items.append(physical)
            continue
        head = words[0].lower()

        if head.startswith("."):
            if head not in DOT_CARDS:
                raise NetlistError(f"{where}: {words[0]} is not expected in an extraction")
            if head == ".subckt":
                if inside or len(words) < 2:
                    raise NetlistError(f"{where}: unexpected .subckt")
                inside = True
                subcircuits += 1
            elif head == ".ends":
                if not inside:
                    raise NetlistError(f"{where}: .ends with no .subckt")
                inside = False
            items.append(physical)
            continue

        if not inside:
            raise NetlistError(f"{where}: element outside the .subckt")
        letter = head[0]
        if letter in "cr":
            if len(words) < 4:
                raise NetlistError(f"{where}: {words[0]} needs two nodes and a value")
            number(words[3], where)
            items.append(physical)
        elif letter == "x":
            if any(MOS_MODEL.fullmatch(word) for word in words[1:]):
                items.append(Device(words, where, physical))
            elif len([word for word in words[1:] if "=" not in word]) < 2:
                raise NetlistError(f"{where}: {words[0]} has no nodes or no subcircuit")
            else:
                items.append(physical)
        else:
            raise NetlistError(f"{where}: {words[0]} is no MOS, capacitor, resistor or subcircuit")

    if inside:
        raise NetlistError(f"{path}: .subckt with no .ends")
    if subcircuits != 1:
        raise NetlistError(f"{path}: {subcircuits} .subckt blocks, not one")
    if not any(isinstance(item, Device) for item in items):
        raise NetlistError(f"{path}: no MOS device")
    return items


# ----------------------------------------------------------------------------
# Merging
# ----------------------------------------------------------------------------

def value_text(value):
    return f"{value:.10g}"


def merged_line(devices):
    first = devices[0]
    count = sum(device.count for device in devices)

    # junction sums on the first finger's drain and source
    totals = dict.fromkeys(JUNCTION, 0.0)
    for device in devices:
        for key, value in device.oriented(first.drain).items():
            totals[key] += device.count * value
    values = dict(first.values)
    keys = list(first.keys)
    for key in JUNCTION:
        if key in values or totals[key]:
            values[key] = "0" if first.auto and key == "as" else value_text(totals[key] / count)
            if key not in keys:
                keys.append(key)

    # m enters the kit's model as PSP's mult, and its threshold and mobility
    # draws scale as 1/sqrt(m w l). Its absolute width and length draws are
    # taken once for the whole group, which is pessimistic for the tuning
    # steps under mismatch.
    values["m"] = value_text(count)
    if "m" not in keys:
        keys.append("m")

    nodes = [first.name, first.drain, first.gate, first.source, first.bulk, first.model]
    return " ".join([*nodes, *(f"{key}={values[key]}" for key in keys)])


def merge(items):
    groups = {}
    for item in items:
        if isinstance(item, Device):
            groups.setdefault(item.group(), []).append(item)

    lines = []
    for item in items:
        if not isinstance(item, Device):
            lines.extend(item)
            continue
        members = groups[item.group()]
        if item is not members[0]:
            continue
        if len(members) == 1:
            lines.extend(item.physical)
        else:
            lines.append(merged_line(members))
    return lines, len(groups)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Merge parallel MOS fingers of a flat extracted netlist")
    parser.add_argument("source", help="flat netlist written by signoff extract")
    parser.add_argument("target", help="merged netlist to write")
    arguments = parser.parse_args()

    # A stale target is removed first, so that nothing downstream simulates it
    if os.path.exists(arguments.target):
        os.remove(arguments.target)
    try:
        items = read(arguments.source)
    except NetlistError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1

    devices = sum(1 for item in items if isinstance(item, Device))
    lines, groups = merge(items)
    header = (f"* Generated by tools/merge_fingers.py from {arguments.source}: "
              f"{devices} MOS fingers merged into {groups} devices")

    folder = os.path.dirname(arguments.target)
    if folder:
        os.makedirs(folder, exist_ok=True)
    partial = arguments.target + ".partial"
    with open(partial, "w") as handle:
        handle.write("\n".join([header, *lines]).rstrip("\n") + "\n")
    os.replace(partial, arguments.target)
    print(f"merge_fingers: {arguments.target}: {devices} MOS fingers as {groups} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
