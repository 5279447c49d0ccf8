# ----------------------------------------------------------------------------
# macro.py  Shared deck building and ngspice runs for macro benches
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "fit"))
import chebfit  # noqa: E402

LIMITS = ROOT / "signoff" / "abicheb.limits.toml"
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
LEAVES = ["ptat_sensor", "t2_squarer", "t3_multiplier", "t4_multiplier", "coef_ladder", "word_gate",
          "sum_amp", "ref_buffer", "sh_buffer", "level_shifter"]
LEVELS = ["tgen_core", "summer", "abicheb"]

# tgen_core is a cell of the sign-off configuration, so the tool supplies it
SUPPLIED = ["tgen_core"]
X0_BITS = 6
X0_MAX = 2 ** X0_BITS - 1
X0_MID = 32
VREF = 1.2
TABLE = ROOT / "tests" / "fixtures" / "table1.csv"
RESPONSE = ROOT / "fit" / "response_typ.csv"

# Words. Each is a 10-bit code of its ladder, the 8-bit word Ck[7:0] on
# bits 9 to 2 and its fine bits CkF[1:0] below. Four codes run the cubic
# mode with M4 low, five the fourth-order mode with M4 high. In the cubic
# mode C4's pins sit at mid-scale, so the gate in the summer must hold its
# ladders at code 0.
WORDS = chebfit.WORD_NAMES
WORD_BITS = chebfit.CODE_BITS
WORD_MAX = chebfit.CODE_MAX
WORD_STEP = chebfit.WORD_STEP << chebfit.FINE_BITS
C4_IDLE = 512

# Ladders that each word steers, as the summer names them
LADDERS = {"c0": ["c0"], "c1": ["t1p", "t1n"], "c2": ["t2p", "t2n"], "c3": ["t3p", "t3n"], "c4": ["t4p", "t4n"]}

# ngspice only warns of these, then goes on with wrong numbers
FATAL = re.compile(r"(?im)^\s*(error\b|fatal\b|.*timestep too small|.*simulation\(s\) aborted|"
                   r"warning from checkvalid|.*could not find a valid modelname|.*unable to open)")


class BenchError(Exception):
    """A simulation or a measure that failed, so the bench has no figure."""


# ============================================================================
# Corner
# ============================================================================

