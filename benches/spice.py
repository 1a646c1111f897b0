"""ngspice runs for the command benches.

A bench script builds a deck from the corner's header and netlist (given by
signoff in SIGNOFF_HEADER and SIGNOFF_NETLIST), runs it in batch mode in its
own folder under SIGNOFF_DIR and reads back the vectors written by wrdata.
Any ngspice error, a missing output file or a missing environment variable
raises, so a bench that cannot simulate exits non-zero.
"""

import atexit
import os
import pathlib
import re
import resource
import subprocess
import time
import concurrent.futures

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
PARENTS = {
    "vco": ROOT / "cells" / "vco.spice",
    "divider": ROOT / "cells" / "divider.spice",
    "pll_top": ROOT / "cells" / "pll_top.spice",
}
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class BenchError(RuntimeError):
    pass


STARTED = time.time()
COST_LINE = "# bench cost: wall {wall:.1f} s, cpu {cpu:.1f} s"


def cost_seconds():
    """(wall s since this module was loaded, CPU s of this process and every child it has
    reaped: user and system time)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (time.time() - STARTED,
            own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime)


def print_cost():
    """The bench's own cost as one comment line on stdout (signoff keeps it in the bench's
    command.log, where benches/cost.py reads it); only under signoff, which sets SIGNOFF_DIR,
    so that a test run's output ends with its runner's own line."""
    if not os.environ.get("SIGNOFF_DIR"):
        return
    wall, cpu = cost_seconds()
    print(COST_LINE.format(wall=wall, cpu=cpu), flush=True)


# every command bench imports this module: its cost line closes its log, on failure too
atexit.register(print_cost)


def _need(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run the bench through signoff")
    return value


class Corner:
    """The corner that signoff runs this bench at."""

    def __init__(self):
        self.header = pathlib.Path(_need("SIGNOFF_HEADER"))
        self.netlist = pathlib.Path(_need("SIGNOFF_NETLIST"))
        self.dir = pathlib.Path(_need("SIGNOFF_DIR"))
        self.name = _need("SIGNOFF_CORNER")
        self.vdd = float(_need("SIGNOFF_VDD"))
        self.vdd33 = float(_need("SIGNOFF_VDD33"))
        self.temp = float(_need("SIGNOFF_TEMP"))
        # the coil's Q reaches the decks through the header's parameters; a configuration
        # without the coil (the drawn cell's) sets none
        self.coil_q = float(os.environ["SIGNOFF_COIL_Q"]) if os.environ.get("SIGNOFF_COIL_Q") else None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        self.jobs = max(1, int(os.environ.get("BENCH_JOBS", "1")))
        pdk = _need("PDK_ROOT")
        osdi_dir = pathlib.Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        self.spiceinit = ["set num_threads=1"]
        for name in OSDI:
            path = osdi_dir / name
            if not path.is_file():
                raise BenchError(f"{path} is missing")
            self.spiceinit.append(f"osdi '{path}'")

    def deck(self, title, body, parents=()):
        """A deck: title line, the corner's models and cells, parents, body."""
        lines = [title, f".include {self.header}", f".include {self.netlist}"]
        for parent in parents:
            lines.append(f".include {PARENTS[parent]}")
        lines.append(body.strip())
        lines.append(".end")
        return "\n".join(lines) + "\n"

    def run(self, name, text, timeout=None):
        """Runs one deck in its own folder; returns that folder. A run has no time limit of its
        own unless one is given: the bench's time-out in the configuration bounds it (signoff
        stops the command's whole process group). A limit in seconds here stopped runs that
        were sound but slowed by CI's shared cores (ldo_vco at fast, 1800 s)."""
        folder = self.dir / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("\n".join(self.spiceinit) + "\n")
        (folder / "deck.cir").write_text(text)
        began = time.time()
        try:
            log, returncode, cpu = run_counted(["ngspice", "-b", "deck.cir"], folder, timeout)
        except subprocess.TimeoutExpired as exc:
            raise BenchError(f"{name}: ngspice ran past {timeout} s") from exc
        (folder / "ngspice.log").write_text(log)
        print(f"# run {name}: {time.time() - began:.0f} s, cpu {cpu:.0f} s", flush=True)
        check_log(name, log, returncode)
        return folder

    def run_many(self, jobs):
        """Runs (name, text) pairs, BENCH_JOBS at a time; returns folders in order."""
        if self.jobs == 1:
            return [self.run(name, text) for name, text in jobs]
        with concurrent.futures.ThreadPoolExecutor(self.jobs) as pool:
            return list(pool.map(lambda job: self.run(*job), jobs))


