import re

import numpy as np

SIGMA_VTH = 0.010
TRANSISTOR = re.compile(r"(?i)^n\S*$")


class NetlistError(ValueError):
    pass


def _logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"\s\$\s.*$|;.*$", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line has nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def _words(line):
    return re.findall(r"""(?:\{[^}]*\}|'[^']*'|\S)+""", re.sub(r"\s*=\s*", "=", line))


def parse(text):
    """({subcircuit name: (ports, body lines)}, top-level lines)."""
    subcircuits, top, inside = {}, [], None
    for line in _logical_lines(text):
        words = _words(line)
        first = words[0].lower()
        if first == ".subckt":
            if inside:
                raise NetlistError(f"subcircuit {words[1]} starts inside {inside[0]}")
            inside = (words[1].lower(), [word for word in words[2:] if "=" not in word], [])
        elif first == ".ends":
            if not inside:
                raise NetlistError(".ends without .subckt")
            if inside[0] in subcircuits:
                raise NetlistError(f"subcircuit {inside[0]} is defined twice")
            subcircuits[inside[0]] = (inside[1], inside[2])
            inside = None
        elif inside:
            inside[2].append(line)
        else:
            top.append(line)
    if inside:
        raise NetlistError(f"subcircuit {inside[0]} has no .ends")
    return subcircuits, top


def flatten(text, top_instance_lines):
    """Flat device lines for the given instance lines (continuations allowed), with each m=N transistor
    written as N devices.

    Node and element names carry their instance path joined by underscores, behind the element's own
    letter, so they stay valid SPICE names. Returns (lines, transistor names).
    """
    subcircuits, _ = parse(text)
    lines, transistors = [], []

    def node(name, path, mapping):
        if name.lower() in ("0", "gnd"):
            return "0"
        return mapping.get(name.lower()) or (f"{path}_{name}" if path else name)

    def expand(words, path, mapping, depth):
        if depth > 20:
            raise NetlistError("the hierarchy is deeper than 20 levels, or holds itself")
        name = words[0]
        letter = name[0].lower()
        local = f"{path}_{name}" if path else name
        if letter == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            cell = nodes[-1].lower()
            if cell not in subcircuits:
                raise NetlistError(f"{name} calls {nodes[-1]}, which is not defined")
            ports, body = subcircuits[cell]
            if len(ports) != len(nodes) - 1:
                raise NetlistError(f"{name} gives {len(nodes) - 1} nodes to {cell}, which has {len(ports)} ports")
            inner = {port.lower(): node(actual, path, mapping) for port, actual in zip(ports, nodes[:-1])}
            for line in body:
                if line.startswith("."):
                    raise NetlistError(f"{cell} holds a dot card ({line.split()[0]}), which flattening cannot place")
                expand(_words(line), local, inner, depth + 1)
            return
        if letter == "n":
            nodes, model = words[1:5], words[5]
            values = [word for word in words[6:] if not word.lower().startswith("m=")]
            count = [word for word in words[6:] if word.lower().startswith("m=")]
            copies = int(count[0].split("=")[1]) if count else 1
            if copies < 1:
                raise NetlistError(f"{name} has m={copies}")
            for copy in range(copies):
                device = (f"N{local}" if path else name) + (f"_m{copy}" if copies > 1 else "")
                lines.append(" ".join([device, *(node(word, path, mapping) for word in nodes), model, *values]))
                transistors.append(device)
            return
        if letter in "crlvbie":
            passives = {"c": 2, "r": 2, "l": 2, "v": 2, "i": 2, "b": 2, "e": 4}[letter]
            nodes = [node(word, path, mapping) for word in words[1:1 + passives]]
            lines.append(" ".join([f"{name[0]}{local}" if path else name, *nodes, *words[1 + passives:]]))
            return
        raise NetlistError(f"{name}: flattening does not know this element")

    for line in _logical_lines("\n".join(top_instance_lines)):
        expand(_words(line), "", {}, 0)
    return lines, transistors


def with_offsets(lines, transistors, seed, sigma=SIGMA_VTH):
    """The flat lines with each transistor given its own threshold offset, drawn from a fixed seed."""
    draws = dict(zip(transistors, np.random.default_rng(seed).normal(0.0, sigma, len(transistors))))
    result = []
    for line in lines:
        name = line.split()[0]
        if name in draws:
            if "delvtrand" in line.lower():
                raise NetlistError(f"{name} already has an offset")
            line += f" delvtrand={draws[name]:.6e}"
        result.append(line)
    return result, draws