class Corner:
    """Conditions of one run: the sign-off tool's when it runs the bench, else the locked corner's."""

    def __init__(self, name=None, label=None):
        self.signoff = "SIGNOFF_HEADER" in os.environ
        self.start, self.bipolars = {}, []
        if self.signoff:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.process = os.environ["SIGNOFF_PROCESS"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.vddd = float(os.environ["SIGNOFF_VDDD"])
            self.res = os.environ["SIGNOFF_RES"]
            self.cap = os.environ["SIGNOFF_CAP"]
            self.hbt = os.environ["SIGNOFF_HBT"]
            self.seed = os.environ.get("SIGNOFF_SEED", "")
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            return
        corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
        if name not in corners:
            raise BenchError(f"no corner {name!r}; the locked corners are {', '.join(corners)}")
        entry = corners[name]
        self.name, self.process = name, entry["process"]
        self.vdd, self.temp = float(entry["vdd"]), float(entry["temp"])
        self.vddd = float(entry["params"]["vddd"])
        self.res, self.cap, self.hbt = entry["res"], entry["cap"], entry["hbt"]
        self.seed = ""
        if not os.environ.get("PDK_ROOT") or not (KIT / ".spiceinit").is_file():
            raise BenchError("PDK_ROOT does not point at a kit with ihp-sg13g2's ngspice set-up")
        self.folder = ROOT / "build" / "runs" / f"{label or Path(sys.argv[0]).stem}_{name}"
        self.folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(KIT / ".spiceinit", self.folder / ".spiceinit")

    def header(self):
        """Models, temperature and parameters of the corner."""
        if self.signoff:
            lines = [f'.include "{os.environ["SIGNOFF_HEADER"]}"']
        else:
            models = KIT / "models"
            lines = [f".lib {models}/cornerMOShv.lib mos_{self.process}",
                     f".lib {models}/cornerMOSlv.lib mos_{self.process}",
                     f".lib {models}/cornerHBT.lib hbt_{self.hbt}",
                     f".lib {models}/cornerRES.lib res_{self.res}",
                     f".lib {models}/cornerCAP.lib cap_{self.cap}",
                     ".option reltol=1e-4 method=gear",
                     f".temp {self.temp}", f".param vdd={self.vdd} vddd={self.vddd}"]
        return "\n".join(lines)

    def netlist(self):
        """Cells as simulated, then the SPICE levels above them."""
        if self.signoff:
            lines = [f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
            levels = [level for level in LEVELS if level not in SUPPLIED]
        else:
            lines = [f'.include "{ROOT}/build/xschem/{leaf}.spice"' for leaf in LEAVES]
            levels = LEVELS
        lines += [f'.include "{ROOT}/spice/{level}.spice"' for level in levels]
        return "\n".join(lines)


# ============================================================================
# Decks
# ============================================================================

def fourth_order(codes):
    """Whether a word set runs the fourth-order mode: five words against four."""
    if len(codes) not in (4, 5):
        raise BenchError(f"{len(codes)} words given, four for the cubic mode or five for the fourth-order mode")
    return len(codes) == 5


def pin_name(word, bit):
    """Pin of bit 0 to 9 of a word's 10-bit code: the fine bits CkF below the 8-bit word Ck."""
    return f"{word}F_{bit}" if bit < 2 else f"{word}_{bit - 2}"


def word_bits(codes, x0=None):
    """{pin: 0 or 1} of M4, the sensor-zero word and the five coefficient words."""
    x0 = X0_MID if x0 is None else int(x0)
    if not 0 <= x0 <= X0_MAX:
        raise BenchError(f"word X0 = {x0} is out of range")
    quartic = fourth_order(codes)
    bits = {"M4": int(quartic)}
    bits.update({f"X0_{bit}": (x0 >> bit) & 1 for bit in range(X0_BITS)})
    for word, code in zip(WORDS, list(codes) + ([] if quartic else [C4_IDLE])):
        if isinstance(code, bool) or int(code) != code or not 0 <= code <= WORD_MAX:
            raise BenchError(f"word {word} = {code} is not a code from 0 to {WORD_MAX}")
        for bit in range(WORD_BITS):
            bits[pin_name(word, bit)] = (int(code) >> bit) & 1
    return bits


def ladder_drives(codes):
    """{(ladder, bit): 0 or 1} of every ladder's switch input, C4's after the M4 gate."""
    quartic = fourth_order(codes)
    drives = {}
    for word, code in zip(WORDS, list(codes) + ([] if quartic else [0])):
        for ladder in LADDERS[word.lower()]:
            for bit in range(WORD_BITS):
                drives[(ladder, bit)] = (int(code) >> bit) & 1
    return drives


def word_pins():
    pins = ["M4"] + [f"X0_{bit}" for bit in range(X0_BITS - 1, -1, -1)]
    return " ".join(pins + [pin_name(word, bit) for word in WORDS for bit in range(WORD_BITS - 1, -1, -1)])


def word_sources(codes, x0=None):
    """Static word pins, each driven from VDDA or VSS through 10 kOhm."""
    lines = []
    for pin, level in word_bits(codes, x0).items():
        lines.append(f"v{pin.lower()} s{pin.lower()} 0 {{{'vdd' if level else 0}}}")
        lines.append(f"r{pin.lower()} s{pin.lower()} {pin} 10k")
    return "\n".join(lines)


def alter_words(codes, vdd, x0=None):
    """Control lines that set the word sources to new codes."""
    return "\n".join(f"alter v{pin.lower()} dc = {vdd if level else 0}"
                     for pin, level in word_bits(codes, x0).items())


def supplies():
    return "\n".join([
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vddd}",
        f"vref vref_source 0 {VREF}",
        "rref vref_source vref 1k",
    ])


def ramped_supplies(ramp):
    """Supplies and reference from zero, for transients that need no operating point."""
    return "\n".join([
        "* Supplies and reference ramp up from zero, so no operating point is needed",
        f"vdda vdda 0 pwl(0 0 {ramp} {{vdd}})",
        f"vddd vddd 0 pwl(0 0 {ramp} {{vddd}})",
        f"vref vref_source 0 pwl(0 0 {ramp} {VREF})",
        "rref vref_source vref 1k",
    ])


# ============================================================================
# Runs
# ============================================================================

def run(corner, name, body, control, start=True):
    """Run one deck in the corner's folder and return its log.

    Every analysis starts each npn13G2 at its critical base-emitter voltage,
    which sends Newton's first attempt on the core to NaN, and dynamic gmin
    stepping then takes about 2,400 iterations. Once the bench has a
    solution, a deck starts from its .nodeset values with every npn13G2
    flagged off, a first guess only, and its operating point takes about
    15 iterations. A transient with uic solves no operating point and takes
    start=False.
    """
    warm = start and bool(corner.start)
    deck = corner.folder / f"{name}.sp"
    first = [f"alter @{device}[off] = 1" for device in corner.bipolars] if warm else []
    deck.write_text("\n".join([f"* {name} at {corner.name}", corner.header(), corner.netlist(), body,
                               nodesets(corner.start) if warm else "",
                               ".control", "set num_threads=1", "set filetype=ascii", *first, control,
                               ".endc", ".end", ""]))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    if not corner.signoff:
        environment["SPICE_USERINIT_DIR"] = str(corner.folder)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True, text=True,
                          env=environment)
    log = done.stdout + done.stderr
    (corner.folder / f"{name}.log").write_text(log)
    problems = [match.group(0).strip() for match in FATAL.finditer(log)]
    if done.returncode != 0 or problems:
        raise BenchError(f"ngspice failed in {name}: {(problems or [f'exit code {done.returncode}'])[0][:200]}")
    return log