def run_counted(command, folder, timeout=None):
    """Runs command in folder; returns (its stdout and stderr, exit code, CPU seconds: the
    user and system time from its own wait, so that runs side by side in threads each count
    their own). Raises subprocess.TimeoutExpired past timeout seconds, after killing it."""
    folder = pathlib.Path(folder)
    out_path = folder / ".run_output"
    with open(out_path, "w") as out:
        process = subprocess.Popen(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    began = time.time()
    while True:
        # no limit of its own: one blocking wait; with one, a look every half second
        pid, status, usage = os.wait4(process.pid, 0 if timeout is None else os.WNOHANG)
        if pid == process.pid:
            break
        if time.time() - began > timeout:
            process.kill()
            os.wait4(process.pid, 0)
            raise subprocess.TimeoutExpired(command, timeout)
        time.sleep(0.5)
    # the child is reaped here, not by Popen: tell Popen so that it does not wait again
    process.returncode = os.waitstatus_to_exitcode(status)
    text = out_path.read_text(errors="replace")
    out_path.unlink()
    return text, process.returncode, usage.ru_utime + usage.ru_stime


FATAL = ("error", "timestep too small", "aborted", "no such vector",
         "could not find a valid modelname", "unknown subckt", "failed!")


def check_log(name, log, returncode):
    if returncode != 0:
        raise BenchError(f"{name}: ngspice exited {returncode}\n{log[-2000:]}")
    for line in log.splitlines():
        low = line.lower()
        # ngspice echoes the deck's title as "Circuit: ..."; a title is not a message
        if low.startswith("circuit:"):
            continue
        if any(word in low for word in FATAL) and "reference value" not in low:
            raise BenchError(f"{name}: {line.strip()}")


def read_wrdata(path):
    """Reads a file written by wrdata with wr_singlescale and wr_vecnames set."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    with path.open() as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise BenchError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns for {len(names)} names")
    return {name: data[:, i] for i, name in enumerate(names)}


def control(analysis, vectors, out="out.txt", extra=""):
    """A .control block that runs one analysis and writes the vectors."""
    return "\n".join([
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        analysis,
        extra,
        f"wrdata {out} " + " ".join(vectors),
        ".endc",
    ])


def figure(name, value):
    """Prints one figure as signoff reads it."""
    value = float(value)
    if not np.isfinite(value):
        raise BenchError(f"{name} is not a number")
    print(f"{name} = {value:.6g}", flush=True)


def supply_point(corner):
    """Operating point of bandgap, bias and regulator alone, with the pump's reference diode.

    Benches that load these blocks with many bases pin vbg, vb_cml and vb_vco to these
    values for their own operating point (.ic, released at the first time point): the
    loaded bias loop does not converge from ngspice's own first guess."""
    body = """
vsupply33 vdd33 0 {vdd33}
vsupply vdd 0 {vdd}
xbandgap vdd33 0 vdd vbg bandgap
xbias vdd33 0 vbg vdd icp_ref vb_cml vb_vco vpark bias
xldo vdd33 0 vbg vdd vreg ldo
xpumpref icp_ref icp_ref vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload vreg 0 0 rppd w=1u l=1.8u
"""
    control = "\n".join([".control", "op", "echo vbg $&v(vbg) > supply.txt",
                         "echo vb_cml $&v(vb_cml) >> supply.txt", "echo vb_vco $&v(vb_vco) >> supply.txt",
                         ".endc"])
    folder = corner.run("supply_point", corner.deck("supply operating point", body + control))
    values = {}
    for line in (folder / "supply.txt").read_text().splitlines():
        name, value = line.split()
        values[name] = float(value)
    if set(values) != {"vbg", "vb_cml", "vb_vco"} or not 0.9 < values["vbg"] < 1.5:
        raise BenchError(f"supply operating point: {values}")
    return values


def read_raw(path, point=-1):
    """Vector name (lower case) and value at one point (by default the last) of an ASCII raw file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    text = path.read_text()
    try:
        head, body = text.split("\nVariables:")[1].split("\nValues:")
    except (IndexError, ValueError) as exc:
        raise BenchError(f"{path}: not an ASCII raw file") from exc
    names = []
    for line in head.strip().splitlines():
        words = line.split()
        if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
            raise BenchError(f"{path}: garbled variable line {line!r}")
        names.append(words[1].lower())
    words = body.split()
    width = len(names) + 1
    if not names or len(words) < width or len(words) % width:
        raise BenchError(f"{path}: {len(words)} values for {len(names)} vectors")
    points = len(words) // width
    if not -points <= point < points:
        raise BenchError(f"{path}: no point {point} among {points}")
    start = (point % points) * width + 1
    try:
        values = [float(word) for word in words[start:start + width - 1]]
    except ValueError as exc:
        raise BenchError(f"{path}: {exc}") from exc
    if not np.all(np.isfinite(values)):
        raise BenchError(f"{path}: a vector is not finite at point {point}")
    return dict(zip(names, values))


def node_voltages(vectors):
    """{node: voltage} of a raw file's vectors, without currents and the devices' own inner nodes."""
    nodes = {}
    for name, value in vectors.items():
        if name.startswith("v(") and name.endswith(")") and "#" not in name:
            nodes[name[2:-1]] = value
    if not nodes:
        raise ValueError("no node voltages among the vectors")
    return nodes


def read_raw_point(path):
    """Node voltages at the last point of an ASCII raw file (write with filetype=ascii)."""
    try:
        return node_voltages(read_raw(path))
    except ValueError as exc:
        raise BenchError(f"{path}: {exc}") from exc


def read_raw_current(path, source):
    """Current through a voltage source at the last point of an ASCII raw file."""
    vectors = read_raw(path)
    wanted = f"i({source.lower()})"
    if wanted not in vectors:
        raise BenchError(f"{path}: no {wanted}")
    return vectors[wanted]


def supply_cards(loads=None, vdd33_ac=False):
    """Bandgap, bias and regulator from the pins, the pump's reference diode on icp_ref behind
    the meter vpumpref, and a current source for each (node, A) of loads. vdd33_ac: the vdd33
    source carries ac 1, for .noise and .ac against it."""
    sources = "".join(f"iload_{k} {node} 0 {amps:.6e}\n" for k, (node, amps) in enumerate((loads or {}).items()))
    return f"""
vsupply33 vdd33 0 {{vdd33}}{' ac 1' if vdd33_ac else ''}
vsupply vdd 0 {{vdd}}
xbandgap vdd33 0 vdd vbg bandgap
xbias vdd33 0 vbg vdd icp_ref vb_cml vb_vco vpark bias
xldo vdd33 0 vbg vdd vreg ldo
vpumpref icp_ref icp_diode 0
xpumpref icp_diode icp_diode vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
{sources}"""


def supply_state(corner, loads=None, tag=""):
    """Every node of the supply operating point of spice.supply_point, by name, and the
    current that the bias block sinks from the pump's reference diode.

    loads: node -> current drawn from it (A), for the bias outputs loaded as in a deck.
    tag: added to the run folder's name, for runs side by side."""
    body = supply_cards(loads)
    if not loads:
        body += "xload vreg 0 0 rppd w=1u l=1.8u\n"
    control = "\n".join([".control", "set filetype=ascii", "op", "write state.raw", ".endc"])
    name = ("supply_state_loaded" if loads else "supply_state") + tag
    folder = None
    try:
        folder = corner.run(name, corner.deck("supply operating point, every node", body + control))
    except BenchError:
        if loads:
            # Newton from its own guess misses the loaded point at some temperatures (the
            # bandgap's core at -40 C); the unloaded point is the guess then
            unloaded, _ = supply_state(corner, tag=tag)
            items = [f"v({node})={value:.6f}" for node, value in unloaded.items() if node not in ("vdd33", "vdd")]
            hints = "\n".join(".nodeset " + " ".join(items[k:k + 6]) for k in range(0, len(items), 6))
            try:
                folder = corner.run(name + "_guessed",
                                    corner.deck("supply operating point, every node", body + hints + "\n" + control))
            except BenchError:
                folder = None
    if folder is None:
        # Newton's path through the self-heated bandgap is chaotic from one deck to the next;
        # the blocks' own cold start reaches the same point
        text = corner.deck("supply operating point by a cold start, every node",
                           power_up_cards(corner.netlist.read_text(), loads) + POWER_UP_CONTROL)
        folder = corner.run(name + "_powered", text)
    values = read_raw_point(folder / "state.raw")
    # the cold start's enable and its source are not nodes of the decks that take this state
    for node in ("en", "enp"):
        values.pop(node, None)
    if not 0.9 < values.get("vbg", 0.0) < 1.5:
        raise BenchError(f"supply operating point: vbg = {values.get('vbg')}")
    return values, -read_raw_current(folder / "state.raw", "vpumpref")


# the supply blocks' cold start, as the supply bench makes it: vdd33 up in 0.2 us, vdd there
# from the start, the enables at 0.3 us through 1 kohm with a 100 ps edge, steps of at most
# 0.5 ns; the loads ramped in over 3 to 4 us; the state is read at POWER_UP_END, four times the
# slowest start of the supply bench (1.8 us at slow) after the loads are in
POWER_UP_END = 12e-6
POWER_UP_CONTROL = "\n".join([".control", "set filetype=ascii", f"tran 10n {POWER_UP_END:g} 0 0.5n uic",
                               "write state.raw", ".endc"])
SUPPLY_CELLS = (("xbandgap", "bandgap"), ("xbias", "bias"), ("xldo", "ldo"))
SUPPLY_PORTS = ("vbg", "vreg", "vb_cml", "vb_vco", "vpark", "icp_ref", "icp_diode")


def nodeset_nodes(text, cell):
    """Inner node names (ports left out) that the .nodeset hints inside subcircuit cell of a
    netlist text name."""
    inside, nodes, ports, found = False, [], set(), False
    for raw in text.splitlines():
        line = raw.strip().lower()
        if line.startswith(".subckt"):
            words = line.split()
            inside = len(words) > 1 and words[1] == cell.lower()
            if inside:
                found = True
                ports = {word for word in words[2:] if "=" not in word}
        elif line.startswith(".ends"):
            inside = False
        elif inside and line.startswith(".nodeset"):
            nodes += [node for node in re.findall(r"v\(([^)\s]+)\)", line) if node not in ports]
    if not found:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    return nodes


def power_up_cards(netlist_text, loads=None):
    """supply_cards with the supplies, the enables and the loads switched on in turn from a
    discharged state: every node that a cell's .nodeset names, and the blocks' outputs, held
    at zero by .ic for the first time point (uic), so that the hints do not start the run."""
    loads = loads or {}
    lines = ["vsupply33 vdd33 0 pwl(0 0 0.2u {vdd33})",
             "vsupply vdd 0 {vdd}",
             "vsupply_en enp 0 pwl(0 0 0.3u 0 0.3001u {vdd})",
             "ren enp en 1k"]
    lines += [f"{inst} {ports} {cell}" for inst, ports, cell in (
        ("xbandgap", "vdd33 0 en vbg", "bandgap"),
        ("xbias", "vdd33 0 vbg en icp_ref vb_cml vb_vco vpark", "bias"),
        ("xldo", "vdd33 0 vbg en vreg", "ldo"))]
    lines += ["vpumpref icp_ref icp_diode 0",
              "xpumpref icp_diode icp_diode vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u"]
    for k, (node, amps) in enumerate(loads.items()):
        lines.append(f"iload_{k} {node} 0 pwl(0 0 3u 0 4u {amps:.6e})")
    if not loads:
        lines.append("xload vreg 0 0 rppd w=1u l=1.8u")
    held = [f"{inst}.{node}" for inst, cell in SUPPLY_CELLS for node in nodeset_nodes(netlist_text, cell)]
    held += [node for node in SUPPLY_PORTS if node not in held]
    for k in range(0, len(held), 8):
        lines.append(".ic " + " ".join(f"v({node})=0" for node in held[k:k + 8]))
    return "\n".join(lines) + "\n"


RESISTORS = ("rppd", "rsil", "rhigh")


def _cards(text):
    """Netlist lines with continuations joined and comments removed."""
    cards = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and cards:
            cards[-1] += " " + line.lstrip()[1:]
        else:
            cards.append(line.strip())
    return cards


def subcircuits(text):
    """name -> (ports, element cards) of every .subckt in a netlist text."""
    found, current = {}, None
    for card in _cards(text):
        words = card.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            found[current] = ([w for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("."):
            found[current][1].append(words)
    return found


def resistor_only_nodes(texts, instance, cell):
    """Flattened names of the nodes inside instance (of our subcircuit cell) that touch only
    resistors (kit rppd, rsil, rhigh or plain r). KLU cannot take an initial value on them.

    texts: netlist texts that define our subcircuits; kit devices are any other name."""
    ours = {}
    for text in texts:
        ours.update(subcircuits(text))
    kinds = {}

    def walk(name, prefix, mapping):
        ports, cards = ours[name]
        for words in cards:
            element = words[0].lower()
            plain = [w for w in words[1:] if "=" not in w]
            if element.startswith("x"):
                target = plain[-1].lower()
                nodes = plain[:-1]
            else:
                target = element[0]
                nodes = plain[:2] if element[0] in "rclvi" else plain
            flat = [mapping.get(n.lower(), f"{prefix}{n.lower()}") for n in nodes]
            if target in ours:
                inner = dict(zip([p.lower() for p in ours[target][0]], flat))
                walk(target, f"{prefix}{element}.", inner)
                continue
            resistor = target in RESISTORS or target == "r"
            for node in flat:
                kinds.setdefault(node, set()).add(resistor)

    if cell.lower() not in ours:
        raise BenchError(f"subcircuit {cell} is not defined")
    ports = [p.lower() for p in ours[cell.lower()][0]]
    walk(cell.lower(), f"{instance}.", {p: p for p in ports})
    return {node for node, kind in kinds.items() if kind == {True} and node not in ports}


def kit_instances(texts):
    """Lower-case names of the instances, in our subcircuits, of kit devices (any subcircuit
    that the texts do not define: npn13G2, rppd, cap_cmim and the MOS wrappers).

    texts: netlist texts that define our subcircuits."""
    ours = {}
    for text in texts:
        ours.update(subcircuits(text))
    found = set()
    for _, cards in ours.values():
        for words in cards:
            element = words[0].lower()
            plain = [w for w in words[1:] if "=" not in w]
            if element.startswith("x") and plain and plain[-1].lower() not in ours:
                found.add(element)
    return found


def circuit_nodes(values, texts):
    """values without the kit devices' own inner nodes (an npn13G2's thermal and excess-phase
    nodes, a resistor's thermal node, a capacitor's inner node): each device solves those from
    its terminals. Held by .ic at another deck's values, a self-heated transistor's temperature
    node stopped the operating point at slow (failure notes, operating points), while the
    same deck started from its terminals alone."""
    devices = kit_instances(texts)
    kept = {}
    for name, value in values.items():
        parts = name.lower().split(".")
        if len(parts) >= 2 and parts[-2] in devices:
            continue
        kept[name] = value
    return kept


def start_holds(values, texts):
    """The held starts that run_started tries in turn: every node of the solution that gave
    values; the same without the kit devices' inner nodes; none; the deck's own operating point
    found with a shunt on every node (shunted_state). Newton's path from a held
    start through the self-heated bandgap and bias is chaotic: each of the first two has
    stopped with NaN in a deck where the other ran (spur bench at typical and at slow)."""
    return [("held", dict(values)), ("circuit", circuit_nodes(values, texts)), ("free", {}), ("shunted", None)]


# the run proper of a shunted start keeps a 1 Tohm shunt on every node: about 1 pA at 1.2 V,
# a hundred-millionth of the pump's current; one mismatch sample of the spur bench stopped in its
# first time point without it, even from its own shunted operating point held by .ic
RUN_SHUNT = 1e12


def with_shunt(text, ohms):
    """The deck with ngspice's rshunt set ahead of its control section."""
    if ".control" not in text:
        raise BenchError("the deck has no control section to put a shunt ahead of")
    return text.replace(".control", f".option rshunt={ohms:g}\n.control", 1)


def shunted_state(corner, name, text):
    """Node voltages of a deck's own operating point found with a 1 Gohm shunt from every
    node to ground (ngspice's rshunt), which lets Newton through where the self-heated
    bandgap gives NaN from every start of its own. The 1 Gohm shunt is in this preparation run
    only: the run proper starts from these values held by .ic with RUN_SHUNT (run_started)."""
    if ".control" not in text or ".endc" not in text:
        raise BenchError(f"{name}: the deck has no control section to replace")
    head, rest = text.split(".control", 1)
    tail = rest.split(".endc", 1)[1]
    prepared = (head + ".option rshunt=1e9\n.control\nset filetype=ascii\nop\nwrite state.raw\n.endc"
                + tail)
    folder = corner.run(f"{name}_shunted_op", prepared)
    return read_raw_point(folder / "state.raw")


def start_order(holds, first):
    """holds with the start labelled first moved to the front, the rest in their order."""
    return sorted(holds, key=lambda hold: hold[0] != first)


def run_started(corner, name, build, holds):
    """Runs the deck build(held) for each (label, held) of holds in turn until one runs, and
    returns its folder; a run after the first takes the label into its folder's name. A held
    of None is the deck's own shunted operating point (shunted_state of the deck that the
    previous start built, or of the deck with no start held when it comes first), and its run
    keeps a RUN_SHUNT on every node. The start that last ran at this corner is tried first
    (corner.start_ran): a failed start costs a whole operating point search (about 240 s of
    a spur mismatch sample's run under CI's load, twice a run). Every failure is kept, and all
    of them are raised if none runs."""
    failures = []
    previous = None
    holds = start_order(holds, getattr(corner, "start_ran", None))
    for k, (label, held) in enumerate(holds):
        try:
            if held is None:
                if previous is None:
                    previous = build({})
                held = shunted_state(corner, name, previous)
                text = with_shunt(build(held), RUN_SHUNT)
            else:
                text = build(held)
            previous = text
            folder = corner.run(name if label == "held" else f"{name}_{label}", text)
            corner.start_ran = label
            return folder
        except BenchError as exc:
            failures.append(f"{label}: {str(exc).splitlines()[0]}")
            print(f"# {name}: the {label} start failed, {len(holds) - k - 1} left", flush=True)
    raise BenchError(f"{name}: every start failed: " + "; ".join(failures))
