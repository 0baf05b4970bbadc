"""Stand-in for ngspice in the model tests."""

import cmath
import fnmatch
import math
import os
import pathlib
import random
import re
import sys

BOLTZMANN_V = 8.617333262e-5
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
REFERENCE_C = 27.0

# Known core, the model's own law and unit counts
LAW = ((-20.933, 0.057, -1.8e-4, 2e-7), (35.78, -0.1192, 3.97e-4, -1.32e-6), (-4.0, 0.004, 0.0, 0.0))
UNIT = (1300.0, 155e-6, 0.4e-6)
R1_UNITS = 5
R2_UNITS = 19
DT2_UNITS = 8

# Known mirror: ratio polynomials, a weak pull of the ratio by the branch current, and each output's share
BASE = (0.4038, -2.2e-5, 2e-9, 0.0)
WEIGHTS = ((0.00951, 5e-8, 0.0, 0.0), (0.01898, 1e-7, 0.0, 0.0), (0.03807, 2e-7, 1e-10, 0.0),
           (0.07594, 4e-7, 2e-10, 0.0))
RATIO_PULL = 0.003
RATIO_CURRENT_A = 20e-6
SHARES = (0.9985, 0.9990, 0.9985, 1.0040)
MIRROR_K = 1.0e-3
MIRROR_VTH = (0.45, -1.2e-3)
MIRROR_SLOPE = 1.3

# Known op-amp: GATE = rest + gain (VA - VB - offset), clipped to the rails
GAIN = (-1460.0, 2.92)
OFFSET_V = (0.24e-3, 2e-6, 5e-9)
REST_V = (0.60, 0.4e-3)

# Known filter from GATE to GATEF: R_f with its temperature coefficient, and C_f
FILTER_OHM = (405e3, 170e-6)
FILTER_F = 121.9e-12
SWITCH_V = 5e-9

# Noise densities at 100 kHz, currents in A/rtHz and the op-amp's input in V/rtHz
NOISE = {"core_a": 3.0e-12, "core_b": 1.6e-12, "mirror_a": 1.2e-12, "mirror_b": 2.2e-12, "output": 1.4e-12,
         "opamp": 15e-9}

# Mismatch sigmas: DT1's ln Is, R1, the mirror's level, I_A / I_B, each output's ratio and the op-amp offset
SIGMAS = {"dt1": 0.01, "r1": 0.002, "mirror": 0.01, "branches": 0.003, "ratio0": 0.004, "ratio1": 0.004,
          "ratio2": 0.004, "ratio3": 0.004, "offset": 0.6e-3}
MOS_PARTS = ("dt1", "mirror", "branches", "ratio0", "ratio1", "ratio2", "ratio3", "offset")
RESISTOR_PARTS = ("r1",)

# Ports of the cells, in the order of their .subckt lines
PORTS = {"scora": ("vdd", "vss", "pd", "trim0", "trim1", "trim2", "trim3", "en0", "en1", "en2", "en3", "iout0", "iout1",
                   "iout2", "iout3"),
         "scora_core": ("va", "vb", "vss"),
         "scora_mirror": ("vdd", "vss", "gate", "gatef", "sel0", "sel1", "sel2", "sel3", "va", "vb", "iout0", "iout1",
                          "iout2", "iout3",
                          "vbp", "pd", "pdb", "vcas", "cas0", "cas1", "cas2", "cas3", "steer0", "steer1", "steer2",
                          "steer3"),
         "scora_enable": ("vdd", "vss", "vcas", "en0", "en1", "en2", "en3", "cas0", "cas1", "cas2", "cas3", "steer0",
                          "steer1", "steer2", "steer3", "bypass", "bypassb", "pd", "pdb"),
         "scora_opamp": ("vdd", "vss", "inp", "inn", "out", "bias", "pd", "pdb", "x"),
         "scora_filter": ("vdd", "vss", "pd", "gate", "gatef", "bypass", "bypassb"),
         "scora_trim": ("vdd", "vss", "pdb", "trim0", "trim1", "trim2", "trim3", "sel0", "sel1", "sel2", "sel3")}
