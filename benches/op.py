"""DC operating point of each block bench's deck, and the npn13G2 devices whose base current is reversed.

Above about 1.7 V across the collector, avalanche in npn13G2 reverses its base current. A device
biased there drifts with temperature and over life, and behind a high base feed it runs away. Each
deck below is a block bench's circuit at its DC operating point, with the device currents saved
(savecurrents). A device counts as reversed when it carries over FLOOR of collector current and
its base current is below -SHARE of it: gmin alone leaves picoamperes of reverse base current in
an off device.

Newton misses some decks' operating points from its own guess, so they take the point that a
transient starts from: Newton's solution with nodes held by .ic. The cp deck's circuit starts cold
as in the cp bench, and every node voltage at the end of that run is held, with the supplies at
their values. The vco and divider decks take the point that their benches start from: vbg and the
bias amplifiers' outputs held in the vco deck, and in the divider the node voltages that
benches/div.py prepares, since its latches have no operating point with a balanced clock.
"""

import pathlib
import re
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import cp  # noqa: E402
import div  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402

FLOOR = 1e-6
SHARE = 0.01
DEVICE = re.compile(r"i\(@q\.(.+)\.qnpn13g2\[(ic|ib)\]\)")


read_raw = spice.read_raw
node_voltages = spice.node_voltages


def hbt_currents(vectors):
    """{device: (collector current, base current)} of every npn13G2 in a raw file's vectors."""
    found = {}
    for name, value in vectors.items():
        match = DEVICE.fullmatch(name)
        if match:
            if not np.isfinite(value):
                raise ValueError(f"{name} is {value}")
            found.setdefault(match.group(1), {})[match.group(2)] = float(value)
    if not found:
        raise ValueError("no npn13G2 currents among the vectors")
    currents = {}
    for device, terminals in found.items():
        if set(terminals) != {"ic", "ib"}:
            raise ValueError(f"{device}: only {sorted(terminals)} saved")
        currents[device] = (terminals["ic"], terminals["ib"])
    return currents


def reversed_devices(currents, floor=FLOOR, share=SHARE):
    """Devices over `floor` of collector current whose base current is below -share of it,
    as (device, ic, ib) in name order."""
    if not currents:
        raise ValueError("no devices")
    offenders = []
    for device, (ic, ib) in currents.items():
        if not (np.isfinite(ic) and np.isfinite(ib)):
            raise ValueError(f"{device}: ic {ic}, ib {ib}")
        if ic > floor and ib < -share * ic:
            offenders.append((device, ic, ib))
    return sorted(offenders)


def supply_deck():
    """bandgap, bias and ldo with the pump's reference diode and about 5 mA on vreg."""
    return vco.supply() + "xload vreg 0 0 rppd w=1u l=1.8u\n"


def vco_deck(code, pins):
    """The vco bench's circuit at vctrl 0.6 V: supply, vco, outbuf and divbuf with their loads.

    The point is the one the vco bench starts from, with vbg and the bias amplifiers' outputs
    held (vco.start_pins): Newton misses the loaded bias loops at the slow and fast corners."""
    return "\n".join([vco.supply(), vco.control_source(0.6), vco.bits(code),
                      "xvco vreg 0 vctrl b0 b1 b2 b3 vb_vco tankp tankn vco", vco.loads(),
                      ".ic " + " ".join(f"v({name})={value:.6f}" for name, value in pins.items())])


CP_CIRCUIT = """
xbandgap vdd33 0 bias_en vbg bandgap
xbias vdd33 0 vbg bias_en icp_ref vb_cml vb_vco vpark bias
vsource_ref source_ref 0 0
rsource_ref source_ref pad_ref 50
cpad_ref pad_ref 0 0.5p
xrefbuf vdd 0 pad_ref ref refbuf
xdiv4 vdd 0 ref clk80 div4
cclk80 clk80 0 5f
vsource_fb source_fb 0 0
rsource_fb source_fb pad_fb 50
cpad_fb pad_fb 0 0.5p
xfbdriver vdd 0 pad_fb fb refbuf
xpfd vdd 0 ref fb up upb dn dnb pfd
vhold hold 0 0
vb2 b2 0 0
vb3 b3 0 0
rsource_en pump_en en 1k
xcp vdd 0 up upb dn dnb icp_ref vpark hold en b2 b3 vcp cp
rmeter vcp meter 1
"""


