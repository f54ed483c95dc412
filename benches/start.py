"""Run a top-cell bench from its schematic's operating points: python3 benches/start.py DECK POST...

signoff runs this as the bench's command; doc/benches.md, and Design review findings, finding 31.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "build/xschem/cp_filter.spice"
CELL = "cp_filter"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n" \
            f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n"
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|could not find|no convergence|singular matrix", re.I | re.M)
STEPPING = re.compile(r"^Note: Starting (dynamic gmin|true gmin|source) stepping", re.M)
START_PASS = re.compile(r"^\.param start_pass=0$", re.M)
INSTANCE = re.compile(rf"^(x\S+)\s+(.*?)\s+{CELL}\s*$", re.I | re.M)


def fail(message):
    print(f"start: {message}", file=sys.stderr)
    sys.exit(1)


def read_op(path):
    """Node voltages of one 'print all' listing as name -> volts; branch currents are left out."""
    if not path.is_file():
        fail(f"{path} is missing: the start pass wrote no operating point there")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        found = re.fullmatch(r"\s*(\S+) = (\S+)\s*", line)
        if not found:
            fail(f"{path}: cannot read the line {line!r}")
        try:
            value = float(found[2])
        except ValueError:
            fail(f"{path}: {found[1]} is {found[2]!r}, not a number")
        if "#" not in found[1]:
            values[found[1].lower()] = value
    if not values:
        fail(f"{path} holds no node voltage")
    return values


def subckt(text, name):
    """Ports and body lines of one subcircuit of a netlist, with continuation lines joined."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            body = []
            for item in lines[index + 1:]:
                if item.lower().startswith(".ends"):
                    return [port.lower() for port in words[2:]], body
                body.append(item)
            fail(f"the subcircuit {name} has no .ends")
    fail(f"the netlist holds no subcircuit {name}")


def instance_nodes(body):
    """Every node named in a subcircuit body (devices, resistors and capacitors), in lower case."""
    nodes = set()
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].lower()
        if kind in "rcv":
            nodes.update(word.lower() for word in words[1:3])
        elif kind == "x":
            for word in words[1:]:
                if "=" in word:
                    break
                nodes.add(word.lower())
            # the last word before the parameters is the subcircuit or model
            nodes.discard(next((w.lower() for w in reversed(words[1:]) if "=" not in w), ""))
        elif kind in "mdq":
            fail(f"unexpected device line in the extracted netlist: {line.strip()}")
    return nodes


def schematic_name(node, instance, ports, outside):
    """The name that the schematic's operating point gives the net of an extracted node.

    Magic names a piece of the net N that wire resistance split off N__..., and a net n of the
    subcell x1 as x1_n. A port's net is the bench's node that the instance joins it to.
    """
    net = node.split("__")[0].lower()
    if net in ports:
        return outside[ports.index(net)]
    found = re.fullmatch(r"(x[a-z0-9]+)_(.+)", net)
    if found:
        return f"{instance}.{found[1]}.{found[2]}"
    return f"{instance}.{net}"


def one_node_a_net(nodes, name_of):
    """One node of each net: the one that bears the net's own name, else the first of its pieces.

    Wire resistance joins the other pieces to it, so a nodeset there starts them all. A nodeset on
    every node made each operating point of the extracted cp_filter about 20 times slower, because
    ngspice searches every node for each nodeset while it loads the matrix.
    """
    chosen = {}
    for node in sorted(nodes):
        name = name_of(node)
        whole = "__" not in node.rsplit(".", 1)[-1]
        if name not in chosen or (whole and "__" in chosen[name].rsplit(".", 1)[-1]):
            chosen[name] = node
    return set(chosen.values())


def nodeset_lines(nodes, name_of, starts):
    """A .param a net and a .nodeset a node, each net's voltage chosen by the deck's pt."""
    points = sorted(starts)
    lines, params = [], {}
    for node in sorted(nodes):
        name = name_of(node)
        if name == "0":
            continue
        if name not in params:
            missing = [point for point in points if name not in starts[point]]
            if missing:
                fail(f"the schematic's operating point has no {name} (for the extracted node {node})")
            params[name] = f"start_{len(params)}"
            choice = f"{starts[points[-1]][name]:.6g}"
            for point in reversed(points[:-1]):
                choice = f"pt == {point} ? {starts[point][name]:.6g} : {choice}"
            lines.append(f".param {params[name]} = {{{choice}}}")
        lines.append(f".nodeset v({node})={{{params[name]}}}")
    return lines


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = ERRORS.search(log)
    if done.returncode != 0 or found:
        fail(f"ngspice failed in {deck}: {found[0].strip() if found else f'exit {done.returncode}'}")
    return log