TRIMS = ("trim0", "trim1", "trim2", "trim3")
GATES = ("sel0", "sel1", "sel2", "sel3")
OUTPUTS = ("iout0", "iout1", "iout2", "iout3")

CUT_SHARE = 0.6

# Scale of the whole circuit's outputs and of its .noise, against the blocks
LEVEL = float(os.environ.get("FAKE_NGSPICE_LEVEL", "1"))
CIRCUIT_NOISE = float(os.environ.get("FAKE_NGSPICE_CIRCUIT_NOISE", "1"))
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class Failure(Exception):
    pass


def poly(coefficients, temp):
    delta = temp - REFERENCE_C
    return sum(value * delta**power for power, value in enumerate(coefficients))


def thermal_voltage(temp):
    return BOLTZMANN_V * (temp + KELVIN)


def root(function, low, high, tolerance):
    """Root of a function that changes sign between low and high, by the Illinois method."""
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise Failure(f"no root between {low:.6g} and {high:.6g}")
    side = 0
    for _ in range(400):
        middle = (low * f_high - high * f_low) / (f_high - f_low)
        if not low < middle < high:
            middle = (low + high) / 2
        f_middle = function(middle)
        if f_middle == 0:
            return middle
        if (f_middle > 0) == (f_high > 0):
            high, f_high = middle, f_middle
            if side == -1:
                f_low /= 2
            side = -1
        else:
            low, f_low = middle, f_middle
            if side == 1:
                f_high /= 2
            side = 1
        if high - low < tolerance + 4e-16 * max(abs(low), abs(high)):
            return (low + high) / 2
    raise Failure(f"no convergence between {low:.6g} and {high:.6g}")