def solution(plot, index=-1):
    """{node: volts} of every circuit node at one point of a plot."""
    found = {name[2:-1]: float(values[index]) for name, values in plot.items()
             if name.startswith("v(") and name.endswith(")") and "#" not in name}
    if not found:
        raise BenchError("the plot holds no node voltages")
    return found


def bipolars(plot):
    """Names of the bipolar devices whose inner nodes a plot holds."""
    return sorted({match.group(1) for key in plot if (match := re.fullmatch(r"v\((q\.[^#()]+)#[^()]+\)", key))})


def remember(corner, plot, index=-1):
    """Keep one point of a plot as the start of the bench's next deck."""
    corner.start, corner.bipolars = solution(plot, index), bipolars(plot)
    if not corner.bipolars:
        raise BenchError("the plot names no npn13G2 to start off")


def at_words(start, codes, vdd, x0=None):
    """A solution with the word pins and the ladders' switch drives moved to new codes.

    A nodeset that fights its own source or switch drive sends the start to
    gmin stepping again.
    """
    moved = dict(start)
    if not moved:
        return moved
    for pin, level in word_bits(codes, x0).items():
        moved[pin.lower()] = moved[f"s{pin.lower()}"] = vdd if level else 0.0
    for (ladder, bit), level in ladder_drives(codes).items():
        for node in [node for node in start if node.endswith(f".xladder_{ladder}.b{bit}n")]:
            moved[node] = 0.0 if level else vdd
    return moved


def nodesets(start):
    """.nodeset lines of a solution; the model's internal nodes can take none."""
    return "\n".join(f".nodeset v({node})={volts:.10g}" for node, volts in sorted(start.items()))


