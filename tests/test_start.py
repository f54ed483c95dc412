"""The starts of the top cell's benches (benches/start.py): node names, nodesets and refusals."""

import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import start  # noqa: E402

START = ROOT / "benches/start.py"
PORTS = ["vdd", "vss", "ibias", "up", "dn", "vctrl", "vmult"]
OUTSIDE = ["vdd", "0", "ibias", "up", "dn", "vctrl", "vmult"]


@pytest.mark.parametrize("node, name", [
    # A piece of a port's net is the bench's node that the instance joins to the port
    ("VMULT__label6xt269", "vmult"), ("VSS__label1xt162", "0"), ("vctrl", "vctrl"),
    # A net of a subcell, x1/n extracted as x1_n, whole or in pieces
    ("xcp_pr", "xdut.xcp.pr"), ("xcm_a__a_86300_16247t31", "xdut.xcm.a"), ("xds_lp1__a_1_2t3", "xdut.xds.lp1"),
    # A net of the top cell itself
    ("iref__a_7930_23217t307", "xdut.iref"), ("trim", "xdut.trim")])
def test_schematic_name_of_an_extracted_node(node, name):
    assert start.schematic_name(node, "xdut", PORTS, OUTSIDE) == name


NETLIST = """* test
.subckt other A B
R0 A B 1
.ends
.subckt cp_filter VDD VSS IBIAS UP DN VCTRL VMULT
X0 VMULT__p1 iref__a VDD VDD sky130_fd_pr__pfet_01v8 ad=0.7 pd=5
+ as=0.7 ps=5 w=5 l=4
R1 VMULT__p1 VMULT 12.5
C2 iref__a VSS 1.5f
X3 VCTRL xcp_pr VSS sky130_fd_pr__cap_mim_m3_1 l=27 w=27
.ends
"""


def test_subckt_and_its_nodes():
    ports, body = start.subckt(NETLIST, "cp_filter")
    assert ports == PORTS
    # The continuation line is joined; models and parameters are not nodes
    assert start.instance_nodes(body) == {"vmult__p1", "iref__a", "vdd", "vmult", "vss", "vctrl", "xcp_pr"}


@pytest.mark.parametrize("text, words", [
    (NETLIST.replace(".subckt cp_filter", ".subckt cp_other"), "no subcircuit cp_filter"),
    (NETLIST.rsplit(".ends", 1)[0], "has no .ends"),
    (NETLIST.replace("C2 iref__a", "M2 iref__a"), "unexpected device line")])
def test_subckt_refuses_a_bad_netlist(text, words, capsys):
    with pytest.raises(SystemExit):
        ports, body = start.subckt(text, "cp_filter")
        start.instance_nodes(body)
    assert words in capsys.readouterr().err


def test_nodesets_choose_each_points_value():
    # Two nodes of one net share one parameter; each point's value is chosen by pt, in either
    # order of unequal values
    starts = {0: {"xdut.a": 0.5, "xdut.b": 1.2}, 3: {"xdut.a": 0.7, "xdut.b": 1.1}}
    lines = start.nodeset_lines({"xdut.a__1", "xdut.a__2", "xdut.b"}, lambda node: node.split("__")[0], starts)
    assert lines == [".param start_0 = {pt == 0 ? 0.5 : 0.7}", ".nodeset v(xdut.a__1)={start_0}",
                     ".nodeset v(xdut.a__2)={start_0}",
                     ".param start_1 = {pt == 0 ? 1.2 : 1.1}", ".nodeset v(xdut.b)={start_1}"]


@pytest.mark.parametrize("nodes", [
    ["xdut.a__p1", "xdut.a", "xdut.b__p2", "xdut.b__p1", "xdut.c"],
    ["xdut.c", "xdut.b__p1", "xdut.b__p2", "xdut.a", "xdut.a__p1"]])
def test_one_node_a_net_prefers_the_nets_own_name(nodes):
    # The node that bears the net's name where there is one, else the first piece, whatever the order
    name_of = lambda node: node.split("__")[0]
    assert start.one_node_a_net(set(nodes), name_of) == {"xdut.a", "xdut.b__p1", "xdut.c"}
    assert start.one_node_a_net(nodes, name_of) == {"xdut.a", "xdut.b__p1", "xdut.c"}


def test_nodesets_skip_ground_and_refuse_a_missing_net(capsys):
    starts = {0: {"xdut.a": 0.5}, 1: {}}
    assert start.nodeset_lines({"gnd"}, lambda node: "0", starts) == []
    with pytest.raises(SystemExit):
        start.nodeset_lines({"xdut.a"}, lambda node: node, starts)
    assert "has no xdut.a" in capsys.readouterr().err


@pytest.mark.parametrize("text, words", [
    (None, "is missing"), ("", "holds no node voltage"), ("vmult = 0.9\nvctrl 0.9\n", "cannot read the line"),
    ("vmult = x\n", "not a number")])
def test_read_op_refuses_a_bad_listing(tmp_path, text, words, capsys):
    path = tmp_path / "start_0.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SystemExit):
        start.read_op(path)
    assert words in capsys.readouterr().err