class Circuit:
    """The known SCORA, with one mismatch draw when given one."""

    def __init__(self, units=DT2_UNITS, deviations=None):
        self.units = units
        self.deviations = dict.fromkeys(SIGMAS, 0.0)
        self.deviations.update(deviations or {})
        self.coefficients = {}
        self.ratios = {}

    # Core

    def unit_ohm(self, temp):
        r0, tc1, tc2 = UNIT
        delta = temp - REFERENCE_C
        return r0 * (1 + tc1 * delta + tc2 * delta**2)

    def r1(self, temp):
        return R1_UNITS * self.unit_ohm(temp) * (1 + self.deviations["r1"])

    def r2(self, temp):
        return R2_UNITS * self.unit_ohm(temp)

    def law(self, volts, temp, count=1, shift=0.0):
        if temp not in self.coefficients:
            self.coefficients[temp] = tuple(poly(part, temp) for part in LAW)
        a0, a1, a2 = self.coefficients[temp]
        return count * math.exp(a0 + shift + a1 * volts + a2 * volts**2) * -math.expm1(-volts / thermal_voltage(temp))

    def branch_a(self, volts, temp):
        return self.law(volts, temp, shift=self.deviations["dt1"]) + volts / self.r2(temp)

    def node_b1(self, volts, temp):
        if volts <= 0:
            return 0.0
        r1 = self.r1(temp)
        return root(lambda node: self.law(node, temp, self.units) - (volts - node) / r1, 0.0, volts, 1e-16)

    def branch_b(self, volts, temp):
        node = self.node_b1(volts, temp)
        return (volts - node) / self.r1(temp) + volts / self.r2(temp), node

    def va_at(self, current, temp):
        return root(lambda volts: self.branch_a(volts, temp) - current, 0.0, 0.7, 1e-16)

    def vb_at(self, current, temp):
        r1, r2 = self.r1(temp), self.r2(temp)

        def excess(node):
            ptat = self.law(node, temp, self.units)
            return ptat + (node + r1 * ptat) / r2 - current
        node = root(excess, 0.0, 0.7, 1e-16)
        return node + r1 * self.law(node, temp, self.units)

    def crossing(self, temp):
        """VA = VB where both branches carry the same current, and that current."""
        volts = root(lambda v: self.branch_a(v, temp) - self.branch_b(v, temp)[0], 0.12, 0.45, 1e-15)
        return volts, self.branch_a(volts, temp)

    def impedances(self, temp, current):
        """Z_A and Z_B from the slopes of the branches at one current."""
        step = 1e-6
        va, vb = self.va_at(current, temp), self.vb_at(current, temp)
        slope_a = (self.branch_a(va + step, temp) - self.branch_a(va - step, temp)) / (2 * step)
        slope_b = (self.branch_b(vb + step, temp)[0] - self.branch_b(vb - step, temp)[0]) / (2 * step)
        return 1 / slope_a, 1 / slope_b

    # Mirror

    def mirror_b(self, drop, temp):
        """MP2's current against the gate drop below VDD, EKV's interpolation."""
        threshold = MIRROR_VTH[0] + MIRROR_VTH[1] * (temp - REFERENCE_C)
        scale = 2 * MIRROR_SLOPE * thermal_voltage(temp)
        k = MIRROR_K * ((temp + KELVIN) / (REFERENCE_C + KELVIN)) ** -1.5
        overdrive = scale * math.log1p(math.exp((drop - threshold) / scale))
        return k * overdrive**2 * (1 + self.deviations["mirror"])

    def ratio(self, temp, code, current_b):
        if (temp, code) not in self.ratios:
            self.ratios[temp, code] = poly(BASE, temp) + sum(poly(weight, temp) for bit, weight in enumerate(WEIGHTS)
                                                             if code >> bit & 1)
        pull = 1 + RATIO_PULL * math.log(current_b / RATIO_CURRENT_A)
        return self.ratios[temp, code] * pull

    def mirror(self, drop, temp, code):
        """I_A, I_B and the current of each output, each with its own ratio error."""
        current_b = self.mirror_b(drop, temp)
        ratio = self.ratio(temp, code, current_b)
        outputs = [share * ratio * current_b * (1 + self.deviations[f"ratio{index}"])
                   for index, share in enumerate(SHARES)]
        return current_b * (1 + self.deviations["branches"]), current_b, outputs

    def transconductance(self, drop, temp):
        step = 1e-6
        return (self.mirror_b(drop + step, temp) - self.mirror_b(drop - step, temp)) / (2 * step)

    def drop_at(self, current_b, temp):
        return root(lambda drop: self.mirror_b(drop, temp) - current_b, -1.0, 3.0, 1e-15)

    # Filter

    def filter_ohm(self, temp):
        return FILTER_OHM[0] * (1 + FILTER_OHM[1] * (temp - REFERENCE_C))

    def filter_transfer(self, temp, frequency):
        return 1 / (1 + 2j * math.pi * frequency * self.filter_ohm(temp) * FILTER_F)

    def filter_noise(self, temp, frequency):
        """R_f's noise through the pole and the switches' own at GATEF."""
        resistor = math.sqrt(4 * BOLTZMANN * (temp + KELVIN) * self.filter_ohm(temp))
        return math.hypot(resistor * abs(self.filter_transfer(temp, frequency)), SWITCH_V)

    # Op-amp

    def gain(self, temp):
        return poly(GAIN, temp)

    def gate(self, difference, temp, vdd):
        """GATE against VA - VB."""
        offset = poly(OFFSET_V, temp) + self.deviations["offset"]
        return min(max(poly(REST_V, temp) + self.gain(temp) * (difference - offset), 0.0), vdd)

    # Whole circuit

    def loop(self, temp, vdd):
        """Closed-loop branch current I_B, VA, VB and GATE."""
        def excess(current_b):
            va = self.va_at(current_b * (1 + self.deviations["branches"]), temp)
            vb = self.vb_at(current_b, temp)
            return current_b - self.mirror_b(vdd - self.gate(va - vb, temp, vdd), temp)
        _, guess = self.crossing(temp)
        current_b = root(excess, 0.5 * guess, 1.5 * guess, guess * 1e-14)
        va = self.va_at(current_b * (1 + self.deviations["branches"]), temp)
        vb = self.vb_at(current_b, temp)
        return current_b, va, vb, self.gate(va - vb, temp, vdd)

    def outputs(self, temp, code, vdd):
        current_b, _, _, gate = self.loop(temp, vdd)
        return self.mirror(vdd - gate, temp, code)[2]

    def noise_terms(self, temp, code, vdd, frequency):
        """Each source's share of IOUT0's noise with the loop's finite gain, GATE's through the filter."""
        current_b, _, _, gate = self.loop(temp, vdd)
        z_a, z_b = self.impedances(temp, current_b)
        transconductance = self.transconductance(vdd - gate, temp)
        loop_gain = transconductance * abs(self.gain(temp)) * (z_b - z_a)
        filtered = abs(self.filter_transfer(temp, frequency))
        output_ratio = SHARES[0] * self.ratio(temp, code, current_b) * (1 + self.deviations["ratio0"])
        scale = output_ratio * loop_gain / (1 + loop_gain) / (z_b - z_a) * filtered
        resistor = math.sqrt(4 * BOLTZMANN * (temp + KELVIN) * self.filter_ohm(temp))
        return {"opamp": scale * NOISE["opamp"], "core_a": scale * z_a * NOISE["core_a"],
                "core_b": scale * z_b * NOISE["core_b"], "mirror_a": scale * z_a * NOISE["mirror_a"],
                "mirror_b": scale * z_b * NOISE["mirror_b"], "output": NOISE["output"],
                "filter": output_ratio * transconductance * resistor * filtered,
                "switches": output_ratio * transconductance * SWITCH_V}

    def output_noise(self, temp, code, vdd, frequency):
        return math.sqrt(sum(term**2 for term in self.noise_terms(temp, code, vdd, frequency).values()))