def main():
    if len(sys.argv) < 3:
        fail("usage: start.py DECK POST...")
    deck_path, post = ROOT / sys.argv[1], sys.argv[2:]
    environment = {name: os.environ.get(f"SIGNOFF_{name}", "") for name in ("HEADER", "NETLIST", "DIR")}
    for name, value in environment.items():
        if not value:
            fail(f"$SIGNOFF_{name} is not set; signoff runs this as a bench command")
    header, netlist, folder = Path(environment["HEADER"]), Path(environment["NETLIST"]), Path(environment["DIR"])
    for path in (header, netlist, deck_path, SCHEMATIC):
        if not path.is_file():
            fail(f"{path} is missing")
    deck = deck_path.read_text()
    title, body = deck.split("\n", 1)
    if not START_PASS.search(body):
        fail(f"{deck_path} has no line '.param start_pass=0'")
    found = INSTANCE.search(body)
    if not found:
        fail(f"{deck_path} instantiates no {CELL}")
    instance, outside = found[1].lower(), [word.lower() for word in found[2].split()]
    (folder / ".spiceinit").write_text(SPICEINIT)

    # Pass 1: the schematic's operating point at every point, with the same models; with
    # start_pass = 1 the deck writes each point's listing to start_K.txt
    start_body = START_PASS.sub(".param start_pass=1", body)
    run_ngspice(folder, "start", f"{title}\n.include {header}\n.include {SCHEMATIC}\n{start_body}")
    starts = {}
    for path in folder.glob("start_*.txt"):
        starts[int(path.stem.split("_")[1])] = read_op(path)
    if not starts:
        fail("the start pass wrote no operating point")

    # Nodesets for every node of the cell: the extracted netlist's flat nodes, or the schematic's own
    text = netlist.read_text()
    ports, cell_body = subckt(text, CELL)
    if len(ports) != len(outside):
        fail(f"{CELL} has {len(ports)} ports and the deck joins {len(outside)}")
    if re.search(r"^\s*x\S*\s.*\b(charge_pump|dc_servo|cap_multiplier)\s*$", "\n".join(cell_body), re.I | re.M):
        # The schematic: its operating point names every node already
        names = {name for point in starts.values() for name in point if name.startswith(f"{instance}.")}
        lines = nodeset_lines(names, lambda name: name, starts)
    else:
        nodes = {f"{instance}.{node}" for node in instance_nodes(cell_body) if node not in ports}
        name_of = lambda node: schematic_name(node.split(".", 1)[1], instance, ports, outside)
        lines = nodeset_lines(one_node_a_net(nodes, name_of), name_of, starts)
    (folder / "nodesets.spice").write_text("\n".join(lines) + "\n")

    # Pass 2: the bench on the given netlist from those starts, one node of each net at its net's
    # voltage. The deck's own few nodesets served the start pass; these replace them.
    run_body = re.sub(r"^\.nodeset .*\n(\+.*\n)*", "", body, flags=re.M | re.I)
    log = run_ngspice(folder, "run", f"{title}\n.include {header}\n.include {netlist}\n{run_body}\n"
                                      f".include nodesets.spice\n")
    # start.txt counts ngspice's starts of gmin or source stepping (up to three for one point)
    stepped = len(STEPPING.findall(log))
    nodesets = sum(line.startswith(".nodeset") for line in lines)
    (folder / "start.txt").write_text(f"points {len(starts)}\nstepping {stepped}\nnodesets {nodesets}\n")
    if stepped:
        print(f"start: ngspice started gmin or source stepping {stepped} times; see {folder / 'run.log'}",
              file=sys.stderr)

    done = subprocess.run(post, cwd=ROOT, env=os.environ, capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    sys.exit(done.returncode)


if __name__ == "__main__":
    main()
