"""Reading SPICE subcircuits: blocks by name and a flat list of leaf devices."""


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Join '+' continuations and drop comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuits(text):
    """name -> (ports, body lines); fails on an unclosed or nested definition."""
    blocks, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current[0]}")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            blocks[current[0].lower()] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} is not closed")
    return blocks


def strip_subcircuits(text, names):
    """The text without the definitions of the named subcircuits."""
    names = {name.lower() for name in names}
    return _select(text, lambda name: name not in names, keep_outside=True)


def keep_subcircuits(text, names):
    """Only the definitions of the named subcircuits."""
    names = {name.lower() for name in names}
    return _select(text, lambda name: name in names, keep_outside=False)


def _select(text, wanted, keep_outside):
    kept, inside, keeping = [], False, keep_outside
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside, keeping = True, wanted(words[1].lower())
        if keeping if inside else keep_outside:
            kept.append(line)
        if words and words[0].lower() == ".ends":
            inside, keeping = False, keep_outside
    return "\n".join(kept) + "\n"


def flatten(blocks, top, leaf_models, prefix="", nets=None, ignore=()):
    """Leaf devices under top as (path, model, {terminal: net}).

    leaf_models maps a model name to its terminal names, e.g.
    {"npn13g2": ("c", "b", "e", "bn")}. Nets are named as ngspice names them
    (x1.x2.net), and ports are replaced by the nets they connect to. Models
    in ignore (passives, ESD) are passed over; any other unknown one fails.
    """
    top = top.lower()
    if top not in blocks:
        raise NetlistError(f"no subcircuit {top}")
    ports, body = blocks[top]
    nets = nets or {}
    devices = []
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        if not words[0].lower().startswith("x"):
            continue
        name, connections, model = words[0], words[1:-1], words[-1].lower()
        path = prefix + name.lower()

        def net(node):
            node = node.lower()
            if node in nets:
                return nets[node]
            if node in ("0", "gnd"):
                return "0"
            return prefix + node

        if model in leaf_models:
            terminals = leaf_models[model]
            if len(connections) != len(terminals):
                raise NetlistError(f"{path}: {model} needs {len(terminals)} nodes")
            devices.append((path, model, {t: net(c) for t, c in zip(terminals, connections)}))
        elif model in blocks:
            child_ports = blocks[model][0]
            if len(connections) != len(child_ports):
                raise NetlistError(f"{path}: {model} has {len(child_ports)} ports, got {len(connections)}")
            child_nets = {port.lower(): net(c) for port, c in zip(child_ports, connections)}
            devices += flatten(blocks, model, leaf_models, path + ".", child_nets, ignore)
        elif model in ignore:
            continue
        else:
            raise NetlistError(f"{path}: unknown subcircuit {model}")
    return devices