# Mismatch

def draws(seed, mos=True, resistors=True):
    """One sample's deviations, fixed by its seed."""
    generator = random.Random(seed)
    values = {part: generator.gauss(0.0, 1.0) * sigma for part, sigma in SIGMAS.items()}
    for part in values:
        if (part in MOS_PARTS and not mos) or (part in RESISTOR_PARTS and not resistors):
            values[part] = 0.0
    return values


def read_header(path):
    """Supply, temperature, seed and mismatch sections of a corner header."""
    text = pathlib.Path(path).read_text()
    sections = re.findall(r"^\.lib\s+\S+\s+(\S+)\s*$", text, re.MULTILINE)
    vdd = re.search(r"^\.param\s+vdd=(\S+)", text, re.MULTILINE)
    temp = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE)
    seed = re.search(r"\bseed=(\d+)", text)
    if not vdd:
        raise Failure(f"{path} sets no vdd")
    return {"vdd": float(vdd[1]), "temp": float(temp[1]) if temp else 27.0, "seed": int(seed[1]) if seed else None,
            "mos": any(re.fullmatch(r"mos_\w+_mismatch", name) for name in sections),
            "resistors": any(re.fullmatch(r"res_\w+_mismatch", name) for name in sections)}


# Deck reading

def number(text, vdd):
    text = text.strip().lower()
    match = re.fullmatch(r"\{vdd(?:\*([\d.]+))?\}", text)
    if match:
        return vdd * float(match[1] or 1)
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text)
    if not match:
        raise Failure(f"cannot read the value {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


class Vector(list):
    """Just enough vector arithmetic for the bench's let lines, complex in an .ac."""

    def apply(self, other, operation):
        if isinstance(other, Vector):
            return Vector(operation(a, b) for a, b in zip(self, other))
        return Vector(operation(a, other) for a in self)

    def __neg__(self):
        return Vector(-value for value in self)

    def __add__(self, other):
        return self.apply(other, lambda a, b: a + b)

    def __sub__(self, other):
        return self.apply(other, lambda a, b: a - b)

    def __mul__(self, other):
        return self.apply(other, lambda a, b: a * b)

    def __truediv__(self, other):
        return self.apply(other, lambda a, b: a / b)

    __radd__ = __add__
    __rmul__ = __mul__


FUNCTIONS = {"real": lambda vector: Vector(complex(value).real for value in vector),
             "imag": lambda vector: Vector(complex(value).imag for value in vector)}


class Deck:
    def __init__(self, path):
        self.lines = pathlib.Path(path).read_text().splitlines()
        self.title = self.lines[0]
        self.includes = [line.split(None, 1)[1] for line in self.lines if line.lower().startswith(".include ")]
        if not self.includes:
            raise Failure("deck includes no header")
        self.header = read_header(self.includes[0])
        self.vdd = self.header["vdd"]
        self.sources, self.resistors, self.sensors, self.instances, self.drives = {}, [], {}, {}, {}
        self.control = []
        inside = False
        for line in self.lines[1:]:
            words = line.split()
            if not words or line.startswith("*") or words[0].lower() in (".include", ".nodeset"):
                continue
            if line == ".control":
                inside = True
            elif line in (".endc", ".end"):
                inside = False
            elif inside:
                self.control.append(line)
            elif words[0][0] == "v":
                self.sources[words[0]] = [words[1], words[2], number(words[3], self.vdd)]
                if len(words) >= 6 and words[4].lower() == "ac":
                    self.drives[words[0]] = number(words[5], self.vdd)
            elif words[0][0] == "r":
                self.resistors.append((words[1], words[2]))
            elif words[0][0] == "h":
                self.sensors[words[1]] = (words[3], number(words[4], self.vdd))
            elif words[0][0] == "x":
                cell, nodes = words[-1], words[1:-1]
                if cell not in PORTS or len(nodes) != len(PORTS[cell]):
                    raise Failure(f"cannot follow the instance {line!r}")
                self.instances[words[0]] = (cell, dict(zip(PORTS[cell], nodes)))
            else:
                raise Failure(f"cannot follow the line {line!r}")

        self.wires = [(first, second, 0.0) for first, second in self.resistors]
        self.by_cell = {}
        for instance, (cell, nodes) in self.instances.items():
            self.by_cell.setdefault(cell, []).append((instance, nodes))

    def cells(self, name):
        return self.by_cell.get(name, [])


class Simulator:
    def __init__(self, deck, mode):
        self.deck = deck
        self.mode = mode
        self.temp = deck.header["temp"]
        header = deck.header
        deviations = draws(header["seed"], header["mos"], header["resistors"]) if header["seed"] else None
        self.circuit = Circuit(int(os.environ.get("FAKE_NGSPICE_DT2_UNITS", DT2_UNITS)), deviations)
        self.saved = []
        self.settings = set()
        self.codes = {}
        self.plan = None
        self.trims = None
        self.plot = None
        self.frequency = None

    # Operating point

    def voltages(self):
        """Node voltages fixed by sources, with resistors as wires, and then by each op-amp's output."""
        if self.plan is None:
            self.plan = self.propagation()
        sources = self.deck.sources
        known = {"0": 0.0}
        for target, base, sign, name in self.plan:
            if sign:
                known[target] = known[base] + sign * (sources[name][2] if name else 0.0)
            else:
                pins = self.deck.instances[name][1]
                difference = known[pins["inn"]] - known[pins["inp"]]
                known[target] = self.circuit.gate(difference, self.temp, known[pins["vdd"]])
        return known

    def propagation(self):
        """Order in which the nodes get their voltages, the same at every point of a run."""
        known, plan = {"0"}, []
        links = [(plus, minus, name) for name, (plus, minus, _) in self.deck.sources.items()]
        links += [(first, second, None) for first, second, _ in self.deck.wires]
        changed = True
        while changed:
            changed = False
            for plus, minus, name in links:
                if minus in known and plus not in known:
                    plan.append((plus, minus, 1.0, name))
                elif plus in known and minus not in known:
                    plan.append((minus, plus, -1.0, name))
                else:
                    continue
                known.add(plan[-1][0])
                changed = True
            for instance, pins in self.deck.cells("scora_opamp"):
                if pins["out"] not in known and {pins["inp"], pins["inn"], pins["vdd"]} <= known:
                    plan.append((pins["out"], None, 0.0, instance))
                    known.add(pins["out"])
                    changed = True
        return plan

    def trim_code(self, nodes, known):
        levels = [known.get(node) for node in nodes]
        if None in levels:
            raise Failure(f"trim pins {' '.join(nodes)} are not driven")
        return sum(1 << bit for bit, level in enumerate(levels) if level > self.deck.vdd / 2)

    def mirror_code(self, gates, known):
        if self.trims is None:
            self.trims = {tuple(pins[gate] for gate in GATES): [pins[trim] for trim in TRIMS]
                          for _, pins in self.deck.cells("scora_trim")}
        trims = self.trims.get(gates)
        if trims is None:
            raise Failure(f"no scora_trim drives {' '.join(gates)}")
        key = (gates, *(known.get(node) for node in trims))
        if key not in self.codes:
            self.codes[key] = self.trim_code(trims, known)
        return self.codes[key]

    def injections(self, known):
        """Current pushed into each node by the cells, and inner node voltages."""
        pushed, inner = {}, {}

        def push(node, current):
            pushed[node] = pushed.get(node, 0.0) + current
        for instance, pins in self.deck.cells("scora_core"):
            va, vb = known[pins["va"]], known[pins["vb"]]
            current_b, node = self.circuit.branch_b(vb, self.temp)
            push(pins["va"], -self.circuit.branch_a(va, self.temp))
            push(pins["vb"], -current_b)
            inner[f"v({instance}.vb1)"] = node
        for instance, pins in self.deck.cells("scora_mirror"):
            vdd, gate, pd, pdb = (known.get(pins[name]) for name in ("vdd", "gate", "pd", "pdb"))
            if gate is None:
                raise Failure(f"{instance} has no gate voltage")
            code = self.mirror_code(tuple(pins[name] for name in GATES), known)
            enabled = pd is not None and pdb is not None and pd < vdd / 2 < pdb
            current_a, current_b, outputs = self.circuit.mirror(vdd - gate, self.temp, code)
            scale = 1.0 if enabled else 0.0
            push(pins["va"], scale * current_a)
            push(pins["vb"], scale * current_b)
            for name, current in zip(OUTPUTS, outputs):
                push(pins[name], scale * current)
        for instance, pins in self.deck.cells("scora"):
            vdd, pd = known[pins["vdd"]], known[pins["pd"]]
            code = self.trim_code([pins[name] for name in TRIMS], known)
            outputs = [0.0] * 4
            if pd < vdd / 2 and self.mode != "dead":
                outputs = [LEVEL * current for current in self.circuit.outputs(self.temp, code, vdd)]
            for name, current in zip(OUTPUTS, outputs):
                push(pins[name], current)
        return pushed, inner

    def point(self):
        """Every vector of one operating point."""
        known = self.voltages()
        pushed, inner = self.injections(known)
        vectors = {f"v({node})": value for node, value in known.items()}
        vectors.update(inner)
        for name, (plus, minus, _) in self.deck.sources.items():
            if plus in pushed:
                vectors[f"i({name})"] = pushed[plus]
            elif minus in pushed:
                vectors[f"i({name})"] = -pushed[minus]
        return vectors

    def small_signal(self, frequency):
        """Node voltages and source currents of an .ac at one frequency, with the filter alone moving."""
        if self.plan is None:
            self.plan = self.propagation()
        known = {"0": 0j}
        for target, base, sign, name in self.plan:
            known[target] = known[base] + sign * self.deck.drives.get(name, 0.0) if sign else 0j
        pushed = {}
        for _, pins in self.deck.cells("scora_filter"):
            if pins["gate"] not in known:
                raise Failure(f"the filter's gate {pins['gate']} is not driven")
            filtered = self.circuit.filter_transfer(self.temp, frequency) * known[pins["gate"]]
            known[pins["gatef"]] = filtered
            pushed[pins["gate"]] = pushed.get(pins["gate"], 0j) - 2j * math.pi * frequency * FILTER_F * filtered
        vectors = {f"v({node})": value for node, value in known.items()}
        for name, (plus, minus, _) in self.deck.sources.items():
            if plus in pushed:
                vectors[f"i({name})"] = pushed[plus]
            elif minus in pushed:
                vectors[f"i({name})"] = -pushed[minus]
            else:
                vectors[f"i({name})"] = 0j
        return vectors

    def available(self, vectors):
        if not self.saved:
            return vectors
        missing = [name for name in self.saved if name not in vectors]
        if missing:
            raise Failure(f"cannot save {', '.join(missing)}")
        return {name: vectors[name] for name in self.saved}

    # Analyses

    def sweep(self, words):
        start, stop, step = (number(word, self.deck.vdd) for word in words[2:5])
        count = int(round((stop - start) / step)) + 1
        if self.mode == "cut":
            count = int(count * CUT_SHARE)
        values = [start + index * step for index in range(count)]
        points = []
        if words[1] == "temp":
            kept = self.temp
            for value in values:
                self.temp = value
                points.append(self.available(self.point()))
            self.temp = kept
            scale = "temp-sweep"
        else:
            source = self.deck.sources.get(words[1])
            if source is None:
                raise Failure(f"no source {words[1]} to sweep")
            kept = source[2]
            for value in values:
                source[2] = value
                points.append(self.available(self.point()))
            source[2] = kept
            scale = "v-sweep"
        self.plot = {scale: Vector(values)}
        for name in points[0]:
            self.plot[name] = Vector(point[name] for point in points)

    def small_signal_sweep(self, words):
        if words[1] != "dec":
            raise Failure(f"cannot follow {' '.join(words)}")
        per_decade = int(words[2])
        start, stop = (number(word, self.deck.vdd) for word in words[3:5])
        count = int(round(math.log10(stop / start) * per_decade)) + 1
        frequencies = [start * 10 ** (index / per_decade) for index in range(count)]
        points = [self.available(self.small_signal(frequency)) for frequency in frequencies]
        self.plot = {"frequency": Vector(frequencies)}
        for name in points[0]:
            self.plot[name] = Vector(point[name] for point in points)

    def operating_point(self):
        vectors = self.point()
        first = "v(vdd)" if "v(vdd)" in vectors else next(iter(vectors))
        self.plot = {first.removeprefix("v(").removesuffix(")"): Vector([vectors[first]])}
        self.plot.update({name: Vector([value]) for name, value in self.available(vectors).items()})

    def noise(self, words):
        """Output noise at a sensed current or at an op-amp's output, and its input-referred value."""
        output = re.fullmatch(r"v\((\w+)\)", words[1])
        if not output or words[3:5] != ["lin", "1"] or words[5] != words[6]:
            raise Failure(f"cannot follow {' '.join(words)}")
        node, source = output[1], words[2]
        frequency = number(words[5], self.deck.vdd)
        self.frequency = frequency
        density, referred = self.density(node, source)
        self.plot = {"frequency": Vector([frequency]), "onoise_spectrum": Vector([density])}
        if referred is not None:
            self.plot["inoise_spectrum"] = Vector([referred])

    def density(self, node, source):
        known = self.voltages()
        for _, pins in self.deck.cells("scora_opamp"):
            if pins["out"] == node:
                plus, minus, _ = self.deck.sources[source]
                if {plus, minus} & {pins["inp"], pins["inn"]}:
                    return abs(self.circuit.gain(self.temp)) * NOISE["opamp"], NOISE["opamp"]
                raise Failure(f"{source} does not drive an input of the op-amp")
        for _, pins in self.deck.cells("scora_filter"):
            if pins["gatef"] == node:
                if source not in self.deck.drives:
                    raise Failure(f"{source} has no AC drive")
                return self.circuit.filter_noise(self.temp, self.frequency), None
        if node not in self.deck.sensors:
            raise Failure(f"nothing senses a current at {node}")
        sensed, gain = self.deck.sensors[node]
        plus, minus, _ = self.deck.sources[sensed]
        for _, pins in self.deck.cells("scora_core"):
            for pin, name in (("va", "core_a"), ("vb", "core_b")):
                if pins[pin] in (plus, minus):
                    return gain * NOISE[name], None
        for _, pins in self.deck.cells("scora_mirror"):
            for pin, name in (("va", "mirror_a"), ("vb", "mirror_b")):
                if pins[pin] in (plus, minus):
                    return gain * NOISE[name], None
            outputs = sum(1 for name in OUTPUTS if pins[name] in (plus, minus))
            if outputs:
                return gain * NOISE["output"] * math.sqrt(outputs), None
        for _, pins in self.deck.cells("scora"):
            if pins["iout0"] in (plus, minus):
                code = self.trim_code([pins[name] for name in TRIMS], known)
                noise = self.circuit.output_noise(self.temp, code, known[pins["vdd"]], self.frequency)
                return gain * CIRCUIT_NOISE * noise, None
        raise Failure(f"{sensed} senses no cell")

    # Control block

    def let(self, line):
        match = re.fullmatch(r"let (\w+) = (.+)", line)
        if not match:
            raise Failure(f"cannot follow {line!r}")

        def vector(name):
            if name not in self.plot:
                raise Failure(f"no such vector {name}")
            return self.plot[name]
        expression = re.sub(r"\b([iv])\(([\w.#]+)\)", lambda found: f"vector('{found[1]}({found[2]})')", match[2])
        expression = re.sub(r"(?<!['\w.(])([a-z_]\w*)\b(?!['(])", lambda found: f"vector('{found[1]}')", expression)
        self.plot[match[1]] = eval(expression, {"vector": vector, **FUNCTIONS})

    def write(self, words):
        if self.mode == "silent":
            return
        scale = next(iter(self.plot))
        names = words[2:]
        missing = [name for name in names if name not in self.plot]
        if missing:
            raise Failure(f"no such vector {', '.join(missing)}")
        single = "wr_singlescale" in self.settings
        columns = [scale] + names if single else [column for name in names for column in (scale, name)]
        rows = zip(*(self.plot[column] for column in columns))
        text = [" ".join(f"{name:<17}" for name in columns)] if "wr_vecnames" in self.settings else []
        text += [" ".join(f"{value: .10e}" for value in row) for row in rows]
        pathlib.Path(words[1]).write_text("\n".join(text) + "\n")

    def run(self):
        for line in self.deck.control:
            words = line.split()
            if words[0] == "set":
                self.settings.add(words[1])
            elif words[0] == "optran" or (words[0] == "option" and words[1].startswith("itl2=")):
                continue
            elif words[0] == "save":
                self.saved = words[1:]
            elif words[0] == "option" and words[1].startswith("temp="):
                self.temp = float(words[1].split("=")[1])
            elif words[0] == "alter":
                source, setting = words[1], words[2]
                if source not in self.deck.sources or not setting.startswith("dc="):
                    raise Failure(f"cannot follow {line!r}")
                self.deck.sources[source][2] = number(setting[3:], self.deck.vdd)
            elif words[0] == "dc":
                self.sweep(words)
            elif words[0] == "ac":
                self.small_signal_sweep(words)
            elif words == ["op"]:
                self.operating_point()
            elif words[0] == "noise":
                self.noise(words)
            elif words[0] == "let":
                self.let(line)
            elif words[0] == "wrdata":
                self.write(words)
            else:
                raise Failure(f"cannot follow {line!r}")
        return len(next(iter(self.plot.values()))) if self.plot else 0


def main():
    path = pathlib.Path(sys.argv[-1])
    log = os.environ.get("FAKE_NGSPICE_LOG")
    if log:
        with open(log, "a") as stream:
            stream.write(path.name + "\n")
    mode = os.environ.get("FAKE_NGSPICE_MODE", "ok")
    if not fnmatch.fnmatch(path.name, os.environ.get("FAKE_NGSPICE_DECKS", "*")):
        mode = "ok"

    # Fail the run before or after it writes its files
    try:
        deck = Deck(path)
        print(f"Circuit: {deck.title}")
        if mode == "exit":
            print("doAnalyses: TRAN:  Timestep too small")
            return 1
        rows = Simulator(deck, mode).run()
    except Failure as problem:
        print(f"Error: {problem}")
        return 1
    if mode == "error":
        print("Error: unknown subckt: xdut")
    print(f"No. of Data Rows : {rows}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
