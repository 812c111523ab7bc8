#!/usr/bin/env python3
"""Derive a DC deck from a co-simulated whole-circuit deck.

usage: dc_deck.py DECK CONTROL OUT [NAME=VALUE ...] [tie:NODE=EXPRESSION ...] [off:INSTANCE=NODE ...]
                  [drop:INSTANCE=1 ...]

The DC searches of a whole-circuit bench run on this deck, derived from its transient deck, so that the logic and
the bridges that drive the analog pins are held at fixed levels. It keeps every line of DECK in its place (models, mismatch seed, cells and devices
alike, so that the mismatch draws are the same) except that:
- each dac_bridge instance becomes 0 V sources on its outputs, so that every pin it drove is held low, or at
  EXPRESSION for a node named in tie:NODE=EXPRESSION,
- the other XSPICE instances (digital sources and gates, adc_bridge) are left out, and so is each instance named
  in drop:INSTANCE=1 (a subcircuit of digital gates, for example),
- each NODE of an instance named in off:INSTANCE=NODE (repeated, or NODE,NODE) is tied to 0 V in that instance
  alone, which switches a block off (for example a regulator whose high-gain loops need gmin stepping at every DC
  point) while its devices stay in the deck,
- the deck's control block and .end are replaced by CONTROL, in which {NAME} is replaced by VALUE and each line
  .include FILE is replaced by that file, named relative to CONTROL.
"""

import os
import re
import sys


def bridges(deck):
    """Model names of the deck's dac_bridge models."""
    return {match[1].lower() for match in re.finditer(r"(?im)^\.model\s+(\S+)\s+dac_bridge\b", deck)}


def derive(deck, control, values, ties=None, offs=None, drops=None):
    ties = {node.lower(): level for node, level in (ties or {}).items()}
    drops = {name.lower() for name in (drops or [])}
    offs = {name.lower(): [node.lower() for node in nodes] for name, nodes in (offs or {}).items()}
    joined = re.sub(r"\n\+", " ", deck)
    drivers = bridges(joined)
    lines, inside, found = [], False, 0
    for line in joined.split("\n"):
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            inside = True
        if inside:
            inside = word != ".endc"
            continue
        if word == ".end":
            break
        if word in offs:
            nodes = offs.pop(word)
            words = line.split()
            if not all(node in (item.lower() for item in words[1:-1]) for node in nodes):
                raise ValueError(f"{word} has no node {', '.join(nodes)}")
            lines.append(" ".join(f"{item}_{word}_off" if item.lower() in nodes and 0 < index < len(words) - 1 else item
                                  for index, item in enumerate(words)))
            lines += [f"v{word}_{node}_off {node}_{word}_off 0 0" for node in nodes]
            continue
        if word in drops:
            drops.discard(word)
            continue
        if word.startswith("a"):
            words = line.replace("[", " [ ").replace("]", " ] ").split()
            if words[-1].lower() not in drivers:
                continue
            match = re.fullmatch(r"(\S+)\s*\[([^\]]*)\]\s*\[([^\]]*)\]\s*(\S+)\s*", line)
            if not match:
                raise ValueError(f"a dac_bridge instance is not of the form NAME [IN] [OUT] MODEL: {line[:80]}")
            lines += [f"v{match[1]}_{node} {node} 0 {ties.pop(node.lower(), 0)}" for node in match[3].split()]
            found += 1
            continue
        lines.append(line)
    if drivers and not found:
        raise ValueError("no dac_bridge instance was found")
    if ties:
        raise ValueError(f"no dac_bridge drives {', '.join(sorted(ties))}")
    if offs:
        raise ValueError(f"no instance {', '.join(sorted(offs))} was found")
    if drops:
        raise ValueError(f"no instance {', '.join(sorted(drops))} was found to drop")
    missing = sorted(set(re.findall(r"\{(\w+)\}", control)) - set(values))
    if missing:
        raise ValueError(f"no value given for {', '.join(missing)}")
    for name, value in values.items():
        control = control.replace("{" + name + "}", value)
    return "\n".join(lines + [control.rstrip(), ".end"]) + "\n"


def read_control(path):
    lines = []
    for line in open(path).read().split("\n"):
        match = re.fullmatch(r"\s*\.include\s+(\S+)\s*", line, re.I)
        lines += open(os.path.join(os.path.dirname(path), match[1])).read().split("\n") if match else [line]
    return "\n".join(lines)


def main(arguments):
    if len(arguments) < 3 or any("=" not in word for word in arguments[3:]):
        print(__doc__, file=sys.stderr)
        return 2
    deck, control, target = arguments[:3]
    pairs = [word.split("=", 1) for word in arguments[3:]]
    values = {name: value for name, value in pairs if not name.startswith(("tie:", "off:", "drop:"))}
    drops = [name[5:] for name, _ in pairs if name.startswith("drop:")]
    ties = {name[4:]: value for name, value in pairs if name.startswith("tie:")}
    offs = {}
    for name, value in pairs:
        if name.startswith("off:"):
            offs.setdefault(name[4:], []).extend(value.split(","))
    try:
        text = derive(open(deck).read(), read_control(control), values, ties, offs, drops)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    open(target, "w").write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
