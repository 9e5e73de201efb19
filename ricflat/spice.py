"""Runs the command benches' decks through ngspice with the sign-off header and netlist."""

import fcntl
import hashlib
import os
import re
import resource
import shutil
import subprocess
import threading
from pathlib import Path

from ricflat.measure import MeasurementError, read_columns
from ricflat.trim import UNTRIMMED_CODE

ROOT = Path(__file__).resolve().parent.parent
TRIM_EDGE_S = 0.5e-6


class SimulationError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this bench through signoff")
    return value


def header(temp=None, vdd=None):
    """The sign-off header, with the temperature or supply replaced where given."""
    text = Path(environment("SIGNOFF_HEADER")).read_text()
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp .*$", f".temp {float(temp):g}", text)
        if count != 1:
            raise SimulationError("the header has no single .temp line")
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={float(vdd):g}", text)
        if count != 1:
            raise SimulationError("the header has no single .param vdd line")
    return text


def corner_value(name):
    """A number of the point being run (SIGNOFF_TEMP, SIGNOFF_VDD, ...)."""
    text = environment(f"SIGNOFF_{name}")
    try:
        return float(text)
    except ValueError:
        raise SimulationError(f"SIGNOFF_{name} = {text!r} is not a number") from None


# decks of this bench point rerun from a looser operating point, and rerun with first-order integration
RERUNS = {"op_restarts": 0, "first_order_runs": 0}
_reruns_lock = threading.Lock()


def count_rerun(kind, count):
    with _reruns_lock:
        RERUNS[kind] += count


