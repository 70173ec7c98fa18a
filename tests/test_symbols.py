"""xschem symbols of the top levels."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import CASES

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
SYMBOLS = ROOT / "symbols"
SCHEMATIC = "symbols_top.sch"
SWAPPED_PINS = CASES / "symbol_pd_fc_swapped.patch"

# Instance name in the schematic, its subcircuit and the prefix of its nets
INSTANCES = {
    "x1": ("rostra_lna", "n_"),
    "x2": ("rostra_lna_rx2", "n_rx2_"),
}


def logical_lines(text):
    """Join SPICE continuation lines and drop comments."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$|;", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuit_ports(name):
    """Ports of a subcircuit, in order, from its file in circuits/."""
    path = CIRCUITS / f"{name}.sp"
    for line in logical_lines(path.read_text()):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
            assert ports, f"{path.name}: .subckt {name} has no ports"
            return ports
    pytest.fail(f"{path.name}: no .subckt {name}")


def symbol_pins(path):
    """Pin names of a symbol in file order, and each one's sim_pinnumber."""
    pins = []
    for line in path.read_text().splitlines():
        if line.startswith("B 5 "):
            name = re.search(r"\bname=(\S+)", line)
            number = re.search(r"\bsim_pinnumber=(\d+)", line)
            assert name and number, f"{path.name}: pin without name or sim_pinnumber: {line}"
            pins.append((name.group(1), int(number.group(1))))
    return pins


def netlist(tree, folder):
    """Netlist the test schematic of a project tree with xschem and return the text."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on the PATH")

    # Give xschem an empty HOME, so that no user set-up takes part
    home = folder / "home"
    output = folder / "netlist"
    home.mkdir(parents=True)
    output.mkdir()
    environment = dict(os.environ, HOME=str(home))

    # Write the SPICE netlist into the test's own folder
    command = [
        "xschem", "-n", "-s", "-q", "-x", "-r",
        "--rcfile", str(tree / "tests" / "cases" / "xschemrc"),
        "--netlist_path", str(output),
        "--netlist_filename", "symbols_top.spice",
        str(tree / "tests" / "cases" / SCHEMATIC),
    ]
    print("running", " ".join(command))
    result = subprocess.run(
        command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
        capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 0, f"xschem failed (exit {result.returncode}):\n{result.stdout}\n{result.stderr}"
    spice = output / "symbols_top.spice"
    assert spice.is_file(), f"xschem wrote no netlist:\n{result.stdout}\n{result.stderr}"
    return spice.read_text()


def order_errors(text):
    """Every way in which the netlist's instances differ from the subcircuits' port order."""
    lines = logical_lines(text)
    errors = []

    # Check each instance against its subcircuit
    for instance, (subcircuit, prefix) in INSTANCES.items():
        calls = [line.split() for line in lines if line.split()[0].lower() == instance]
        if len(calls) != 1:
            errors.append(f"{instance}: {len(calls)} instance lines, expected 1")
            continue
        words = calls[0]
        if words[-1] != subcircuit:
            errors.append(f"{instance}: calls {words[-1]}, expected {subcircuit}")
        nets = words[1:-1]
        ports = subcircuit_ports(subcircuit)
        if len(nets) != len(ports):
            errors.append(f"{instance}: {len(nets)} nets for {len(ports)} ports")
            continue
        for port, net in zip(ports, nets):
            if net != prefix + port.lower():
                errors.append(f"{instance}: port {port} has net {net}, expected {prefix + port.lower()}")

    # Check that xschem wrote no subcircuit body of its own
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            errors.append(f"netlist defines .subckt {words[1]}")
    return errors


@pytest.fixture(scope="module")
def project_netlist(tmp_path_factory):
    return netlist(ROOT, tmp_path_factory.mktemp("symbols"))


def test_ports_are_read_across_continuation_lines():
    for subcircuit, _ in INSTANCES.values():
        ports = subcircuit_ports(subcircuit)
        print(f"{subcircuit}: {' '.join(ports)}")
        assert len(ports) == len(set(ports))
        assert not any("=" in port or port.lower() == "params:" for port in ports)
    assert len(subcircuit_ports("rostra_lna_rx2")) > len(subcircuit_ports("rostra_lna"))


@pytest.mark.parametrize("subcircuit", [subcircuit for subcircuit, _ in INSTANCES.values()])
def test_symbol_pins_follow_the_subcircuit(subcircuit):
    pins = symbol_pins(SYMBOLS / f"{subcircuit}.sym")
    ports = subcircuit_ports(subcircuit)
    print(f"{subcircuit}.sym: {' '.join(name for name, _ in pins)}")
    assert [name for name, _ in pins] == ports
    assert [name for name, _ in sorted(pins, key=lambda pin: pin[1])] == ports


def test_netlist_follows_the_subcircuit_order(project_netlist):
    for line in logical_lines(project_netlist):
        if line.split()[0].lower() in INSTANCES:
            print(line)
    assert order_errors(project_netlist) == []


def test_missing_instance_is_caught(project_netlist):
    print("dropping x2 from the netlist")
    lines = project_netlist.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("x2 "))
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    shortened = "\n".join(lines[:start] + lines[end:])
    assert order_errors(shortened) == ["x2: 0 instance lines, expected 1"]


def test_subcircuit_body_in_netlist_is_caught(project_netlist):
    print("adding an empty rostra_lna body to the netlist")
    lines = project_netlist.splitlines()
    end = max(index for index, line in enumerate(lines) if line.strip().lower() == ".end")
    body = [f".subckt rostra_lna {' '.join(subcircuit_ports('rostra_lna'))}", ".ends"]
    padded = "\n".join(lines[:end] + body + lines[end:])
    assert order_errors(padded) == ["netlist defines .subckt rostra_lna"]


def test_swapped_pins_are_caught(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on the PATH")

    # Copy the symbols and the test set-up, then plant the swap in the copy
    tree = tmp_path / "tree"
    shutil.copytree(SYMBOLS, tree / "symbols")
    (tree / "tests" / "cases").mkdir(parents=True)
    for name in ("xschemrc", SCHEMATIC):
        shutil.copy(CASES / name, tree / "tests" / "cases" / name)
    print(f"applying {SWAPPED_PINS.name}")
    result = subprocess.run(
        ["patch", "-p1", "-d", str(tree), "-i", str(SWAPPED_PINS)],
        capture_output=True, text=True, timeout=30,
    )
    assert result.returncode == 0, f"patch failed:\n{result.stdout}\n{result.stderr}"

    errors = order_errors(netlist(tree, tmp_path))
    print("\n".join(errors))
    assert errors == [
        "x1: port PD has net n_fc, expected n_pd",
        "x1: port FC has net n_pd, expected n_fc",
    ]
