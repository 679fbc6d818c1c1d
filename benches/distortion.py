#!/usr/bin/env python3
# ==============================================================================
# distortion.py  Third-order distortion budget of the ladder by unit
# ==============================================================================
"""Each unit's share of the filter's HD3 and IM3 at tt, from transistor runs.

The whole filter is solved with vprog held at its tuned tt value through vtune
on the tuning master, because with vprog on an ideal source the filter's
operating point fails Newton.  Each unit is then simulated alone with its own
triode devices, its cmff and one unit's share of its node's cmfb, its gates
driven at its input node's waveform and its outputs forced to its output
node's.  Its third-order current, times the filter's transimpedance from that
node to the output, is its share of the output product.  A product that one
unit's distortion makes in another unit is left out.

A pseudo-differential unit also mixes the common mode of its nodes, which the
units' even-order currents set at twice the tone, with the differential swing.
Each unit therefore runs twice: with the differential swing of the .ac alone,
and with its nodes' common mode from a whole-filter transient added.
"""

import argparse
import cmath
import math
import os
import re
import sys
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fft        # noqa: E402
import spice_run  # noqa: E402
from spice_run import BenchError, need  # noqa: E402

# ---- Operating point and stimulus ------------------------------------------------
VPROG_V        = 0.2549          # tuned vprog at tt (ac bench)
VTUNE_START_V  = 0.9900          # master's balance point at tt, near that vprog
VPROG_MATCH_V  = 0.05e-3
VPROG_STEPS    = 6
VCM_GUESS_V    = 1.6
DHALF_V        = 0.26
OUTPUT_VPP     = 1.0
TOP_VPP        = 1.13
TOP_HD3_DB     = -60.37          # top bench, tt, clean-clone run at commit e2f6a27
MODEL_IM3_DBC  = -51.2           # model bench, tt, the same run
TONE_HZ        = 100e3
TONES_HZ       = (300e3, 400e3)
TONE_OUTPUT_V  = 0.25
AC_HZ          = (100e3, 200e3, 300e3, 400e3, 500e3)

# ---- Transients -------------------------------------------------------------------
UNIT_SETTLE_S    = 5e-6
FILTER_SETTLE_S  = 10e-6
WINDOW_PERIODS   = 2
POINTS_A_PERIOD  = 200
STEP_MAX_S       = 25e-9
FLOOR_MAX_DB     = -120.0
COMMON_FLOOR_V   = 1e-6

# ---- Mechanisms ------------------------------------------------------------------
GATE_SHIFTS_V    = (-0.1, 0.1, 0.2)
BOOSTER_GAIN     = 1e5
BOOSTER_GBW_HZ   = 1e9
POINT_STEP_V     = 1e-3

# ---- Lone devices -------------------------------------------------------------------
# Gate span of the first hand run, and devices of the array's W/L at three lengths
DEVICE_SPAN_V     = 0.28
DEVICE_FIT_ORDER  = 5
DEVICE_SWEEP      = (1.2, 2.2, 0.002)
DEVICE_DRAIN_V    = 0.206
DEVICES = (("10u/4u", "10u", "4u", (1.5, 1.6, 1.7, 1.8)),
           ("5u/2u", "5u", "2u", (1.6,)),
           ("2.5u/1u", "2.5u", "1u", (1.6,)))

# ---- Runs -------------------------------------------------------------------------
WORKERS          = 3
NGSPICE_LIMIT_S  = 600
FAILURES = spice_run.FAILURES + ("Timestep too small", "simulation(s) aborted",
                                 "Transient op started")

UNIT_CELL = "gm_unit"
ARRAY_CELL = "gm_array"
CMFB_CELL = "cmfb"
CMFF_CELL = "cmff"
BOOSTER_CELL = "regcas"
NODE_NET = re.compile(r"^(n\d+|out|in)([pn])$")
SHARED_CM = re.compile(r"^cm[oi](\d+)$")


# ---- Netlist reading ----------------------------------------------------------------

@dataclass
class Subckt:
    name: str
    ports: list
    params: dict
    elements: list = field(default_factory=list)


@dataclass
class Instance:
    name: str
    nets: list
    cell: str
    params: dict


@dataclass
class Device:
    drain_port: str
    drain: str
    gate_port: str
    gate: str