def cp_deck(corner):
    """The cp bench's circuit at rest: bandgap, bias, refbuf, div4, pfd and cp enabled, vcp at 0.6 V.

    Returns the deck with its supplies at their values, and the starting run. Newton finds no
    operating point for the detector's floating nodes from its own guess, so the circuit first
    starts cold as in the cp bench, its inputs static, and is read once the bias has settled.
    Its steps are 1 ns at most: at 5 ns the cold start stopped at the end of the supply ramp at
    the fast corner ("timestep too small" in the bias replica)."""
    ramp, enable = 200e-9, 300e-9
    steady = "\n".join([
        "vvdd33 vdd33 0 {vdd33}", "vvdd vdd 0 {vdd}", "vbias_en bias_en 0 {vdd}",
        "vpump_en pump_en 0 {vdd}", "vmeter meter 0 0.6", CP_CIRCUIT])
    cold = "\n".join([
        f"vvdd33 vdd33 0 pwl(0 0 {ramp:g} {corner.vdd33:g})",
        f"vvdd vdd 0 pwl(0 0 {ramp:g} {corner.vdd:g})",
        f"vbias_en bias_en 0 pwl(0 0 {enable:g} 0 {enable + 5e-9:g} {corner.vdd:g})",
        f"vpump_en pump_en 0 pwl(0 0 {enable:g} 0 {enable + 5e-9:g} {corner.vdd:g})",
        f"vmeter meter 0 pwl(0 0 {ramp:g} 0.6)",
        CP_CIRCUIT, cp.cold_start(corner.netlist.read_text())])
    return steady, (cold, "tran 0.1n 4u 3.98u 1n uic")


def div_deck(corner):
    """The divider bench's circuit at N = 30 with the tank at rest, from the divider bench's
    prepared node voltages."""
    held = div.prepare(corner)
    return "\n".join([
        div.supplies(corner), div.bias_block(), div.divider_block(0, corner.vdd),
        f"rtankp tank_middle tankp {div.SOURCE_OHM}", f"rtankn tank_middle tankn {div.SOURCE_OHM}",
        ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in held.items())])


def operating_point(corner, name, body, start=None, parents=(), held=False):
    """The deck's DC operating point; returns {device: (ic, ib)}.

    held: the deck's .ic lines hold its nodes, and the point is the one that a transient
    starts from (Newton's solution with those nodes held), its first point.

    start: (deck, analysis) of a run that brings the circuit to a static state first (a cold
    start); every node voltage at its end, but those of the voltage sources, is then held by
    .ic in the same way (Newton finds no point from a .nodeset there either).
    ngspice's own fallback, the transient operating point, is refused: its devices report
    base currents that a Newton solution from the same state does not (at slow, -124 nA in
    place of +69 nA in the bandgap), so it would count devices falsely."""
    hints = ""
    if start is not None:
        start_body, analysis = start
        text = corner.deck(f"starting state: {name}", "\n".join([
            start_body, ".control", "set filetype=ascii", analysis, "write start.raw", ".endc"]), parents=parents)
        folder = corner.run(f"start_{name}", text)
        try:
            nodes = node_voltages(read_raw(folder / "start.raw"))
        except ValueError as exc:
            raise spice.BenchError(f"{name}: {exc}") from exc
        driven = {word.lower() for line in body.splitlines() if line[:1].lower() == "v"
                  for word in line.split()[1:3]}
        hints = ".ic " + " ".join(f"v({node})={value:.9g}" for node, value in nodes.items() if node not in driven)
        held = True
    text = corner.deck(f"operating point: {name}", "\n".join([
        body, hints, ".option savecurrents",
        ".control", "set filetype=ascii", "tran 1p 1p" if held else "op", "write op.raw", ".endc"]),
        parents=parents)
    folder = corner.run(f"op_{name}", text)
    if "transient op started" in (folder / "ngspice.log").read_text().lower():
        raise spice.BenchError(f"{name}: Newton found no operating point, only ngspice's transient one")
    vectors = read_raw(folder / "op.raw", 0)
    # a deck whose supplies or bandgap are off would count nothing
    if not 0.9 < vectors.get("v(vbg)", 0.0) < 1.5:
        raise spice.BenchError(f"{name}: vbg = {vectors.get('v(vbg)')} at the operating point")
    try:
        return hbt_currents(vectors)
    except ValueError as exc:
        raise spice.BenchError(f"{name}: {exc}") from exc


def main():
    corner = spice.Corner()
    pins = vco.start_pins(corner)
    # name, deck and its starting run, parents, whether its .ic lines hold the point
    decks = [("supply", lambda: (supply_deck(), None), (), False),
             ("vco_code0", lambda: (vco_deck(0, pins), None), ("vco",), True),
             ("vco_code15", lambda: (vco_deck(15, pins), None), ("vco",), True),
             ("cp", lambda: cp_deck(corner), (), False),
             ("div", lambda: (div_deck(corner), None), ("divider",), True)]
    reversed_by_deck = {}
    for name, build, parents, held in decks:
        body, start = build()
        currents = operating_point(corner, name, body, start, parents, held)
        offenders = reversed_devices(currents)
        for device, ic, ib in offenders:
            print(f"{name}: {device} ic {ic * 1e6:.1f} uA, ib {ib * 1e6:.2f} uA "
                  f"({100 * ib / ic:.2f}%)", file=sys.stderr)
        print(f"{name}: {len(currents)} npn13G2, {len(offenders)} reversed", file=sys.stderr)
        # both band codes of the vco deck count as one deck
        deck = name.split("_")[0]
        reversed_by_deck.setdefault(deck, set()).update(device for device, _, _ in offenders)
    for deck, devices in reversed_by_deck.items():
        spice.figure(f"hbt_reversed_{deck}", len(devices))
    spice.figure("hbt_reversed", sum(len(devices) for devices in reversed_by_deck.values()))


if __name__ == "__main__":
    main()