def test_read_op_leaves_out_branch_currents(tmp_path):
    path = tmp_path / "start_0.txt"
    path.write_text("vdd#branch = -1.8e-04\nVMULT = 9.0e-01\nxdut.trim = 7.1e-01\n")
    assert start.read_op(path) == {"vmult": 0.9, "xdut.trim": 0.71}


@pytest.mark.parametrize("missing", ["HEADER", "NETLIST", "DIR"])
def test_command_without_signoffs_files_fails(tmp_path, missing):
    environment = os.environ | {f"SIGNOFF_{name}": str(tmp_path) for name in ("HEADER", "NETLIST", "DIR")}
    environment.pop(f"SIGNOFF_{missing}")
    done = subprocess.run([sys.executable, str(START), "benches/cpf_dc.sp", "true"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0 and f"$SIGNOFF_{missing} is not set" in done.stderr


def test_deck_without_a_start_pass_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nxdut a b c d e f g cp_filter\n.end\n")
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    environment = os.environ | {"SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                                "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run([sys.executable, str(START), str(deck), "true"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0 and "has no line '.param start_pass=0'" in done.stderr


def perturbed(text, offset):
    """Nodesets with every start value moved by offset, alternately up and down from net to net."""
    lines = []
    for index, line in enumerate(text.splitlines()):
        if line.startswith(".param start_"):
            sign = 1 if int(line.split()[1].split("_")[1]) % 2 == 0 else -1
            line = re.sub(r"(\? |: )(-?[0-9.]+(?:e[-+]?[0-9]+)?)",
                          lambda found: f"{found[1]}{float(found[2]) + sign * offset:.6g}", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_perturbed_shifts_every_value():
    line = ".param start_1 = {pt == 0 ? 0.5 : pt == 3 ? 1e-3 : 0.7}"
    assert perturbed(line, 0.03) == ".param start_1 = {pt == 0 ? 0.47 : pt == 3 ? -0.029 : 0.67}\n"


def points_and_post(folder):
    import cpf_dc_post
    icp = cpf_dc_post.pump_icp(cpf_dc_post.read_points(folder / "cpf_dc_points.txt"))
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}
    done = subprocess.run([sys.executable, str(ROOT / "benches/cpf_dc_post.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    leak = float(re.search(r"leak_pct = (\S+)", done.stdout)[1])
    return icp, leak


@pytest.fixture(scope="module")
def extracted_runs(tmp_path_factory):
    """cpf_dc at tt on the extracted cp_filter, as signoff runs it, from the schematic's operating
    point at every point on one node of each net; then the same deck from starts 30 mV off every
    net's value, alternately up and down. Returns each run's folder and log."""
    from achene_loop import ngspice, spec
    done = subprocess.run(["signoff", "extract", "signoff/cp_filter.toml", "cp_filter"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    netlist = ROOT / "build/extracted/cp_filter.spice"
    folder = tmp_path_factory.mktemp("starts")
    header = folder / "header.spice"
    header.write_text("\n".join(["* tt", *ngspice.model_lines(spec.corner("tt")), ".option seed=1 klu", ".temp 27",
                                 ".param vdd=1.8", ""]))
    first = folder / "first"
    first.mkdir()
    environment = os.environ | {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                                "SIGNOFF_DIR": str(first), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}
    print("running cpf_dc at tt on the extracted cell from the schematic's points", flush=True)
    done = subprocess.run([sys.executable, str(START), "benches/cpf_dc.sp", sys.executable, "benches/cpf_dc_post.py"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0

    second = folder / "second"
    second.mkdir()
    for name in (".spiceinit", "run.sp"):
        (second / name).write_text((first / name).read_text())
    (second / "nodesets.spice").write_text(perturbed((first / "nodesets.spice").read_text(), 0.03))
    print("running the same deck from starts 30 mV off", flush=True)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=second, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not start.ERRORS.search(log)
    return first, second, log


def test_extracted_bench_starts_without_stepping(extracted_runs):
    first, _, _ = extracted_runs
    assert (first / "start.txt").read_text().splitlines()[:2] == ["points 15", "stepping 0"]
    # One nodeset a net of the extracted cell, each on the node that bears the net's name where one does
    lines = (first / "nodesets.spice").read_text().splitlines()
    nodesets = [line for line in lines if line.startswith(".nodeset")]
    assert len(nodesets) == len([line for line in lines if line.startswith(".param")]) and len(nodesets) < 100


def test_extracted_bench_does_not_depend_on_its_start(extracted_runs):
    first, second, _ = extracted_runs
    (icp1, leak1), (icp2, leak2) = points_and_post(first), points_and_post(second)
    print(f"Icp {icp1 * 1e6:.5f} and {icp2 * 1e6:.5f} uA, leak {leak1:.5f} and {leak2:.5f} %")
    assert icp2 == pytest.approx(icp1, rel=1e-4)
    assert leak2 == pytest.approx(leak1, abs=1e-3)


@pytest.mark.xfail(strict=True, reason="known miss: with one nodeset a net, starts 30 mV off every net's value "
                   "needed gmin stepping at one point of cpf_dc at tt; with one a node they needed none")
def test_extracted_bench_from_starts_30mv_off_needs_no_stepping(extracted_runs):
    _, _, log = extracted_runs
    assert not start.STEPPING.search(log)
