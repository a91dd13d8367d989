import argparse
import json
import re
import sys
from pathlib import Path

KIT_LIBRARY = "sg13g2_pr/"
SIZES = {
    "sg13_lv_nmos": ("w", "l", "ng"),
    "sg13_lv_pmos": ("w", "l", "ng"),
    "rppd": ("w", "l", "b"),
    "cap_cmim": ("w", "l"),
}
LENGTHS = ("w", "l")
ATTRIBUTE = re.compile(r'(?<![^\s])([A-Za-z_]\w*)=("(?:[^"\\]|\\.)*"|\S*)')


class ViewError(Exception):
    pass


def load_design(path):
    path = Path(path)
    try:
        design = json.loads(path.read_text())
    except FileNotFoundError:
        raise ViewError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ViewError(f"{path}: unreadable design ({error})") from None
    cells = design.get("cells") if isinstance(design, dict) else None
    if not isinstance(cells, dict) or not cells:
        raise ViewError(f"{path}: no cells")
    for cell, body in cells.items():
        devices = body.get("devices") if isinstance(body, dict) else None
        if not isinstance(devices, dict):
            raise ViewError(f"{path}: cell {cell} has no devices")
        for name, device in devices.items():
            check_device(path, cell, name, device)
    return design


def check_device(path, cell, name, device):
    where = f"{path}: device {name} of {cell}"
    if not isinstance(device, dict):
        raise ViewError(f"{where} is not a table")
    model = device.get("model")
    if model not in SIZES:
        raise ViewError(f"{where} has an unknown model {model!r}")
    for key in SIZES[model]:
        value = device.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ViewError(f"{where} has no number for {key}")
        if key in LENGTHS and not value > 0:
            raise ViewError(f"{where} has {key} = {value}")
        if key == "ng" and (value != int(value) or value < 1):
            raise ViewError(f"{where} has ng = {value}")
        if key == "b" and (value != int(value) or value < 0):
            raise ViewError(f"{where} has b = {value}")


def size_text(key, value):
    if key in LENGTHS:
        return f"{value:.10g}u"
    return str(int(value))


# SCHEMATIC PARSING

def braced(text, start):
    depth = 0
    i = start
    while i < len(text):
        char = text[i]
        if char == "\\":
            i += 2
            continue
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return i + 1
        i += 1
    raise ValueError("unclosed brace")


def elements(text):
    """Yield the tag, span and brace blocks of every element. A brace block may span lines, an element may not."""
    i = 0
    while i < len(text):
        while i < len(text) and text[i] in " \t\r\n":
            i += 1
        if i >= len(text):
            return
        start = i
        tag = text[i]
        blocks = []
        i += 1
        while i < len(text) and text[i] != "\n":
            if text[i] == "{":
                end = braced(text, i)
                blocks.append((i + 1, end - 1))
                i = end
            else:
                i += 1
        yield tag, start, i, blocks


def attributes(block):
    return {match.group(1): (match.group(2).strip('"'), match.span(2)) for match in ATTRIBUTE.finditer(block)}


def instances(text):
    found = {}
    for tag, _, _, blocks in elements(text):
        if tag != "C" or len(blocks) < 2:
            continue
        symbol = text[blocks[0][0]:blocks[0][1]]
        if not symbol.startswith(KIT_LIBRARY):
            continue
        start, end = blocks[-1]
        values = attributes(text[start:end])
        name = values.get("name", ("", None))[0]
        if not name:
            raise ValueError(f"a {symbol} instance has no name")
        if name in found:
            raise ValueError(f"instance {name} is placed twice")
        model = values.get("model", (Path(symbol).stem, None))[0]
        found[name] = (model, start, end)
    return found


def resized(block, sizes):
    values = attributes(block)
    edits = []
    missing = []
    for key, value in sizes.items():
        if key in values:
            edits.append((values[key][1], value))
        else:
            missing.append(f"{key}={value}")
    for (start, end), value in sorted(edits, reverse=True):
        block = block[:start] + value + block[end:]
    if missing:
        block = block.rstrip("\n") + "\n" + "\n".join(missing) + "\n"
    return block


# WRITING

def sized_schematic(path, cell, devices, design_path):
    try:
        text = Path(path).read_text()
        placed = instances(text)
    except FileNotFoundError:
        raise ViewError(f"{path}: no schematic of {cell}") from None
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise ViewError(f"{path}: unreadable schematic ({error})") from None

    for name in placed:
        if name not in devices:
            raise ViewError(f"device {name} of {path} is missing from {design_path} (cell {cell})")
    for name in devices:
        if name not in placed:
            raise ViewError(f"device {name} of {design_path} (cell {cell}) is not in {path}")

    for name, (model, start, end) in sorted(placed.items(), key=lambda item: -item[1][1]):
        device = devices[name]
        if model != device["model"]:
            raise ViewError(f"device {name} of {path} is a {model}, {design_path} has {device['model']}")
        sizes = {key: size_text(key, device[key]) for key in SIZES[model]}
        text = text[:start] + resized(text[start:end], sizes) + text[end:]
    return text


def write_sizes(design_path="design/ring_vco.json", folder="xschem", cells=None):
    """Every schematic is checked before any is written, so a refused design leaves them all as they were."""
    design = load_design(design_path)
    known = design["cells"]
    cells = list(known) if cells is None else list(cells)
    for cell in cells:
        if cell not in known:
            raise ViewError(f"{design_path}: no cell {cell}")

    texts = {}
    for cell in cells:
        path = Path(folder) / f"{cell}.sch"
        texts[path] = sized_schematic(path, cell, known[cell]["devices"], design_path)

    changed = []
    for path, text in texts.items():
        if path.read_text() != text:
            path.write_text(text)
            changed.append(path)
    return changed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m badringsizer.views")
    parser.add_argument("design", nargs="?", default="design/ring_vco.json")
    parser.add_argument("folder", nargs="?", default="xschem")
    parser.add_argument("--cell", action="append", dest="cells", help="only this cell (repeatable)")
    args = parser.parse_args(argv)
    try:
        changed = write_sizes(args.design, args.folder, args.cells)
    except ViewError as error:
        sys.exit(f"error: {error}")
    for path in changed:
        print(f"sized {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