def read_raw(path):
    """Every plot of an ASCII raw file as {vector name: array}, in order."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name}: ngspice wrote no results")
    plots, lines, index = [], path.read_text().splitlines(), 0
    while index < len(lines):
        if not lines[index].startswith("Title:"):
            index += 1
            continue
        header = {}
        while not lines[index].startswith("Variables:"):
            key, _, value = lines[index].partition(":")
            header[key.strip()] = value.strip()
            index += 1
        count, points = int(header["No. Variables"]), int(header["No. Points"])
        names = [lines[index + 1 + number].split()[1].lower() for number in range(count)]
        index += count + 2
        values = []
        while len(values) < count * points:
            if index >= len(lines):
                raise BenchError(f"{path.name}: the plot is cut short")
            words = lines[index].split()
            if words:
                values.append(float(words[-1].split(",")[0]))
            index += 1
        data = np.array(values).reshape(points, count)
        plots.append({name: data[:, column] for column, name in enumerate(names)})
    if not plots:
        raise BenchError(f"{path.name}: no plot in the file")
    return plots


def node_voltage(plot, node):
    for name in (node.lower(), f"v({node.lower()})"):
        if name in plot:
            return plot[name]
    raise BenchError(f"no vector for node {node}")


def npn_nodes(deck):
    """(collector, base, emitter) node names of every npn13G2 below the deck, as ngspice names them."""
    definitions, top = {}, []
    for path in [deck] + _included(deck):
        _read_subcircuits(Path(path).read_text(errors="replace"), definitions, top)
    nodes = []
    _flatten(top, "", {}, definitions, nodes, 0)
    if not nodes:
        raise BenchError("the deck holds no npn13G2")
    return nodes


def _included(deck):
    text = Path(deck).read_text(errors="replace")
    paths = [Path(match) for match in re.findall(r'(?im)^\.include\s+"?([^"\s]+)"?', text)]
    found = []
    for path in paths:
        if not path.is_absolute():
            path = Path(deck).parent / path
        found.append(path)
        found += _included(path)
    return found


def _read_subcircuits(text, definitions, top):
    """Instance lines of every .subckt, and the deck's own instances in top."""
    text = re.sub(r"\n\+", " ", text)
    inside = None
    for line in text.splitlines():
        line = re.sub(r"\s[$;].*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            inside = definitions.setdefault(words[1].lower(), (ports, []))[1]
        elif keyword == ".ends":
            inside = None
        elif keyword.startswith("x"):
            (top if inside is None else inside).append(words)


def _flatten(instances, path, mapping, definitions, nodes, depth):
    if depth > 20:
        raise BenchError("the subcircuits nest more than 20 deep")
    for words in instances:
        plain = [word for word in words if "=" not in word and word.lower() != "params:"]
        name, cell, connections = plain[0].lower(), plain[-1].lower(), [word.lower() for word in plain[1:-1]]
        names = [node if node in ("0", "gnd") else mapping.get(node, f"{path}{node}") for node in connections]
        if cell == "npn13g2":
            nodes.append(tuple(names[:3]))
        elif cell in definitions:
            ports, inner = definitions[cell]
            _flatten(inner, f"{path}{name}.", dict(zip(ports, names)), definitions, nodes, depth + 1)


def junction_extremes(plot, nodes):
    """Largest VCE and largest VBC over every npn13G2 and every point of a plot."""
    vce = max(float(np.max(_voltage(plot, c) - _voltage(plot, e))) for c, _, e in nodes)
    vbc = max(float(np.max(_voltage(plot, b) - _voltage(plot, c))) for c, b, _ in nodes)
    return vce, vbc


def _voltage(plot, node):
    return np.zeros(len(next(iter(plot.values())))) if node in ("0", "gnd") else node_voltage(plot, node)


# ============================================================================
# Target
# ============================================================================

def target(order=3):
    """Chebyshev coefficients of the minimax cubic, or quartic, of the target curve."""
    temperature, vctrl = chebfit.read_curve(TABLE)
    coefficients, _ = chebfit.target_fit(temperature, vctrl, order)
    return coefficients


def target_at(temperature_c, order=3):
    """The target polynomial at the given temperatures, volts."""
    return chebfit.evaluate_target(target(order), temperature_c)


def report(name, value, digits=3):
    print(f"{name} = {value:.{digits}f}")


# ============================================================================
# Output levels
# ============================================================================

def released(codes, top="abicheb", extra="", x0=None, supply=None):
    """The macro enabled and released with static words, VCTRL into the varactor.

    supply takes the place of the static supplies, ramped ones for a power-up.
    """
    return "\n".join([
        supply or supplies(),
        word_sources(codes, x0),
        "ven en_source 0 {vddd}",
        "ren en_source en 1k",
        "vhold hold_source 0 0",
        "rhold hold_source hold 1k",
        " ".join(filter(None, ["xdut vdda vddd 0 vref en hold", word_pins(), "vctrl", extra, top])),
        "cvaractor vctrl 0 20p",
    ])


def operating_points(corner, name, word_sets, x0):
    """VCTRL at the corner's temperature for each word set, one operating point each.

    Each word set runs in a deck of its own, which starts from the last
    solution with the nodesets moved to its words.
    """
    values = []
    for index, codes in enumerate(word_sets):
        deck = name if len(word_sets) == 1 else f"{name}_{index}"
        corner.start = at_words(corner.start, codes, corner.vdd, x0)
        log = run(corner, deck, released(codes, x0=x0), f"op\nprint v(vctrl)\nwrite {deck}.raw")
        found = re.findall(r"(?m)^v\(vctrl\) = (\S+)", log)
        if len(found) != 1:
            raise BenchError(f"{deck}: {len(found)} values of VCTRL for one operating point")
        values.append(float(found[0]))
        remember(corner, read_raw(corner.folder / f"{deck}.raw")[0])
    return values


def word_gains(corner, base, x0):
    """VCTRL at the base words and its change per code of each word, at the corner's temperature.

    Both come from the committed typical response, because an operating
    point at words 48 codes away starts again from scratch and costs as much
    as the rest of a loop-gain run. level_words measures the words it
    chooses, and corrects them once.
    """
    try:
        response = chebfit.read_response(RESPONSE).coded(WORD_BITS)
    except chebfit.FitError as problem:
        raise BenchError(str(problem)) from None
    start = float(response.predict(base, corner.temp))
    gains = [float(np.interp(corner.temp, response.temperature_c, response.gain[:, word]))
             for word in range(len(base))]
    if max(abs(gain) for gain in gains) < 1e-4:
        raise BenchError("no word moves VCTRL by 0.1 mV per code")
    return start, gains


def level_words(corner, goal_v, base, start, gains, x0):
    """Words that put VCTRL near goal_v at the corner's temperature.

    The words move in order of falling gain, each as far as the goal needs or
    its range allows, and one more operating point corrects with the finest
    word that has room.
    """
    codes = _spend(list(base), goal_v - start, gains, reverse=True)
    reached = operating_points(corner, f"level_{goal_v:.2f}", [codes], x0)[0]
    return _spend(codes, goal_v - reached, gains, reverse=False)


def _spend(codes, change, gains, reverse):
    """Move the words to change VCTRL, largest gain first or smallest first."""
    for word in sorted(range(len(codes)), key=lambda index: abs(gains[index]), reverse=reverse):
        if abs(change) < 1e-3 or abs(gains[word]) < 1e-5:
            continue
        moved = int(np.clip(round(codes[word] + change / gains[word]), 0, WORD_MAX))
        change -= gains[word] * (moved - codes[word])
        codes[word] = moved
    return codes


def _moved(codes, word):
    moved = list(codes)
    step = WORD_STEP
    moved[word] = moved[word] + step if moved[word] + step <= WORD_MAX else moved[word] - step
    return moved