@dataclass
class Unit:
    name: str
    pins: dict
    params: dict
    devices: list
    input_node: str
    output_node: str
    cmfb: Instance
    cmff: Instance


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise BenchError(f"continuation line with nothing to continue: {raw.strip()}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return [line.split() for line in lines]


def split_params(words):
    plain = [word for word in words if "=" not in word]
    params = {}
    for word in words:
        if "=" in word:
            name, _, value = word.partition("=")
            params[name.lower()] = value
    return plain, params


def subcircuits(text):
    cells = {}
    current = None
    for fields in logical_lines(text):
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise BenchError(f".subckt {fields[1]} opens inside .subckt {current.name}")
            ports, params = split_params(fields[2:])
            current = Subckt(fields[1].lower(), [port.lower() for port in ports], params)
            cells[current.name] = current
        elif keyword == ".ends":
            if current is None:
                raise BenchError(".ends without .subckt")
            current = None
        elif current is not None:
            current.elements.append(fields)
    if current is not None:
        raise BenchError(f".subckt {current.name} has no .ends")
    return cells


def instance(fields):
    words, params = split_params(fields[1:])
    if len(words) < 2:
        raise BenchError(f"instance {fields[0]} names no cell")
    return Instance(fields[0].lower(), [net.lower() for net in words[:-1]], words[-1].lower(),
                    params)


def instances(cell, cell_name=None):
    found = [instance(fields) for fields in cell.elements if fields[0].lower().startswith("x")]
    if cell_name is not None:
        found = [inst for inst in found if inst.cell == cell_name]
    return found


def pin_map(inst, cell):
    if len(inst.nets) != len(cell.ports):
        raise BenchError(f"{inst.name} has {len(inst.nets)} nets for the {len(cell.ports)} "
                         f"ports of {cell.name}")
    return dict(zip(cell.ports, inst.nets))


def node_of(net_p, net_n):
    """Node name of a differential pair of nets, as it is wired."""
    match_p, match_n = NODE_NET.match(net_p), NODE_NET.match(net_n)
    if not match_p or not match_n or match_p.group(1) != match_n.group(1) \
            or match_p.group(2) == match_n.group(2):
        raise BenchError(f"nets {net_p} and {net_n} are not the two sides of one node")
    return match_p.group(1)


def array_devices(array_cell):
    """Devices of the array whose drain and gate are both ports, as drain and gate ports."""
    found = []
    for fields in array_cell.elements:
        if fields[0].lower().startswith(("x", "m")) and len(fields) > 3:
            drain, gate = fields[1].lower(), fields[2].lower()
            if drain in array_cell.ports and gate in array_cell.ports:
                found.append(Device(drain, "", gate, ""))
    if not found:
        raise BenchError(f"{array_cell.name} has no device with its drain and gate on ports")
    return found


def ladder(filter_text, cells, filter_name="filter"):
    """The filter's transconductor units with their nodes, devices and CM shares."""
    library = dict(cells)
    library.update(subcircuits(filter_text))
    for name in (filter_name, UNIT_CELL, ARRAY_CELL, CMFB_CELL, CMFF_CELL):
        if name not in library:
            raise BenchError(f"no .subckt {name}")
    top, unit_cell, array_cell = library[filter_name], library[UNIT_CELL], library[ARRAY_CELL]

    gate_of = {device.drain_port: device.gate_port for device in array_devices(array_cell)}
    arrays = instances(top, ARRAY_CELL)
    if len(arrays) != 1:
        raise BenchError(f"{filter_name} holds {len(arrays)} instances of {ARRAY_CELL}, not one")
    array_nets = pin_map(arrays[0], array_cell)
    port_of_drain = {net: port for port, net in array_nets.items() if port in gate_of}

    cmfbs = [(inst, pin_map(inst, library[CMFB_CELL])) for inst in instances(top, CMFB_CELL)]
    cmffs = [(inst, pin_map(inst, library[CMFF_CELL])) for inst in instances(top, CMFF_CELL)]

    units = []
    for inst in instances(top, UNIT_CELL):
        if not inst.name.startswith("xgm"):
            raise BenchError(f"unit {inst.name} is not named xgm*")
        pins = pin_map(inst, unit_cell)
        devices = []
        for side in ("dp", "dn"):
            port = port_of_drain.get(pins[side])
            if port is None:
                raise BenchError(f"{inst.name}: {side} ({pins[side]}) is no drain of {ARRAY_CELL}")
            devices.append(Device(port, pins[side], gate_of[port], array_nets[gate_of[port]]))
        input_node = node_of(*(device.gate for device in devices))
        output_node = node_of(pins["outp"], pins["outn"])
        outputs = {pins["outp"], pins["outn"]}
        shares = [cmfb for cmfb, nets in cmfbs if {nets["inp"], nets["inn"]} == outputs]
        if len(shares) != 1:
            raise BenchError(f"{inst.name}: {len(shares)} cmfb blocks sense node {output_node}")
        feeds = [cmff for cmff, nets in cmffs if nets["vbpff"] == pins["vbpff"]]
        if len(feeds) != 1:
            raise BenchError(f"{inst.name}: {len(feeds)} cmff blocks drive {pins['vbpff']}")
        units.append(Unit(inst.name, pins, inst.params, devices, input_node, output_node,
                          shares[0], feeds[0]))
    if not units:
        raise BenchError(f"{filter_name} holds no {UNIT_CELL}")
    return units


def node_order(units):
    names = {unit.input_node for unit in units} | {unit.output_node for unit in units}

    def rank(name):
        if name == "in":
            return (0, 0)
        if name == "out":
            return (2, 0)
        return (1, int(name[1:]))
    return sorted(names, key=rank)


def deck_net(net):
    """Net of a bench deck for a net of the filter."""
    if net == "vss":
        return "0"
    shared = SHARED_CM.match(net)
    if shared:
        return f"cm{shared.group(1)}"
    return net


def subckt_text(cell, name=None, replace=None):
    """A cell written out again, renamed, with instances of some cells swapped."""
    replace = replace or {}
    params = " ".join(f"{key}={value}" for key, value in cell.params.items())
    lines = [f".subckt {name or cell.name} {' '.join(cell.ports)} {params}".rstrip()]
    for fields in cell.elements:
        fields = list(fields)
        if fields[0].lower().startswith("x"):
            words, _ = split_params(fields[1:])
            cell_name = words[-1].lower()
            if cell_name in replace:
                index = max(i for i, word in enumerate(fields) if word.lower() == cell_name)
                fields[index] = replace[cell_name]
        lines.append(" ".join(fields))
    lines.append(f".ends {name or cell.name}")
    return "\n".join(lines) + "\n"


# ---- Readers and measurements ----------------------------------------------------------

def read_ac(path, vectors, frequencies):
    """Complex columns of a wrdata .ac table with one scale column."""
    data = read_table_small(path, 1 + 2 * vectors, len(frequencies))
    if not np.allclose(data[:, 0], frequencies, rtol=1e-6):
        raise BenchError(f"{path}: frequencies {data[:, 0]} are not {list(frequencies)}")
    return {frequency: [complex(row[1 + 2 * k], row[2 + 2 * k]) for k in range(vectors)]
            for frequency, row in zip(frequencies, data)}


def read_record(path, columns):
    try:
        data = fft.read_table(path, columns)
    except OSError as error:
        raise BenchError(f"{path}: {error}")
    except fft.RecordError as error:
        raise BenchError(str(error))
    try:
        fft.check_uniform(path, data[:, 0])
    except fft.RecordError as error:
        raise BenchError(str(error))
    return data


def window_lines(time, signal, start, span):
    try:
        times, values, _ = fft.window(time, signal, signal, start, 1, 1 / span)
    except fft.RecordError as error:
        raise BenchError(str(error))
    return fft.spectrum(times, values)


def phasors(time, signal, start, span, frequencies):
    """cos phasors at the frequencies over [start, start + span], referred to t = 0."""
    _, lines = window_lines(time, signal, start, span)
    result = []
    for frequency in frequencies:
        index = frequency * span
        if abs(index - round(index)) > 1e-6 or not 0 < round(index) < len(lines):
            raise BenchError(f"{frequency:.6g} Hz is not a whole line of a {span:.6g} s window")
        result.append(lines[round(index)] * cmath.exp(-2j * math.pi * frequency * start))
    return result


def floor_db(time, signal, start, span, period):
    """Largest line off the harmonics of period, against the largest line."""
    _, lines = window_lines(time, signal, start, span)
    step = span / period
    if abs(step - round(step)) > 1e-6 or round(step) < 2:
        raise BenchError(f"a {span:.6g} s window holds no line between harmonics of {period:.6g} s")
    step = round(step)
    magnitudes = np.abs(lines)
    off = [magnitudes[k] for k in range(1, len(lines)) if k % step]
    peak = magnitudes[1:].max()
    if peak == 0:
        raise BenchError("no signal in the window")
    return 20 * math.log10(max(max(off), 1e-300) / peak)


def cubic_ratio(first, third, drive):
    """a3/a1 per volt squared of i = a1 v + a3 v^3 from the lines of v = drive.

    The fundamental holds 3/4 a3 |v|^3 as well, which is taken out.
    """
    if first == 0 or drive == 0:
        raise BenchError("no fundamental to refer the third harmonic to")
    rotation = (abs(drive) / drive) ** 2
    ratio = (third / first * rotation).real
    return 4 * ratio / (abs(drive) ** 2 * (1 - 3 * ratio))


def polynomial_ratio(volts, amps, centre, span, order=DEVICE_FIT_ORDER):
    """c3/c1 of a polynomial fit of amps over centre +- span."""
    keep = np.abs(volts - centre) <= span + 1e-9
    if keep.sum() < 2 * (order + 1):
        raise BenchError(f"{keep.sum()} points within {span} V of {centre} V")
    coefficients = np.polynomial.polynomial.polyfit(volts[keep] - centre, amps[keep], order)
    if coefficients[1] == 0:
        raise BenchError("the fit has no linear term")
    return coefficients[3] / coefficients[1]


def projection(part, total):
    """A share's in-phase part of the total, as a fraction of it."""
    if total == 0:
        raise BenchError("the shares sum to nothing")
    return (part * total.conjugate()).real / abs(total) ** 2


def dominant(parts):
    """The source with the largest in-phase part of the total."""
    if not parts:
        raise BenchError("no shares")
    total = sum(parts.values())
    return max(parts, key=lambda name: projection(parts[name], total))


def db(value):
    return 20 * math.log10(max(abs(value), 1e-300))


# ---- Decks ------------------------------------------------------------------------------

HEADER = """\
.include {header}
.include {netlist}
"""

SUPPLIES = """\
* ---- Supplies and bias --------------------------------------------------------
vdda    vdda  0     {{vdd}}
iiref   vdda  iref  10u
xbias   vdda  0     iref  vbn   vbp   vcm   vtune0      bias
ecopy   vcmc  0     vcm   0     1
"""

MASTER = """\
* ---- Tuning master, tracking, vtune held ----------------------------------------
* X is held at vcm, and the open timing nodes get 1 GOhm to vcm for their level.
vlow    low   0     0
vhigh   high  0     {{vdd}}
vgpr    gpr   vcmc  dc {dhalf}
vgnr    gnr   vcmc  dc {dhalf_low}
xtune   vdda  0     vcm   vbn   vbp   vtune0 low  high  low   high  low   high
+       low   high  gpr   gnr   dpr   dnr   vtune vprog tune_master
vtn     vtune 0     dc {vtune}
vx      xtune.x vcmc 0
rta     xtune.ta  vcmc 1g
rtb     xtune.tb  vcmc 1g
"""

FILTER = """\
* ---- Driver, filter and next stage --------------------------------------------
{drive}
einp    srcp  vcmc  drive 0     0.5
einn    srcn  vcmc  drive 0     -0.5
rinp    srcp  inp   1k
rinn    srcn  inn   1k
{filter_line}
cloadp  outp  0     1p
cloadn  outn  0     1p
.nodeset {nodeset}
"""

AC_DECK = """\
distortion bench: whole filter, node swings and transimpedances
{header}.include {root}/spice/filter.spice
.include {root}/spice/tune_master.spice

{supplies}
{master}
{filter}
* ---- Current injection at each node ---------------------------------------------
{injections}

.control
set wr_singlescale
set wr_vecnames=false
option noinit

* ---- vtune for the held vprog ------------------------------------------------------
let vprog_target = {vprog}
let vtune_held = {vtune}
let step = 0
let again = 1
while again
  op
  let vprog_err = v(vprog) - vprog_target
  let step = step + 1
  let again = 0
  let again = (abs(vprog_err) gt {match_v}) and (step lt {steps})
  if again
    let vtune_held = vtune_held - vprog_err
    alter vtn dc = $&vtune_held
  end
end
let vprog_v = v(vprog)
let vtune_v = v(vtune)
let vcm_v = v(vcm)
echo "vprog_v = $&vprog_v"
echo "vprog_err = $&vprog_err"
echo "vtune_v = $&vtune_v"
echo "vcm_v = $&vcm_v"
{dc_lines}

* ---- Node phasors of the drive --------------------------------------------------
alter @vdrive[acmag] = 1
ac lin {ac_points} {ac_start} {ac_stop}
{node_lets}
wrdata {folder}/ac_nodes.dat {node_vectors}
alter @vdrive[acmag] = 0
{injection_runs}
echo "ac_done = 1"
.endc
.end
"""

INJECTION_RUN = """\
* ---- Transimpedance from node {node} ---------------------------------------------
alter @{source_p}[acmag] = 1
alter @{source_n}[acmag] = 1
ac lin {ac_points} {ac_start} {ac_stop}
let z_{node} = v(outp) - v(outn)
wrdata {folder}/ac_z_{node}.dat z_{node}
alter @{source_p}[acmag] = 0
alter @{source_n}[acmag] = 0
"""

FILTER_TRAN_DECK = """\
distortion bench: whole filter, {case}
{header}.include {root}/spice/filter.spice
.include {root}/spice/tune_master.spice

{supplies}
{master}
{filter}
.control
set wr_singlescale
set wr_vecnames=false
option noinit
save {saved}
tran {step} {stop} 0 {step}
linearize {saved}
wrdata {folder}/{record} {saved}
echo "tran_done = 1"
.endc
.end
"""

UNIT_DECK = """\
distortion bench: {unit}, {case}
{header}{cells}
{supplies}
vprog   vprog 0     {vprog}

* ---- Gates at the input node's waveform --------------------------------------------
vshift  shift 0     dc {shift}
{gates}

* ---- Outputs forced to the output node's waveform -----------------------------------
{outputs}

* ---- Triode devices ------------------------------------------------------------------
{devices}

* ---- Unit, cmff and one unit's share of the node's cmfb --------------------------------
{blocks}

.control
set wr_singlescale
set wr_vecnames=false
option noinit
{analysis}
.endc
.end
"""

UNIT_TRAN = """\
save {saved}
tran {step} {stop} 0 {step}
linearize {saved}
wrdata {folder}/{record} {saved}
echo "tran_done = 1"
"""

UNIT_POINT = """\
op
{prints}
dc vshift -{delta} {delta} {delta}
wrdata {folder}/{record} {sensed}
echo "point_done = 1"
"""

DEVICE_DECK = """\
distortion bench: lone triode devices
.include {header}

vgate   gate  0     1.6
vdrain  drain 0     {drain}
{devices}

.control
set wr_singlescale
set wr_vecnames=false
dc vgate {start} {stop} {step}
wrdata {folder}/devices.dat {sensed}
echo "devices_done = 1"
.endc
.end
"""

# A single pole sets the loop's crossover, because the booster loop with a
# flat gain of 1e5 did not settle in the transient.
IDEAL_BOOSTER = """\
.subckt {name} vdda vss sense ref out vbp
g_amp   vss   core  ref   sense {transconductance}
r_amp   core  vss   {load}
c_amp   core  vss   {capacitance}
e_out   out   vss   core  vss   1
.ends {name}
"""


def probe(net, ports):
    return deck_net(net) if net in ports else f"xfilter.{net}"


def cosine(level, terms):
    """B-source expression of a level and a sum of (amplitude, phase, frequency) terms."""
    parts = [f" {amplitude:+.9e}*cos({2 * math.pi * frequency:.9e}*time{phase:+.9f})"
             for amplitude, phase, frequency in terms if amplitude != 0]
    return f"{level:.9f}" + "".join(parts)


def time_step(frequencies):
    return min(STEP_MAX_S, 1 / max(frequencies) / POINTS_A_PERIOD)


def period_of(frequencies):
    """Common period of tones on a 1 Hz grid."""
    common = 0
    for frequency in frequencies:
        if abs(frequency - round(frequency)) > 1e-9:
            raise BenchError(f"{frequency} Hz is not on the 1 Hz grid")
        common = math.gcd(common, round(frequency))
    return 1 / common


class Bench:
    def __init__(self, root, folder, header, netlist):
        self.root, self.folder = root, folder
        self.header_path = header
        self.header = HEADER.format(header=header, netlist=netlist)
        with open(netlist) as handle:
            self.cells = subcircuits(handle.read())

        # The extracted array names its devices' nets by piece, so its devices
        # are read from the schematic, whose ports must be the same.
        with open(os.path.join(root, "spice", f"{ARRAY_CELL}.spice")) as handle:
            self.array = subcircuits(handle.read())[ARRAY_CELL]
        if ARRAY_CELL not in self.cells or self.cells[ARRAY_CELL].ports != self.array.ports:
            raise BenchError(f"the simulated {ARRAY_CELL} and its schematic have other ports")
        with open(os.path.join(root, "spice", "filter.spice")) as handle:
            filter_text = handle.read()
        self.units = ladder(filter_text, dict(self.cells, **{ARRAY_CELL: self.array}))
        self.filter_cell = subcircuits(filter_text)["filter"]
        self.nodes = node_order(self.units)
        self.ports = set(self.filter_cell.ports)
        self.supplies = SUPPLIES.format()

    # ---- Whole filter ----

    def filter_block(self, drive):
        known = {"vdda", "vss", "inp", "inn", "outp", "outn", "vprog", "vcm", "vbn", "vbp",
                 "gpr", "gnr", "dpr", "dnr"}
        for port in self.filter_cell.ports:
            if port not in known and not SHARED_CM.match(port):
                raise BenchError(f"the filter's port {port} is not driven by this bench")
        nets = " ".join(deck_net(port) for port in self.filter_cell.ports)
        nodeset = " ".join(f"v({probe(net, self.ports)})={VCM_GUESS_V}"
                           for node in self.nodes if node != "in" for net in (node + "p", node + "n"))
        return FILTER.format(drive=drive, filter_line=f"xfilter {nets} filter", nodeset=nodeset)

    def master(self, vtune):
        return MASTER.format(vtune=repr(vtune), dhalf=DHALF_V, dhalf_low=-DHALF_V)

    def ac_deck(self):
        injections, runs, dc_lines = [], [], []
        settings = {"ac_points": len(AC_HZ), "ac_start": AC_HZ[0], "ac_stop": AC_HZ[-1],
                    "folder": self.folder}
        for node in self.nodes:
            plus, minus = probe(node + "p", self.ports), probe(node + "n", self.ports)
            injections.append(f"iz_{node}p 0     {plus}  dc 0 ac 0")
            injections.append(f"iz_{node}n {minus} 0     dc 0 ac 0")
            runs.append(INJECTION_RUN.format(node=node, source_p=f"iz_{node}p",
                                             source_n=f"iz_{node}n", **settings))
            for side in "pn":
                dc_lines.append(f"let dc_{node}{side} = v({probe(node + side, self.ports)})")
                dc_lines.append(f'echo "dc_{node}{side} = $&dc_{node}{side}"')
        node_lets = "\n".join(
            f"let swing_{node} = v({probe(node + 'p', self.ports)}) - v({probe(node + 'n', self.ports)})"
            for node in self.nodes)
        return AC_DECK.format(
            header=self.header, root=self.root, supplies=self.supplies,
            master=self.master(VTUNE_START_V),
            filter=self.filter_block("vdrive  drive 0     dc 0 ac 0"),
            injections="\n".join(injections), vprog=VPROG_V, vtune=VTUNE_START_V,
            match_v=VPROG_MATCH_V, steps=VPROG_STEPS, dc_lines="\n".join(dc_lines),
            node_lets=node_lets, node_vectors=" ".join(f"swing_{node}" for node in self.nodes),
            injection_runs="\n".join(runs), **settings)

    def filter_tran_deck(self, case, vtune, drive_terms, record):
        """Both sides of every node, in node order."""
        frequencies = [frequency for _, _, frequency in drive_terms]
        period = period_of(frequencies)
        stop = FILTER_SETTLE_S + WINDOW_PERIODS * period
        saved = " ".join(f"v({probe(node + letter, self.ports)})"
                         for node in self.nodes for letter in "pn")
        return FILTER_TRAN_DECK.format(
            case=case, header=self.header, root=self.root, supplies=self.supplies,
            master=self.master(vtune),
            filter=self.filter_block(f"bdrive  drive 0     v = {cosine(0, drive_terms)}"),
            saved=saved, step=f"{time_step(frequencies):.6e}", stop=f"{stop:.6e}",
            folder=self.folder, record=record)

    # ---- One unit ----

    def unit_deck(self, unit, case, point, waves, record, variant=None, values=None,
                  common=None):
        """waves maps a node to its differential (amplitude, phase, frequency) terms,
        and common to its common-mode terms, DC included at zero frequency."""
        variant = variant or ""
        values = values or {}
        common = common or {}
        shift = values.get("shift", 0.0)
        cells = ""
        unit_cell_name = UNIT_CELL
        if variant == "booster":
            unit_cell_name = f"{UNIT_CELL}_ideal_booster"
            cells = IDEAL_BOOSTER.format(name="booster_ideal", gain=BOOSTER_GAIN,
                                         transconductance=1e-3, load=BOOSTER_GAIN / 1e-3,
                                         capacitance=1e-3 / (2 * math.pi * BOOSTER_GBW_HZ)) + \
                subckt_text(self.cells[UNIT_CELL], unit_cell_name, {BOOSTER_CELL: "booster_ideal"})

        def side(node, sign, node_waves):
            terms = [(sign * amplitude / 2, phase, frequency)
                     for amplitude, phase, frequency in node_waves.get(node, [])]
            return cosine(point[f"dc_{node}{'p' if sign > 0 else 'n'}"],
                          terms + list(common.get(node, [])))

        gates, outputs, sensed = [], [], []
        for letter, sign in (("p", 1), ("n", -1)):
            net = unit.input_node + letter
            gates.append(f"bg_{net}  drive_{net} shift v = {side(unit.input_node, sign, waves)}")
            gates.append(f"vg_{net}  drive_{net} gate_{net} 0")
        output_waves = {} if variant == "outputs_dc" else waves
        for letter, sign in (("p", 1), ("n", -1)):
            net = unit.output_node + letter
            outputs.append(f"bf_{net}  force_{net} 0 v = {side(unit.output_node, sign, output_waves)}")
            outputs.append(f"vf_{net}  {net} force_{net} 0")
            sensed.append(f"i(vf_{net})")
        sensed += [f"i(vg_{unit.input_node}{letter})" for letter in "pn"]

        # The unit's array position on the deck's nets, every other gate at vcm
        array_cell = self.array
        array_nets = pin_map(instances(self.filter_cell, ARRAY_CELL)[0], array_cell)
        own = {}
        if variant != "square_law":
            for device in unit.devices:
                own[device.drain_port] = f"array_{device.drain}"
                own[device.gate_port] = f"gate_{device.gate}"
        gate_ports = {device.gate_port for device in array_devices(array_cell)}
        connections = []
        for port in array_cell.ports:
            if port in own:
                connections.append(own[port])
            elif array_nets[port] == "vss":
                connections.append("0")
            elif port in gate_ports:
                connections.append("vcmc")
            else:
                connections.append(f"open_{port}")
        devices = [f"xarray  {' '.join(connections)} {ARRAY_CELL}"]
        for device in unit.devices:
            net = device.drain
            if variant == "square_law":
                beta, threshold = values[f"beta_{net}"], values[f"vt_{net}"]
                devices.append(f"bd_{net}  {net} 0 i = {beta:.9e}*((v(gate_{device.gate})-{threshold:.9f})"
                               f"*v({net}) - 0.5*v({net})*v({net}))")
            else:
                devices.append(f"vd_{net}  array_{net} {net} 0")
                sensed.append(f"i(vd_{net})")

        # Unit pins on the deck's nets
        unit_nets = []
        for port in self.cells[UNIT_CELL].ports:
            net = unit.pins[port]
            unit_nets.append(deck_net(net))
        params = " ".join(f"{key}={value}" for key, value in unit.params.items())
        blocks = [f"xunit   {' '.join(unit_nets)} {unit_cell_name} {params}".rstrip()]
        cmff_nets = pin_map(unit.cmff, self.cells[CMFF_CELL])
        if variant == "cmff_fixed":
            blocks.append(f"vcmff   {deck_net(cmff_nets['vbpff'])} 0 dc {values['vbpff']:.9f}")
        else:
            blocks.append(f"xcmff   {' '.join(deck_net(net) for net in unit.cmff.nets)} {CMFF_CELL}")
        cmfb_nets = pin_map(unit.cmfb, self.cells[CMFB_CELL])
        if variant == "cmfb_fixed":
            blocks.append(f"vcmfb   {deck_net(cmfb_nets['cmout'])} 0 dc {values['cmout']:.9f}")
        else:
            share = dict(unit.cmfb.params, units="1")
            share_params = " ".join(f"{key}={value}" for key, value in share.items())
            blocks.append(f"xcmfb   {' '.join(deck_net(net) for net in unit.cmfb.nets)} "
                          f"{CMFB_CELL} {share_params}")

        frequencies = [frequency for terms in waves.values() for _, _, frequency in terms]
        if variant == "point":
            prints = []
            for device in unit.devices:
                net = device.drain
                prints += [f"let id_{net} = -i(vd_{net})", f'echo "id_{net} = $&id_{net}"',
                           f"let vds_{net} = v({net})", f'echo "vds_{net} = $&vds_{net}"']
            for name, net in (("vbpff", cmff_nets["vbpff"]), ("cmout", cmfb_nets["cmout"])):
                prints += [f"let level_{name} = v({deck_net(net)})",
                           f'echo "{name} = $&level_{name}"']
            analysis = UNIT_POINT.format(prints="\n".join(prints), delta=POINT_STEP_V,
                                         folder=self.folder, record=record,
                                         sensed=" ".join(f"i(vd_{device.drain})"
                                                         for device in unit.devices))
        else:
            period = period_of(frequencies)
            stop = UNIT_SETTLE_S + WINDOW_PERIODS * period
            analysis = UNIT_TRAN.format(saved=" ".join(sensed), step=f"{time_step(frequencies):.6e}",
                                        stop=f"{stop:.6e}", folder=self.folder, record=record)
        return UNIT_DECK.format(unit=unit.name, case=case, header=self.header, cells=cells,
                                supplies=self.supplies, vprog=f"{point['vprog_v']:.9f}",
                                shift=shift, gates="\n".join(gates), outputs="\n".join(outputs),
                                devices="\n".join(devices), blocks="\n".join(blocks),
                                analysis=analysis)

    def device_deck(self):
        lines, sensed = [], []
        for index, (_, width, length, _) in enumerate(DEVICES):
            lines.append(f"vd{index}     drain d{index}  0")
            lines.append(f"xd{index}     d{index}    gate  0     0     sg13_hv_nmos w={width} l={length} ng=2")
            sensed.append(f"i(vd{index})")
        start, stop, step = DEVICE_SWEEP
        return DEVICE_DECK.format(header=self.header_path, drain=DEVICE_DRAIN_V,
                                  devices="\n".join(lines), start=start, stop=stop, step=step,
                                  folder=self.folder, sensed=" ".join(sensed))

    # ---- Runs ----

    def run(self, jobs):
        """Decks by name, run WORKERS at a time; their printed figures by name."""
        results = {}
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = {}
            for name, text in jobs:
                path = os.path.join(self.folder, f"{name}.sp")
                with open(path, "w") as handle:
                    handle.write(text)
                futures[pool.submit(spice_run.run_ngspice, path, self.folder, NGSPICE_LIMIT_S,
                                    FAILURES)] = name
            done, pending = wait(futures, return_when=FIRST_EXCEPTION)
            for future in pending:
                future.cancel()
            for future in done:
                if future.exception() is not None:
                    raise future.exception()
            for future, name in futures.items():
                results[name] = future.result()[1]
        return results


# ---- Budget --------------------------------------------------------------------------

def unit_lines(bench, name, start, span, frequencies, sensors=2):
    """Output and gate currents of a unit run, differential, at the frequencies."""
    data = read_record(os.path.join(bench.folder, f"{name}.dat"), 1 + 4 + sensors)
    time = data[:, 0]
    output = (data[:, 1] - data[:, 2]) / 2
    gate = -(data[:, 3] - data[:, 4]) / 2
    floor = floor_db(time, output, start, span, span / WINDOW_PERIODS)
    if floor > FLOOR_MAX_DB:
        raise BenchError(f"{name}: lines off the harmonics at {floor:.1f} dB, the unit has not settled")
    return (phasors(time, output, start, span, frequencies),
            phasors(time, gate, start, span, frequencies), floor)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", default="build/distortion/budget.txt")
    options = parser.parse_args()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ.get("SIGNOFF_CORNER", "")
    except KeyError as error:
        print(f"distortion.py: {error.args[0]} is not set", file=sys.stderr)
        return 1
    if corner != "tt":
        print(f"distortion.py: vprog is held at its tt value, so the bench runs at tt, not "
              f"'{corner}'", file=sys.stderr)
        return 1
    os.environ["OMP_NUM_THREADS"] = "1"

    try:
        bench = Bench(os.getcwd(), os.path.abspath(folder), header, netlist)
        results = budget(bench)
    except (BenchError, OSError) as error:
        print(f"distortion.py: {error}", file=sys.stderr)
        return 1

    table = format_table(results)
    print(table)
    os.makedirs(os.path.dirname(os.path.abspath(options.table)), exist_ok=True)
    with open(options.table, "w") as handle:
        handle.write(table)
    with open(os.path.join(folder, "budget.txt"), "w") as handle:
        handle.write(table)
    for name in ("hd3_alone_db", "hd3_sum_db", "hd3_filter_1vpp_db", "hd3_top_scaled_db",
                 "hd3_filter_top_db", "im3_alone_dbc", "im3_sum_dbc", "im3_filter_dbc",
                 "vprog_v", "vtune_v"):
        print(f"{name} = {results[name]:.6g}")
    return 0


def budget(bench):
    # ---- Whole filter, node swings and transimpedances ----
    stage = bench.run([("distortion_ac", bench.ac_deck()),
                       ("distortion_devices", bench.device_deck())])
    point = stage["distortion_ac"]
    need(point, ["vprog_v", "vprog_err", "vtune_v", "ac_done"] +
         [f"dc_{node}{side}" for node in bench.nodes for side in "pn"], "distortion_ac")
    if abs(point["vprog_err"]) > VPROG_MATCH_V:
        raise BenchError(f"vprog missed {VPROG_V} V by {1e3 * point['vprog_err']:.3f} mV")
    need(stage["distortion_devices"], ["devices_done"], "distortion_devices")
    swings = read_ac(os.path.join(bench.folder, "ac_nodes.dat"), len(bench.nodes), AC_HZ)
    swing = {frequency: dict(zip(bench.nodes, values)) for frequency, values in swings.items()}
    impedance = {frequency: {} for frequency in AC_HZ}
    for node in bench.nodes:
        table = read_ac(os.path.join(bench.folder, f"ac_z_{node}.dat"), 1, AC_HZ)
        for frequency in AC_HZ:
            impedance[frequency][node] = table[frequency][0]
    products = (2 * TONES_HZ[0] - TONES_HZ[1], 2 * TONES_HZ[1] - TONES_HZ[0])
    for frequency in (3 * TONE_HZ,) + products:
        if frequency not in impedance:
            raise BenchError(f"no transimpedance at {frequency:.6g} Hz")

    # Drives sized at the output, node waves as differential (amplitude, phase, frequency)
    def drive_for(tones, output_amplitude):
        return [(output_amplitude / abs(swing[tone]["out"]), 0.0, tone) for tone in tones]

    def node_waves(drive_terms):
        waves = {}
        for node in bench.nodes:
            waves[node] = []
            for amplitude, phase, tone in drive_terms:
                value = amplitude * cmath.exp(1j * phase) * swing[tone][node]
                waves[node].append((abs(value), cmath.phase(value), tone))
        return waves

    single = {tone: drive_for([tone], OUTPUT_VPP / 2) for tone in (TONE_HZ,) + TONES_HZ}
    two_tone = drive_for(TONES_HZ, TONE_OUTPUT_V)
    cases = {f"{tone / 1e3:.0f}k": single[tone] for tone in single}
    cases["tones"] = two_tone

    # ---- Units with the differential swing alone, whole-filter transients ----
    filters = {"1vpp": single[TONE_HZ], "top": drive_for([TONE_HZ], TOP_VPP / 2),
               "tones": two_tone}
    jobs = [(f"distortion_filter_{label}",
             bench.filter_tran_deck(label, point["vtune_v"], terms, f"filter_{label}.dat"))
            for label, terms in filters.items()]
    for unit in bench.units:
        for label, terms in cases.items():
            name = f"distortion_{unit.name}_{label}"
            jobs.append((name, bench.unit_deck(unit, label, point, node_waves(terms),
                                               f"{name}.dat")))
    for name, figures in bench.run(jobs).items():
        need(figures, ["tran_done"], name)

    results = {"vprog_v": point["vprog_v"], "vtune_v": point["vtune_v"], "nodes": bench.nodes,
               "products": products, "units": []}
    results["swings"] = {node: {tone: abs(single[tone][0][0] * swing[tone][node])
                                for tone in single} for node in bench.nodes}

    # ---- Whole filter, and the common mode of its nodes ----
    common = {}
    for label in filters:
        time, sides = filter_record(bench, f"filter_{label}.dat")
        output = sides["out"][0] - sides["out"][1]
        frequencies = [frequency for _, _, frequency in filters[label]]
        span = WINDOW_PERIODS * period_of(frequencies)
        try:
            if label == "tones":
                time_window, output_window, _ = fft.window(time, output, output, FILTER_SETTLE_S,
                                                           1, 1 / span)
                figures = fft.analyse_tones(time_window, output_window, TONES_HZ)
                results["im3_filter_dbc"] = figures["im3_dbc"]
                results["im3_filter_parts_dbc"] = (figures["im3_low_dbc"], figures["im3_high_dbc"])
            else:
                stimulus = sides["in"][0] - sides["in"][1]
                figures = fft.analyse(*fft.window(time, output, stimulus, FILTER_SETTLE_S,
                                                  WINDOW_PERIODS, TONE_HZ), TONE_HZ)
                results[f"hd3_filter_{label}_db"] = figures["hd3_db"]
                results[f"vpp_filter_{label}"] = figures["vout_vpp"]
        except fft.RecordError as error:
            raise BenchError(f"filter_{label}: {error}")
        if label != "top":
            common[label] = node_common(time, sides, point, FILTER_SETTLE_S, span,
                                        period_of(frequencies), max(frequencies))
    results["common"] = common["1vpp"]

    # ---- Units with the nodes' common mode as well ----
    jobs = []
    for unit in bench.units:
        for label, filter_label in (("100k", "1vpp"), ("tones", "tones")):
            name = f"distortion_{unit.name}_{label}_cm"
            jobs.append((name, bench.unit_deck(unit, f"{label} with the nodes' common mode",
                                               point, node_waves(cases[label]), f"{name}.dat",
                                               common=common[filter_label])))
    for name, figures in bench.run(jobs).items():
        need(figures, ["tran_done"], name)

    # ---- Unit lines and shares ----
    reference = OUTPUT_VPP / 2
    hd3 = {"alone": {}, "cm": {}}
    im3 = {"alone": {product: {} for product in products}, "cm": {product: {} for product in products}}
    for unit in bench.units:
        row = {"name": unit.name, "input": unit.input_node, "output": unit.output_node,
               "hd3_db": {}}
        for tone in single:
            label = f"{tone / 1e3:.0f}k"
            (first, third), _, _ = unit_lines(bench, f"distortion_{unit.name}_{label}",
                                              UNIT_SETTLE_S, WINDOW_PERIODS / tone, (tone, 3 * tone))
            row["hd3_db"][tone] = db(third / first)
            if tone == TONE_HZ:
                amplitude, phase, _ = node_waves(single[tone])[unit.input_node][0]
                row["a3_a1"] = cubic_ratio(first, third, amplitude / 2 * cmath.exp(1j * phase))
        for mode, suffix in (("alone", ""), ("cm", "_cm")):
            (_, third), (_, gate_third), _ = unit_lines(
                bench, f"distortion_{unit.name}_100k{suffix}", UNIT_SETTLE_S,
                WINDOW_PERIODS / TONE_HZ, (TONE_HZ, 3 * TONE_HZ))
            hd3[mode][unit.name] = impedance[3 * TONE_HZ][unit.output_node] * third / reference
            hd3[mode][unit.name + " gates"] = \
                impedance[3 * TONE_HZ][unit.input_node] * gate_third / reference
            lines, gate_lines, _ = unit_lines(
                bench, f"distortion_{unit.name}_tones{suffix}", UNIT_SETTLE_S,
                WINDOW_PERIODS * period_of(TONES_HZ), products)
            for product, line, gate_line in zip(products, lines, gate_lines):
                im3[mode][product][unit.name] = impedance[product][unit.output_node] * line / TONE_OUTPUT_V
                im3[mode][product][unit.name + " gates"] = \
                    impedance[product][unit.input_node] * gate_line / TONE_OUTPUT_V
        results["units"].append(row)
    results["hd3"] = hd3
    results["im3"] = im3
    for mode in hd3:
        results[f"hd3_{mode}_total"] = sum(hd3[mode].values())
        results[f"im3_{mode}_total"] = {product: sum(im3[mode][product].values())
                                        for product in products}
    results["hd3_sum_db"] = db(results["hd3_cm_total"])
    results["hd3_alone_db"] = db(results["hd3_alone_total"])
    results["hd3_top_scaled_db"] = results["hd3_sum_db"] + 40 * math.log10(TOP_VPP / OUTPUT_VPP)
    results["im3_sum_dbc"] = max(db(value) for value in results["im3_cm_total"].values())
    results["im3_alone_dbc"] = max(db(value) for value in results["im3_alone_total"].values())

    # ---- Mechanisms of the unit that sets HD3 ----
    units_only = {unit.name: hd3["alone"][unit.name] for unit in bench.units}
    leader = next(unit for unit in bench.units if unit.name == dominant(units_only))
    results["leader"] = leader.name
    waves = node_waves(single[TONE_HZ])
    point_name = f"distortion_{leader.name}_point"
    point_run = bench.run([(point_name, bench.unit_deck(leader, "operating point", point, {},
                                                        f"{point_name}.dat", "point"))])[point_name]
    drains = [device.drain for device in leader.devices]
    need(point_run, ["point_done", "vbpff", "cmout"] + [f"id_{net}" for net in drains] +
         [f"vds_{net}" for net in drains], point_name)
    sweep = read_point(os.path.join(bench.folder, f"{point_name}.dat"), len(drains))
    values = {"vbpff": point_run["vbpff"], "cmout": point_run["cmout"]}
    conductances = []
    for index, device in enumerate(leader.devices):
        current, vds = point_run[f"id_{device.drain}"], point_run[f"vds_{device.drain}"]
        conductance = -(sweep[2, index] - sweep[0, index]) / (2 * POINT_STEP_V)
        beta, threshold = square_law(current, conductance, vds, point[f"dc_{device.gate}"])
        values[f"beta_{device.drain}"], values[f"vt_{device.drain}"] = beta, threshold
        conductances.append(conductance)
    results["conductance_uav"] = 1e6 * sum(conductances) / len(conductances)

    variants = [("ideal booster", "booster", {}), ("square-law triode", "square_law", {})]
    variants += [(f"gates {shift:+.1f} V", None, {"shift": shift}) for shift in GATE_SHIFTS_V]
    variants += [("outputs at DC", "outputs_dc", {}), ("CMFB output fixed", "cmfb_fixed", {}),
                 ("CMFF output fixed", "cmff_fixed", {})]
    jobs = [(f"distortion_{leader.name}_mechanism{index}",
             bench.unit_deck(leader, label, point, waves,
                             f"distortion_{leader.name}_mechanism{index}.dat", variant,
                             dict(values, **extra)))
            for index, (label, variant, extra) in enumerate(variants, 1)]
    runs = bench.run(jobs)
    amplitude, phase, _ = waves[leader.input_node][0]
    drive = amplitude / 2 * cmath.exp(1j * phase)
    base = next(row for row in results["units"] if row["name"] == leader.name)
    results["mechanisms"] = [("as built", base["hd3_db"][TONE_HZ], base["a3_a1"],
                              db(units_only[leader.name]))]
    for index, (label, variant, _) in enumerate(variants, 1):
        name = f"distortion_{leader.name}_mechanism{index}"
        need(runs[name], ["tran_done"], name)
        sensors = 0 if variant == "square_law" else len(leader.devices)
        (first, third), _, _ = unit_lines(bench, name, UNIT_SETTLE_S, WINDOW_PERIODS / TONE_HZ,
                                          (TONE_HZ, 3 * TONE_HZ), sensors)
        share = impedance[3 * TONE_HZ][leader.output_node] * third / reference
        results["mechanisms"].append((label, db(third / first), cubic_ratio(first, third, drive),
                                      db(share)))

    # ---- Lone devices ----
    data = read_device_sweep(os.path.join(bench.folder, "devices.dat"), len(DEVICES))
    results["devices"] = []
    for index, (label, _, _, centres) in enumerate(DEVICES):
        for centre in centres:
            results["devices"].append((label, centre, polynomial_ratio(
                data[:, 0], data[:, 1 + index], centre, DEVICE_SPAN_V)))
    return results


def filter_record(bench, name):
    """Time and both sides of every node from a whole-filter record."""
    data = read_record(os.path.join(bench.folder, name), 1 + 2 * len(bench.nodes))
    sides = {node: (data[:, 1 + 2 * index], data[:, 2 + 2 * index])
             for index, node in enumerate(bench.nodes)}
    return data[:, 0], sides


def node_common(time, sides, point, start, span, period, highest):
    """Each node's common mode against its quiet level, as (amplitude, phase, frequency)
    terms up to four times the highest tone, DC at zero frequency."""
    harmonics = [k / period for k in range(1, round(4 * highest * period) + 1)]
    common = {}
    for node, (plus, minus) in sides.items():
        level = (plus + minus) / 2
        _, spectrum_lines = window_lines(time, level, start, span)
        quiet = (point[f"dc_{node}p"] + point[f"dc_{node}n"]) / 2
        terms = [(spectrum_lines[0].real - quiet, 0.0, 0.0)]
        for frequency, line in zip(harmonics, phasors(time, level, start, span, harmonics)):
            if abs(line) > COMMON_FLOOR_V:
                terms.append((abs(line), cmath.phase(line), frequency))
        common[node] = terms
    return common


def read_point(path, columns):
    data = read_table_small(path, 1 + columns, 3)
    return data[:, 1:]


def read_device_sweep(path, devices):
    start, stop, step = DEVICE_SWEEP
    points = round((stop - start) / step) + 1
    return read_table_small(path, 1 + devices, points)


def read_table_small(path, columns, rows):
    try:
        handle = open(path)
    except OSError as error:
        raise BenchError(f"{path}: {error}")
    values = []
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise BenchError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
            try:
                values.append([float(word) for word in fields])
            except ValueError:
                raise BenchError(f"{path}:{number}: not a number: {line.strip()}")
    data = np.array(values)
    if len(values) != rows or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected {rows} finite rows, found {len(values)}")
    return data


def square_law(current, conductance, vds, gate):
    """beta and V_T of I = beta ((V_GS - V_T) V_DS - V_DS^2 / 2) with the device's I and G."""
    if not (current > 0 and conductance > 0 and vds > 0):
        raise BenchError(f"no triode point: I {current:.4g} A, G {conductance:.4g} S, "
                         f"V_DS {vds:.4g} V")
    beta = conductance / vds
    return beta, gate - current / (beta * vds) - vds / 2


# ---- Table ---------------------------------------------------------------------------------

def format_table(results):
    tones = (TONE_HZ,) + TONES_HZ
    low, high = results["products"]
    lines = [f"Distortion budget of the ladder at tt, vprog held at {results['vprog_v']:.4f} V "
             f"(vtune {results['vtune_v']:.4f} V)", ""]

    lines.append("Node swing for 1 Vpp differential at the output, mV amplitude (ratio to the "
                 "output), and the node's common mode")
    lines.append(f"in the whole filter at {TONE_HZ / 1e3:.0f} kHz: shift from the quiet level and "
                 f"its {2 * TONE_HZ / 1e3:.0f} kHz line")
    lines.append(f"{'node':<6}" + "".join(f"{format(tone / 1e3, '.0f') + ' kHz':>16}" for tone in tones)
                 + f"{'CM shift':>10}{'CM ' + format(2 * TONE_HZ / 1e3, '.0f') + 'k':>9}")
    output = results["swings"]["out"]
    for node in results["nodes"]:
        cells = "".join(f"{1e3 * results['swings'][node][tone]:>9.1f} ({results['swings'][node][tone] / output[tone]:4.2f})"
                        for tone in tones)
        terms = results["common"].get(node, [])
        shift = next((amplitude for amplitude, _, frequency in terms if frequency == 0), 0.0)
        second = next((amplitude for amplitude, _, frequency in terms
                       if abs(frequency - 2 * TONE_HZ) < 1), 0.0)
        lines.append(f"{node:<6}{cells}{1e3 * shift:>10.2f}{1e3 * second:>9.2f}")
    lines.append("")

    lines.append(f"Units: HD3 of the output current at the node swing, a3/a1 per gate volt, and "
                 f"shares of the output's HD3 at {TONE_HZ / 1e3:.0f} kHz (1 Vpp)")
    lines.append(f"and IM3 at {low / 1e3:.0f} and {high / 1e3:.0f} kHz ({TONE_OUTPUT_V} V a tone), "
                 f"with the differential swing alone and with the nodes' common mode (+cm)")
    lines.append(f"{'unit':<7}{'nodes':<8}{'HD3':>6}{'HD3':>6}{'HD3':>6}{'a3/a1':>8}"
                 f"{'HD3 share':>11}{'+cm':>7}{'part':>6}"
                 f"{'IM3 ' + format(low / 1e3, '.0f') + 'k':>10}{'+cm':>7}"
                 f"{'IM3 ' + format(high / 1e3, '.0f') + 'k':>10}{'+cm':>7}")
    lines.append(f"{'':<15}" + "".join(f"{format(tone / 1e3, '.0f') + 'k':>6}" for tone in tones)
                 + f"{'(/V2)':>8}{'(dB)':>11}{'(dB)':>7}{'(%)':>6}{'(dBc)':>10}{'(dBc)':>7}"
                 f"{'(dBc)':>10}{'(dBc)':>7}")
    hd3, im3 = results["hd3"], results["im3"]
    total = results["hd3_cm_total"]

    def row(name, nodes, currents, ratio, hd3_parts, im3_parts):
        return (f"{name:<7}{nodes:<8}{currents:<18}{ratio:>8}"
                f"{db(hd3_parts['alone']):>11.1f}{db(hd3_parts['cm']):>7.1f}"
                f"{100 * projection(hd3_parts['cm'], total):>6.0f}"
                f"{db(im3_parts['alone'][low]):>10.1f}{db(im3_parts['cm'][low]):>7.1f}"
                f"{db(im3_parts['alone'][high]):>10.1f}{db(im3_parts['cm'][high]):>7.1f}")

    def gate_sum(parts):
        return sum(value for key, value in parts.items() if key.endswith(" gates"))

    for unit in results["units"]:
        name = unit["name"]
        currents = "".join(f"{unit['hd3_db'][tone]:>6.1f}" for tone in tones)
        lines.append(row(name, unit["input"] + ">" + unit["output"], currents,
                         f"{unit['a3_a1']:.3f}",
                         {mode: hd3[mode][name] for mode in hd3},
                         {mode: {product: im3[mode][product][name] for product in im3[mode]}
                          for mode in im3}))
    lines.append(row("gates", "inputs", "", "",
                     {mode: gate_sum(hd3[mode]) for mode in hd3},
                     {mode: {product: gate_sum(im3[mode][product]) for product in im3[mode]}
                      for mode in im3}))
    lines.append(row("sum", "", "", "",
                     {mode: results[f"hd3_{mode}_total"] for mode in hd3},
                     {mode: results[f"im3_{mode}_total"] for mode in im3}))
    lines.append("")

    lines.append("Sums against whole-filter transients at the same point")
    lines.append(f"  HD3 at {OUTPUT_VPP:.2f} Vpp   alone {results['hd3_alone_db']:7.2f} dB   "
                 f"+cm {results['hd3_sum_db']:7.2f} dB   whole filter "
                 f"{results['hd3_filter_1vpp_db']:7.2f} dB at {results['vpp_filter_1vpp']:.3f} Vpp")
    lines.append(f"  HD3 at {TOP_VPP:.2f} Vpp   +cm scaled by the square of the swing "
                 f"{results['hd3_top_scaled_db']:7.2f} dB   whole filter "
                 f"{results['hd3_filter_top_db']:7.2f} dB at {results['vpp_filter_top']:.3f} Vpp   "
                 f"top bench {TOP_HD3_DB} dB")
    low_dbc, high_dbc = results["im3_filter_parts_dbc"]
    lines.append(f"  IM3, worse product   alone {results['im3_alone_dbc']:7.2f} dBc  "
                 f"+cm {results['im3_sum_dbc']:7.2f} dBc  whole filter "
                 f"{results['im3_filter_dbc']:7.2f} dBc ({low_dbc:.2f} at {low / 1e3:.0f}k, "
                 f"{high_dbc:.2f} at {high / 1e3:.0f}k)   model {MODEL_IM3_DBC} dBc")
    lines.append("")

    lines.append(f"Mechanisms of {results['leader']}, one changed at a time, "
                 f"{TONE_HZ / 1e3:.0f} kHz at 1 Vpp, differential swing alone "
                 f"(g_dev {results['conductance_uav']:.1f} uA/V)")
    lines.append(f"{'case':<22}{'HD3 of current':>15}{'a3/a1':>8}{'HD3 share':>11}")
    lines.append(f"{'':<22}{'(dB)':>15}{'(/V2)':>8}{'(dB)':>11}")
    for label, ratio, a3_a1, share in results["mechanisms"]:
        lines.append(f"{label:<22}{ratio:>15.1f}{a3_a1:>8.3f}{share:>11.1f}")
    lines.append("")

    lines.append(f"Lone triode device (ng=2), drain at {DEVICE_DRAIN_V} V, a3/a1 of a "
                 f"fifth-order fit over +-{DEVICE_SPAN_V} V of gate")
    lines.append(f"{'device':<10}{'gate (V)':>9}{'a3/a1 (/V2)':>13}")
    for label, centre, ratio in results["devices"]:
        lines.append(f"{label:<10}{centre:>9.2f}{ratio:>13.4f}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main())
