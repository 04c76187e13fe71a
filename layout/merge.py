#!/usr/bin/env python3
"""Extracted ring, parallel devices merged"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

# Magic writes every finger of a transistor and every MIM unit as its own instance; ngspice
# evaluates each one, so the extracted ring costs 2.7 times its schematic a simulated ns.
# Devices that share all their nets, model and size become one instance with m, which is exact:
# a MOS's junction areas and perimeters are averaged over its fingers, so m times them is the
# drawn total. Resistor segments and every wire capacitance stay as Magic wrote them.

MOS = re.compile(r"^sky130_fd_pr__[np]fet_")
MIM = re.compile(r"^sky130_fd_pr__cap_mim_")
JUNCTION = ("ad", "as", "pd", "ps")


def instance_fields(line):
    """(name, nets, model, parameters) of an X line; parameters in written order."""
    words = line.split()
    params = OrderedDict()
    rest = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        else:
            rest.append(word)
    return words[0], rest[:-1], rest[-1], params


def merge_key(nets, model, params):
    """Devices with equal keys are in parallel: a MOS's drain and source may be exchanged."""
    if MOS.match(model):
        drain, gate, source, body = nets
        ends = tuple(sorted((drain, source)))
        return ("mos", model, ends, gate, body, params.get("w"), params.get("l"))
    if MIM.match(model):
        return ("mim", model, tuple(nets), params.get("w"), params.get("l"))
    return None


def merged_lines(lines):
    groups = OrderedDict()
    out = []
    for line in lines:
        if not line[:1] in "Xx":
            out.append(line)
            continue
        name, nets, model, params = instance_fields(line)
        if "m" in params or "mult" in params:
            out.append(line)
            continue
        key = merge_key(nets, model, params)
        if key is None:
            out.append(line)
            continue
        if key not in groups:
            groups[key] = []
            out.append(key)
        groups[key].append((name, nets, model, params))

    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        members = groups[item]
        name, nets, model, params = members[0]
        merged = OrderedDict(params)
        if item[0] == "mos":
            for key in JUNCTION:
                values = []
                for _, m_nets, _, m_params in members:
                    swapped = m_nets[0] != nets[0]
                    other = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key]
                    values.append(float(m_params[other if swapped else key]))
                merged[key] = f"{sum(values) / len(values):.6g}"
        if len(members) > 1:
            merged["m"] = str(len(members))
        words = [name] + nets + [model] + [f"{k}={v}" for k, v in merged.items()]
        text.append(" ".join(words))
    return text


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge.py MAGIC_NETLIST OUT")
    source = Path(sys.argv[1])
    lines = source.read_text().splitlines()
    if any(line.startswith("+") for line in lines):
        sys.exit("merge.py: continuation lines are not read")
    before = sum(1 for line in lines if line[:1] in "Xx")
    text = merged_lines(lines)
    after = sum(1 for line in text if line[:1] in "Xx")
    text.insert(1, f"* parallel devices merged by layout/merge.py from {source}: "
                   f"{before} instances into {after}")
    Path(sys.argv[2]).write_text("\n".join(text) + "\n")
    print(f"merge: {before} device instances into {after}, written to {sys.argv[2]}")


if __name__ == "__main__":
    main()