def print_reruns():
    """The bench point's rerun counts as figures, zero included, and a note of the CPU time of its ngspice runs; a
    bench calls it after its own figures."""
    with _reruns_lock:
        for kind, count in RERUNS.items():
            print(f"{kind} = {count}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"note: the ngspice runs of this point took {used.ru_utime + used.ru_stime:.1f} CPU seconds")


def run(name, body, temp=None, vdd=None, minutes=20, fallback=True):
    """Run one deck in the bench's folder and return its log. Any ngspice error raises.

    A deck that another point of the same sign-off run has already run (the same body but for its name, header,
    netlist and start-up file: the trim reading at 27 C and 1.2 V that every carrier point of a corner or sample
    repeats) is not run again: its log and files are taken from the run's deck store, and a note says so."""
    entry = deck_store() / deck_key(name, body, temp, vdd, fallback)
    entry.mkdir(parents=True, exist_ok=True)
    with open(entry / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (entry / "done").exists():
            return reused(name, entry)
        folder = Path(environment("SIGNOFF_DIR"))
        before = {path.name: path.stat().st_mtime_ns for path in folder.iterdir() if own(path.name, name)}
        counts = dict.fromkeys(RERUNS, 0)
        try:
            text = attempts(name, body, temp, vdd, minutes, fallback, counts)
        finally:
            for kind, count in counts.items():
                count_rerun(kind, count)
        written = [path for path in folder.iterdir()
                   if own(path.name, name) and before.get(path.name) != path.stat().st_mtime_ns]
        for path in written:
            shutil.copyfile(path, entry / ("@" + path.name[len(name):]))
        (entry / "log").write_text(text)
        (entry / "reruns").write_text("".join(f"{kind} {count}\n" for kind, count in counts.items()))
        (entry / "origin").write_text(f"{folder / name}.sp\n")
        (entry / "done").write_text("")
        return text


def own(file, name):
    """Whether a file of the bench's folder is one that the deck NAME or its reruns wrote."""
    return file.startswith(f"{name}.") or file.startswith(f"{name}_")


def deck_store():
    """The sign-off run's store of decks already run, beside the benches' folders (RUN/spec/BENCH/POINT)."""
    return Path(environment("SIGNOFF_DIR")).resolve().parents[1] / "decks"


def deck_key(name, body, temp, vdd, fallback):
    """A digest of all that decides a deck's results: its body with its own name taken out, the header and the netlist
    without their comment lines (which name the bench and the point), the top level, ngspice's start-up file and
    binary, and whether it may fall back."""
    digest = hashlib.sha256()
    lines = [line for line in header(temp, vdd).splitlines() if not line.startswith("*")]
    parts = [re.sub(rf"\b{re.escape(name)}\b", "@", body), "\n".join(lines), f"fallback {fallback}"]
    files = [environment("SIGNOFF_NETLIST"), ROOT / "circuit" / "ricflat.spice"]
    if os.environ.get("SPICE_USERINIT_DIR"):
        files.append(Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit")
    for index, path in enumerate(files):
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise SimulationError(f"{path}: {error}") from None
        parts.append(re.sub(r"(?m)^\*.*\n?", "", text) if index == 0 else text)
    binary = shutil.which("ngspice")
    if binary is None:
        raise SimulationError("ngspice is not on the path")
    stat = Path(binary).stat()
    parts.append(f"{binary} {stat.st_size} {stat.st_mtime_ns}")
    for part in parts:
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()[:32]


def reused(name, entry):
    """The log of a deck already run, its files copied into the bench's folder under this deck's name, and its reruns
    counted again, since this point's results rest on them as well."""
    folder = Path(environment("SIGNOFF_DIR"))
    for path in entry.iterdir():
        if path.name.startswith("@"):
            shutil.copyfile(path, folder / (name + path.name[1:]))
    for line in (entry / "reruns").read_text().splitlines():
        kind, count = line.split()
        count_rerun(kind, int(count))
    origin = (entry / "origin").read_text().strip()
    print(f"note: {name}.sp is the deck that {origin} ran, and its results were reused")
    return (entry / "log").read_text()


def attempts(name, body, temp, vdd, minutes, fallback, counts):
    """Run one deck, rerunning as below, and count each rerun in counts.

    Where no operating point is found, the deck is run again from the node voltages of a transient operating point
    solved at reltol 1e-2 (set as nodesets), and a note says so; the run itself keeps the configured tolerances.
    Second-order gear now and then stops on the bandgap npn with 'timestep too small'; with fallback such a run is
    repeated once with first-order integration, which has not stalled there, and a note says so."""
    try:
        return simulate(name, body, temp, vdd, minutes)
    except SimulationError as error:
        failed = error
    if OP_FAILED in str(failed):
        counts["op_restarts"] += 1
        body = started(name, body, temp, vdd, minutes)
        print(f"note: {name}.sp found no operating point and was run again from a looser operating point's nodes")
        try:
            return simulate(f"{name}_op_started", body, temp, vdd, minutes)
        except SimulationError as error:
            failed = error
    if not fallback or "Timestep too small" not in str(failed):
        raise failed
    print(f"note: {name}.sp stalled with second-order integration and was run again with first order")
    counts["first_order_runs"] += 1
    # the body's wrdata keeps the first deck's file name, so the waveform is read as before
    return simulate(f"{name}_first_order", f".options method=gear maxord=1\n{body}", temp, vdd, minutes)


OP_FAILED = "operating point could not be simulated"


# looser operating points tried in turn: the first without the deck's nodesets, the second with them and a smaller
# gmin, which one mismatch sample at typical and -40 C needed where the first stopped with 'timestep too small'
STARTS = [(".options reltol=1e-2 abstol=1e-9 vntol=1e-4", False),
          (".options reltol=1e-2 abstol=1e-9 vntol=1e-4 gmin=1e-12", True)]


def started(name, body, temp, vdd, minutes):
    """The body with its own nodesets replaced by every node voltage of an operating point at reltol 1e-2, taken
    2 ns into a transient from it."""
    circuit = re.sub(r"(?ms)^\.control\b.*?^\.endc\b[^\n]*\n?", "", body)
    circuit = re.sub(r"(?m)^\.(tran|ac|dc|op)\b.*\n?", "", circuit)
    bare = re.sub(r"(?m)^\.nodeset\b.*\n?", "", circuit)
    nodes = Path(environment("SIGNOFF_DIR")) / f"{name}_op_start.txt"
    for step, (options, nodesets) in enumerate(STARTS, 1):
        deck = f"{name}_op_start" if step == 1 else f"{name}_op_start{step}"
        # a 2 ns transient, so that the deck's .ic holds the oscillator as in its own transient operating point
        try:
            simulate(deck, f"{options}\n{circuit if nodesets else bare}\n.control\ntran 1n 2n\nwrnodev {nodes.name}\n"
                           ".endc\n", temp, vdd, minutes)
            break
        except SimulationError:
            if step == len(STARTS):
                raise
    try:
        lines = [line for line in nodes.read_text().splitlines() if line.startswith(".ic ")]
    except OSError as error:
        raise SimulationError(f"no node voltages from {name}_op_start.sp: {error}") from None
    if not lines or any("nan" in line.lower() for line in lines):
        raise SimulationError(f"{name}_op_start.sp gave no usable node voltages; see {nodes}")
    kept = re.sub(r"(?m)^\.nodeset\b.*\n?", "", body)
    return "\n".join(".nodeset " + line[4:] for line in lines) + "\n" + kept


def simulate(name, body, temp, vdd, minutes):
    folder = Path(environment("SIGNOFF_DIR"))
    netlist = environment("SIGNOFF_NETLIST")
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n{header(temp, vdd)}.include \"{netlist}\"\n"
                    f".include \"{ROOT / 'circuit' / 'ricflat.spice'}\"\n{body}\n.end\n")
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck.name} ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|"
                        r"no such command|Unable to open|Too (few|many) parameters", line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{deck.name} failed ({done.returncode}): {' | '.join(bad[:3])}; see {log}")
    return text


def extracted(cell):
    """Whether the bench's netlist holds the cell from its extracted layout, as signoff marks it."""
    path = Path(environment("SIGNOFF_NETLIST"))
    try:
        text = path.read_text()
    except OSError as error:
        raise SimulationError(f"netlist {path}: {error}") from None
    if not re.search(rf"(?mi)^\.subckt\s+{re.escape(cell)}\s", text):
        raise SimulationError(f"netlist {path} has no subcircuit {cell}")
    return re.search(rf"(?m)^\*\s*{re.escape(cell)}, extracted\b", text) is not None


def waves(name, names):
    """The vectors a deck wrote with 'wrdata NAME.txt' in the order given."""
    try:
        return read_columns(Path(environment("SIGNOFF_DIR")) / f"{name}.txt", names)
    except (OSError, MeasurementError) as error:
        raise SimulationError(f"waveform of {name}: {error}") from None


def trim_sources(code, supply="{vdd}"):
    """Trim inputs through 1 kohm, stepped from code 16 to the code just after the operating point.

    The operating point at some codes converges to a false state of the vtoi loop at slow and cold, and a 50 ns
    edge stalls the solver there, so the step takes TRIM_EDGE_S."""
    return trim_sequence([(0.0, code)], supply)


def trim_sequence(steps, supply="{vdd}"):
    """Trim inputs through 1 kohm: code 16 at the operating point, then each (start in s, code) of steps in turn,
    each edge TRIM_EDGE_S long."""
    lines = []
    for bit in range(4, -1, -1):
        level = lambda value: supply if (value >> bit) & 1 else "0"
        last = level(UNTRIMMED_CODE)
        points = [] if steps and steps[0][0] == 0 else [f"0 {last}"]
        for start, code in steps:
            if start > 0:
                points.append(f"{start:.4e} {last}")
            points.append(f"{start + TRIM_EDGE_S:.4e} {level(code)}" if start > 0 else
                          f"0 {last} {TRIM_EDGE_S:.3e} {level(code)}")
            last = level(code)
        lines.append(f"vtrim{bit} ntrim{bit} 0 pwl({' '.join(points)})")
        lines.append(f"rtrim{bit} ntrim{bit} trim{bit} 1k")
    return "\n".join(lines)


def stimulus(code, vctrl, supply="{vdd}", ramp=None, steps=None, en=None, latch=False, ground="0", start=None,
             analog=False):
    """Supply, trim code and control of the whole circuit, with real source impedance and kit loads; steps, where
    given, is the trim sequence after the operating point at code 16 in place of the one step to code. en is tied
    to the supply through 1 kohm unless a source is given for it (a pwl text); latch is tied to vdd or to ground.
    ground is the node of the circuit's vss pin and of its loads. start, true by default where en is tied high and
    there is no ramp, starts the operating point in the running state.

    analog runs the analog blocks alone (ricflat_analog) for a carrier that runs throughout: on and onb sit at the
    rails, clk is the carrier itself, and kit inverters stand for pwmlatch's inputs on clk, cmp and up."""
    if analog and (en is not None or latch):
        raise ValueError("the analog blocks alone have no en or latch")
    bits = [(code >> bit) & 1 for bit in range(4, -1, -1)]
    if analog:
        lines = [f"xdut vdd {ground} vdd {ground} vctrl trim4 trim3 trim2 trim1 trim0 cmp clk up ricflat_analog"]
        core = "xdut"
    else:
        lines = [f"xdut vdd {ground} en latch vctrl trim4 trim3 trim2 trim1 trim0 pwm clk ricflat"]
        core = "xdut.xanalog"
    if ramp is None:
        lines.append(f"vsup nsup 0 {supply}")
    else:
        lines.append(f"vsup nsup 0 dc {supply} pwl(0 0 {ramp} {supply})")
    lines.append("rsup nsup vdd 1")
    if ramp is None:
        lines.append(trim_sequence(steps, supply) if steps else trim_sources(code, supply))
    else:
        for bit, level in zip(range(4, -1, -1), bits):
            lines.append(f"rtrim{bit} {'nsup' if level else 0} trim{bit} 1k")
    if not analog:
        lines += ["ren nsup en 1k"] if en is None else [f"ven nen 0 {en}", "ren nen en 1k"]
        lines.append(f"rlatch {'nsup' if latch else 0} latch 1k")
    lines += [f"vctrl nctrl 0 {vctrl}", "rctrl nctrl vctrl 10k",
              "vload vddload 0 {vdd}" if ramp is None else f"vload vddload 0 dc {supply} pwl(0 0 {ramp} {supply})",
              f"xloadclk clkb clk vddload {ground} sg13g2_inv_1", f"cwclk clk {ground} 20f"]
    if analog:
        lines += [f"xloadcmp cmpb cmp vddload {ground} sg13g2_inv_1", f"xloadup upb up vddload {ground} sg13g2_inv_1"]
    else:
        lines += [f"xloadpwm pwmb pwm vddload {ground} sg13g2_inv_1", f"cwpwm pwm {ground} 20f",
                  # pwmlatch's fast edges stall second-order steps at the default truncation error tolerance
                  ".options trtol=3"]
    if start is None:
        start = ramp is None and en is None
    if start:
        # start the ramp inside the window, away from the balanced operating point
        lines.append(f".ic v({core}.vtri)=0.5")
        # without a start near the running core the operating point fails at -40 C for some mismatch samples
        lines.append(f".nodeset v({core}.vg)=0.7 v({core}.xbandgap.na)=0.67 v({core}.xbandgap.nb)=0.67 "
                     f"v({core}.sense)=0.75")
        if not analog:
            lines.append(running_flops(latch))
    return "\n".join(lines) + "\n"


# pwmlatch's storage nets as they stand while running, but mode, which follows latch
RUNNING_NETS = {"en_held": True, "en_held_b": False, "awake": True, "awake_b": False, "armed": True, "fall1": True,
                "rise2": True, "fall2": True, "rise3": True, "ready": True, "ready_b": False}


def running_flops(latch):
    """Nodesets that start pwmlatch's flip-flops and wake counter as they stand while running. Without them the
    operating point may leave pwm and clk held until the wake counter has counted, or a flip-flop balanced between
    its states."""
    text = Path(environment("SIGNOFF_NETLIST")).read_text()
    cell = re.search(r"(?msi)^\.subckt pwmlatch\b.*?^\.ends", text)
    if not cell:
        raise SimulationError("the netlist has no pwmlatch")
    nets = set(cell[0].lower().split())
    levels = dict(RUNNING_NETS, mode=bool(latch), mode_b=not latch)
    missing = [net for net in levels if net not in nets]
    if missing:
        raise SimulationError(f"pwmlatch has no net {', '.join(missing)}")
    return ".nodeset " + " ".join(f"v(xdut.xpwmlatch.{net})={1.0 if high else 0.0:g}" for net, high in levels.items())


def every_value(text, names):
    """{name: number} of 'name = number' lines in a log; a name missing or not a number raises."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise SimulationError(f"{match[1]} = {match[2]!r} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"the log has no value for {', '.join(missing[:3])}")
    return found
