#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fold.py    resistor bodies folded out of an extracted cell
# ----------------------------------------------------------------------------
"""Fold the floating resistor bodies out of a netlist extracted by Magic.

Magic gives the body of every rppd or rhigh segment a node of its own, tied
to ground only through a high-value resistor and otherwise touching nothing
but capacitors. Its capacitance to VSS repeats the body capacitance that the
kit's resistor model already holds, and its many small couplings make the
simulator slow. Each body node is found by structure alone: a node with one
high-value tie and nothing but capacitors besides. Its capacitors to VSS and
to other bodies are dropped, every other coupling is moved onto VSS, and the
node and its tie go. Every device stays.

The extraction also drops instance options that are no geometry, such as
selft on npn13g2. Given the schematic, each such option that every instance
of its model carries there is set on every extracted instance of the model.
"""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

TIE_OHMS     = 1e12    # a resistor at least this large to ground is a body tie
DROPPED      = {"npn13g2": "selft"}   # instance option that the extraction loses, by model
KEEP_SHARE   = 0.5     # least share of the extracted capacitance to keep
GROUNDS      = {"0", "gnd"}
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


class FoldError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise FoldError(f"'{text}' is not a value")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


# ============================================================================
# reading
# ============================================================================
def read(text):
    """Header, port list, elements and tail of the one subcircuit in text.

    Each element is (kind, name, nodes, value or None, line). Continuation
    lines are joined first.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())

    header, ports, elements, tail = [], None, [], []
    for line in lines:
        words = line.split()
        if ports is None:
            if words and words[0].lower() == ".subckt":
                if len(words) < 3:
                    raise FoldError(f"subcircuit line with no ports: {line}")
                ports = words[2:]
            header.append(line)
            continue
        if tail or (words and words[0].lower() == ".ends"):
            tail.append(line)
            continue
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].upper()
        if kind == "C" or kind == "R":
            if len(words) < 4:
                raise FoldError(f"two-terminal element without a value: {line}")
            elements.append((kind, words[0], words[1:3], value(words[3]), line))
        elif kind == "X":
            nodes = [word for word in words[1:] if "=" not in word][:-1]
            if not nodes:
                raise FoldError(f"instance without nodes: {line}")
            elements.append((kind, words[0], nodes, None, line))
        else:
            raise FoldError(f"element of unknown kind: {line}")
    if ports is None:
        raise FoldError("no .subckt line")
    if not tail:
        raise FoldError("no .ends line")
    return header, ports, elements, tail


def model(line):
    """Model or subcircuit name of an instance line, in lower case."""
    words = [word for word in line.split()[1:] if "=" not in word]
    if not words:
        raise FoldError(f"instance without a model: {line}")
    return words[-1].lower()


# ============================================================================
# dropped instance options
# ============================================================================
def options(schematic):
    """Option values by model, where every schematic instance of the model has the same one."""
    found = defaultdict(set)
    lines = []
    for line in schematic.splitlines():
        line = re.split(r"\s[;$]", line, maxsplit=1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    for line in lines:
        if not line or line[0] not in "Xx" or model(line) not in DROPPED:
            continue
        option = DROPPED[model(line)]
        values = {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in line.split() if "=" in word}
        found[model(line)].add(values.get(option))
    chosen = {}
    for name, values in found.items():
        if len(values) != 1:
            shown = ", ".join(sorted(str(value) for value in values))
            raise FoldError(f"the schematic's {name} instances differ in {DROPPED[name]} ({shown})")
        value = values.pop()
        if value is not None:
            chosen[name] = value
    return chosen


def restore(elements, chosen):
    """Elements with each chosen option added to the instances that lack it, and their count."""
    result, count = [], 0
    for kind, name, nodes, farads, line in elements:
        if kind == "X" and model(line) in chosen:
            option = DROPPED[model(line)]
            if not any(word.lower().startswith(option + "=") for word in line.split()):
                line = f"{line} {option}={chosen[model(line)]}"
                count += 1
        result.append((kind, name, nodes, farads, line))
    return result, count


# ============================================================================
# folding
# ============================================================================
def bodies(ports, elements):
    """Nodes tied to ground by one high-value resistor and touching only capacitors."""
    touches = defaultdict(list)
    for element in elements:
        for node in set(element[2]):
            touches[node].append(element)

    found = set()
    for kind, name, nodes, ohms, line in elements:
        if kind != "R" or ohms < TIE_OHMS:
            continue
        ends = [node for node in nodes if node.lower() not in GROUNDS]
        if len(ends) != 1:
            raise FoldError(f"high-value resistor not tied to ground: {line}")
        found.add(ends[0])

    for node in found:
        if node in ports:
            raise FoldError(f"body node {node} is a port")
        ties = [e for e in touches[node] if e[0] == "R"]
        others = [e for e in touches[node] if e[0] not in "CR"]
        if len(ties) != 1 or others:
            touching = ", ".join(e[1] for e in ties + others)
            raise FoldError(f"body node {node} touches more than capacitors and one tie: {touching}")
    return found


def fold(ports, elements, ground="VSS"):
    """Elements with the bodies folded out, and the capacitance before and after."""
    if ground not in ports:
        raise FoldError(f"ground net {ground} is not a port")
    found = bodies(ports, elements)
    before = sum(e[3] for e in elements if e[0] == "C")

    kept, moved = [], defaultdict(float)
    for element in elements:
        kind, name, nodes, farads, line = element
        if found.intersection(nodes):
            if kind == "R":
                continue
            if kind != "C":
                raise FoldError(f"{name} joins a body node")
            others = [node for node in nodes if node not in found]
            if not others:
                continue                                 # body to body
            other = others[0]
            if other == ground or other.lower() in GROUNDS:
                continue                                 # repeats the model's own
            moved[other] += farads
            continue
        kept.append(element)

    # merge moved couplings into existing capacitors to ground where they exist
    result = []
    for kind, name, nodes, farads, line in kept:
        if kind == "C" and ground in nodes and len(set(nodes)) == 2:
            other = nodes[0] if nodes[1] == ground else nodes[1]
            if other in moved:
                farads += moved.pop(other)
                line = f"{name} {other} {ground} {farads:.6g}"
        result.append((kind, name, nodes, farads, line))
    for index, (other, farads) in enumerate(sorted(moved.items())):
        result.append(("C", f"Cfold{index}", [other, ground], farads,
                       f"Cfold{index} {other} {ground} {farads:.6g}"))

    after = sum(e[3] for e in result if e[0] == "C")
    if before > 0 and after < KEEP_SHARE * before:
        raise FoldError(f"only {after * 1e15:.1f} of {before * 1e15:.1f} fF kept, "
                        f"below {KEEP_SHARE:.0%}")
    return result, found, before, after


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=Path, help="netlist extracted by Magic")
    parser.add_argument("target", type=Path, help="folded netlist to write")
    parser.add_argument("--ground", default="VSS", help="port that takes the moved couplings")
    parser.add_argument("--schematic", type=Path, help="schematic whose dropped instance options are restored")
    args = parser.parse_args()

    if not args.source.is_file():
        raise FoldError(f"{args.source} is missing")
    chosen = {}
    if args.schematic is not None:
        if not args.schematic.is_file():
            raise FoldError(f"{args.schematic} is missing")
        chosen = options(args.schematic.read_text())
    header, ports, elements, tail = read(args.source.read_text())
    result, found, before, after = fold(ports, elements, args.ground)
    result, restored = restore(result, chosen)

    devices = sum(1 for e in elements if e[0] == "X")
    lines = [f"* Generated by tools/fold.py from {args.source.name}: "
             f"{len(found)} resistor bodies folded, {after * 1e15:.1f} of {before * 1e15:.1f} fF kept, "
             f"{restored} instance options restored"]
    lines += header + [e[4] for e in result] + tail
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text("\n".join(lines) + "\n")
    print(f"{args.target}: {devices} devices, {len(found)} bodies folded, "
          f"{after * 1e15:.1f} of {before * 1e15:.1f} fF kept, {restored} instance options restored")


if __name__ == "__main__":
    try:
        main()
    except (FoldError, OSError) as error:
        print(f"fold: {error}", file=sys.stderr)
        sys.exit(1)
