import argparse
import re
import sys
from pathlib import Path

TRIPLE = re.compile(r"\((-?[\d.]+):(-?[\d.]+):(-?[\d.]+)\)")
IOPATH = re.compile(r"^(\s*\(IOPATH \S+ \S+ )((?:\([^()]*\)\s*)+)(\)+)\s*$")
INSTANCE = re.compile(r"^\s*\(INSTANCE\s*([^)\s]*)\s*\)")


class SdfError(RuntimeError):
    pass


def cell_blocks(text):
    """The header lines, every CELL block as a list of lines, and the closing lines of an OpenSTA SDF."""
    head, blocks, tail = [], [], []
    block, depth = None, 0
    for line in text.splitlines():
        if block is None and line.strip() == "(CELL":
            block, depth = [], 1
            block.append(line)
            continue
        if block is not None:
            block.append(line)
            depth += line.count("(") - line.count(")")
            if depth == 0:
                blocks.append(block)
                block = None
            continue
        (tail if blocks else head).append(line)
    if block is not None or not blocks:
        raise SdfError("no complete CELL block")
    return head, blocks, tail


def instance_of(block):
    for line in block:
        match = INSTANCE.match(line)
        if match:
            return match[1]
    raise SdfError("a CELL block names no instance")


def edit_block(block, scale=1.0, fill_zero=False):
    """IOPATH delays times scale; an arc whose given delays are all zero takes the cell's largest other arcs."""
    arcs = [(index, IOPATH.match(line)) for index, line in enumerate(block)]
    arcs = [(index, match) for index, match in arcs if match]
    largest = [0.0, 0.0]
    for _, match in arcs:
        for edge, group in enumerate(re.findall(r"\(([^()]*)\)", match[2])[:2]):
            values = TRIPLE.match(f"({group})")
            if values:
                largest[edge] = max(largest[edge], *map(float, values.groups()))
    edited = list(block)
    for index, match in arcs:
        groups = re.findall(r"\(([^()]*)\)", match[2])
        delays = []
        for group in groups:
            values = TRIPLE.match(f"({group})")
            delays.append(None if values is None else [float(value) for value in values.groups()])
        if fill_zero and all(delay is None or not any(delay) for delay in delays):
            # one triple stands for both edges
            delays = delays * 2 if len(delays) == 1 else delays
            delays = [None if delay is None else [largest[edge]] * 3 for edge, delay in enumerate(delays[:2])]
        text = " ".join("()" if delay is None else "(" + ":".join(f"{value * scale:.4f}" for value in delay) + ")"
                        for delay in delays)
        edited[index] = f"{match[1]}{text}{match[3]}"
    return edited


def edit(text, instances=None, scale=1.0, fill_zero=False, only=None):
    """The SDF of the cells in instances (every cell where None), with the delays of the cells in only edited."""
    head, blocks, tail = cell_blocks(text)
    kept = []
    for block in blocks:
        name = instance_of(block)
        if instances is not None and name not in instances:
            continue
        # The design's own block holds only zero INTERCONNECT lines, and Icarus rejects an emptied one
        if instances is not None and name == "":
            continue
        kept.append(edit_block(block, scale, fill_zero) if only is None or name in only else block)
    if instances is not None:
        missing = instances - {instance_of(block) for block in kept}
        if missing:
            raise SdfError(f"no CELL block for {sorted(missing)[:5]}")
    return "\n".join(head + [line for block in kept for line in block] + tail) + "\n"


def verilog_instances(text):
    """Instance names of the kit cells in a Verilog module."""
    return set(re.findall(r"^\s*sg13g2_\w+\s+(\w+)\s*\(", text, re.M))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cut, scale or fill the delays of an OpenSTA SDF file.")
    parser.add_argument("input")
    parser.add_argument("output")
    parser.add_argument("--instances", metavar="VERILOG", help="keep only the cells instanced in this Verilog file")
    parser.add_argument("--scale", type=float, default=1.0, help="factor on every IOPATH delay")
    parser.add_argument("--fill-zero", action="store_true", help="give an all-zero arc the cell's largest delay")
    parser.add_argument("--only", metavar="VERILOG", help="edit the delays of the cells instanced in this file alone")
    args = parser.parse_args(argv)
    try:
        instances = verilog_instances(Path(args.instances).read_text()) if args.instances else None
        only = verilog_instances(Path(args.only).read_text()) if args.only else None
        for path, found in ((args.instances, instances), (args.only, only)):
            if found is not None and not found:
                raise SdfError(f"{path} instances no kit cell")
        text = edit(Path(args.input).read_text(), instances, args.scale, args.fill_zero, only)
    except (OSError, ValueError, SdfError) as error:
        print(f"sdf_edit: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
