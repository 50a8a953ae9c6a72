# Threshold mismatch draws

import math
import re

# Threshold voltage sigma of a one-fin device, in volts
SIGMA_ONE_FIN = 25e-3


class MismatchError(ValueError):
    pass


def logical_lines(text):
    """Lines of a netlist with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def split_comment(line):
    """A device line and its inline comment, which starts at ' $' or ' ;'."""
    match = re.search(r"\s[$;]", line)
    if not match:
        return line, ""
    return line[:match.start()], line[match.start():]


def cell_lines(netlist_text, cell):
    """The logical lines of one .subckt, from its header to its .ends."""
    lines = logical_lines(netlist_text)
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", line.strip(), re.I)]
    if not starts:
        raise MismatchError(f"no .subckt {cell} in the netlist")
    if len(starts) > 1:
        raise MismatchError(f".subckt {cell} appears {len(starts)} times in the netlist")
    body = []
    for line in lines[starts[0]:]:
        body.append(line)
        if re.match(r"\.ends\b", line.strip(), re.I):
            return body
        if len(body) > 1 and re.match(r"\.subckt\b", line.strip(), re.I):
            raise MismatchError(f".subckt {cell} holds a nested .subckt")
    raise MismatchError(f".subckt {cell} has no .ends")


def device_fins(name, line):
    """Fin count of a BSIM-CMG instance: nfin times nf times m."""
    sizes = {}
    for key, value in re.findall(r"\b(nfin|nf|m)\s*=\s*(\S+)", line, re.I):
        key = key.lower()
        if key in sizes:
            raise MismatchError(f"device {name} gives {key} twice")
        if not re.fullmatch(r"\d+", value):
            raise MismatchError(f"device {name} has {key}={value}, not a whole number")
        sizes[key] = int(value)
    if "nfin" not in sizes:
        raise MismatchError(f"device {name} has no nfin")
    fins = sizes["nfin"] * sizes.get("nf", 1) * sizes.get("m", 1)
    if fins < 1:
        raise MismatchError(f"device {name} has {fins} fins")
    return fins


def mismatched_cell(netlist_text, cell, new_name, rng):
    """A copy of a cell renamed new_name, with a drawn delvtrand on every transistor.

    Each draw has a sigma of SIGMA_ONE_FIN over the root of the device's fins and
    is taken from rng in netlist order. Returns the subcircuit text and a list of
    (device, fins, volts).
    """
    if not re.fullmatch(r"[A-Za-z_][\w]*", new_name or ""):
        raise MismatchError(f"'{new_name}' is not a subcircuit name")
    body = cell_lines(netlist_text, cell)

    # rename the header and the closing line
    header = body[0].split()
    header[1] = new_name
    text = [" ".join(header)]
    draws = []

    for line in body[1:-1]:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            text.append(line)
            continue
        letter = stripped[0].upper()
        name = stripped.split()[0]

        # BSIM-CMG instances are N devices; an M device would run without its draw
        if letter == "M":
            raise MismatchError(f"{cell}: device {name} is an M instance, not a BSIM-CMG (N) one")
        if letter == "X":
            raise MismatchError(f"{cell}: instance {name} of a subcircuit would keep its devices matched")
        if letter != "N":
            text.append(line)
            continue

        device, comment = split_comment(line)
        if re.search(r"\bdelvtrand\s*=", device, re.I):
            raise MismatchError(f"{cell}: device {name} already has a delvtrand")
        fins = device_fins(name, device)
        volts = float(rng.normal(0.0, SIGMA_ONE_FIN / math.sqrt(fins)))
        draws.append((name, fins, volts))
        text.append(f"{device.rstrip()} delvtrand={volts:.6e}{comment}")

    if not draws:
        raise MismatchError(f"{cell} holds no BSIM-CMG device")
    closing = body[-1].split()
    text.append(".ends" if len(closing) == 1 else f".ends {new_name}")
    return "\n".join(text) + "\n", draws
