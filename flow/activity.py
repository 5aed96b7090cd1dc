import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "tests" / "cases" / "model" / "params_tt.json"
TESTBENCH = ROOT / "tb" / "tb_pucon_ctrl_activity.sv"
SCOPE = "tb_pucon_ctrl_activity/dut"
TEMPERATURE = 27.0
SEED = 11
# the cold start locks and calibrates in about 4,200 cycles at the typical corner
START_LIMIT = 30000
WINDOW = 4096
RESET_CYCLES = 2
MAX_EDGES = 3
IDLE_BUS = (0, 0, 0, 0, 0)


class ActivityError(RuntimeError):
    pass


def outputs(c):
    """The controller's ports after an edge, as the testbench writes them."""
    return "%x %x %x %x %d %d %d %d %x %d %d" % (c.pvt, c.acq, c.trk, c.ibias, c.dco_en, c.locked, c.cal_fail,
                                                 c.mon_flag, c.prdata, c.pready, c.pslverr)


class Recorder:
    """The twin as the loop's controller, keeping the levels that each of its edges saw and
    the outputs that it gave."""

    def __init__(self, twin):
        self.twin = twin
        self.lines = []
        self.expected = []
        self.count = 0
        self.first = None

    def edge(self, early, count):
        # The testbench puts a line's feedback edges between the falling edge before its rising
        # edge and that rising edge, and the monitor counts them at the falling edge after it, so
        # the count that this edge brings holds the edges of the line before. The feedback counter
        # starts with the first line, so counts run from the first edge's, while the twin is
        # still in its reset synchroniser.
        if self.first is None:
            self.first = int(count)
        count = int(count) - self.first
        edges = count - self.count
        if not 0 <= edges <= MAX_EDGES:
            raise ActivityError(f"{edges} feedback edges in one reference cycle")
        self.count = count
        if self.lines:
            self.lines[-1] = self.lines[-1][:2] + (edges,) + self.lines[-1][3:]
        self.lines.append((1, int(bool(early)), 0) + IDLE_BUS)
        codes = self.twin.edge(early, count)
        self.expected.append(outputs(self.twin.ctrl))
        return codes

    def codes(self):
        return self.twin.codes()


def gear2_stimulus(params_path=PARAMS, window=WINDOW, seed=SEED):
    """Levels of a cold start at the typical corner until the loop is locked and calibrated in
    tracking gear 2 and window cycles more, the first of those cycles, and the twin's outputs.
    The twin and the model's plant close the loop, and a simulation replays the levels."""
    from model import ctrl, loop
    from model import params as parameters
    from model.plant import SinglePlant

    plant = SinglePlant(parameters.load(params_path), noise_on=True, seed=seed)
    twin = loop.Twin()
    recorder = Recorder(twin)
    run = loop.SingleLoop(plant, recorder)

    def settled(k, result, controller):
        c = twin.ctrl
        return bool(c.locked and c.cal_done and c.state == ctrl.TRACK2)

    run.run(START_LIMIT, TEMPERATURE, watch=settled, record=False)
    if not settled(0, None, None):
        raise ActivityError(f"the loop was not locked and calibrated after {START_LIMIT} cycles")
    start = len(recorder.lines)

    lost = []

    def locked(k, result, controller):
        if not twin.ctrl.locked:
            lost.append(k)
        return False

    run.run(window, TEMPERATURE, watch=locked, record=False)
    if lost:
        raise ActivityError(f"the loop dropped lock {len(lost)} times in the gear 2 window")
    reset = [(0, 0, 0) + IDLE_BUS] * RESET_CYCLES
    held = [outputs(ctrl.Ctrl())] * RESET_CYCLES
    return reset + recorder.lines, start + RESET_CYCLES, held + recorder.expected


def write_stimulus(path, lines):
    with open(path, "w") as handle:
        for line in lines:
            handle.write("%d %d %d %d %d %d %d %x\n" % line)


def simulate(folder, sources, lines, start, defines=(), depth=0):
    """Replay the levels on sources in Icarus, and return the VCD of the controller's signals
    from cycle start, depth levels down, and the outputs after every edge."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ActivityError(f"{tool} is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stimulus, written = folder / "gear2.stim", folder / "outputs.txt"
    vcd, build = folder / "gear2.vcd", folder / "activity.vvp"
    write_stimulus(stimulus, lines)
    steps = [["iverilog", "-g2012", *(f"-D{d}" for d in defines), "-o", str(build), "-s",
              "tb_pucon_ctrl_activity", *(str(Path(path).resolve()) for path in sources), str(TESTBENCH)],
             ["vvp", "-n", str(build), f"+stimulus={stimulus}", f"+outputs={written}", f"+vcd={vcd}",
              f"+from={start}", f"+depth={depth}"]]
    with open(folder / "activity.log", "w") as log:
        for command in steps:
            done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=folder)
            if done.returncode:
                raise ActivityError(f"{command[0]} exited with {done.returncode}, see {folder / 'activity.log'}")
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise ActivityError(f"the simulation left no {vcd}")
    return vcd, written.read_text().splitlines()


def first_difference(expected, seen):
    """The first cycle where the simulation's outputs differ from the twin's, with both, or None."""
    if len(seen) != len(expected):
        return len(min(seen, expected, key=len)), "the run's length", f"{len(seen)} cycles"
    for cycle, (want, got) in enumerate(zip(expected, seen)):
        words = got.lower().split()
        if any(c in "xz" for c in got.lower()) or len(words) != len(want.split()):
            return cycle, want, got
        if [int(word, 16) for word in want.split()] != [int(word, 16) for word in words]:
            return cycle, want, got
    return None


# VCD

def _bits(value, width):
    value = value.lower()
    if len(value) < width:
        value = (value[0] if value[0] in "xz" else "0") * (width - len(value)) + value
    return value[-width:]


def vcd_activity(path, scope, period_ns):
    """Transitions per reference cycle and the fraction of time high of every bit that the VCD
    holds under scope, keyed by its name inside scope ("state[3]", "gate_acquire.gated")."""
    path = Path(path)
    if not path.is_file():
        raise ActivityError(f"{path} is missing")
    scale = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}
    unit = None
    stack, variables = [], {}
    state = {}
    lines = iter(path.read_text().splitlines())
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "$timescale":
            text = " ".join(words[1:]) if len(words) > 1 else next(lines)
            text = text.replace("$end", "").strip()
            number = "".join(c for c in text if c.isdigit())
            letters = "".join(c for c in text if c.isalpha())
            if not number or letters not in scale:
                raise ActivityError(f"timescale '{text}' not understood")
            unit = int(number) * scale[letters]
        elif words[0] == "$scope":
            stack.append(words[2])
        elif words[0] == "$upscope":
            stack.pop()
        elif words[0] == "$var":
            if len(words) < 6:
                raise ActivityError(f"VCD variable line not understood: '{line}'")
            # an escaped netlist name keeps its backslash in the VCD
            width, code, name = int(words[2]), words[3], words[4].lstrip("\\")
            low = 0
            if len(words) > 6 and words[5].startswith("["):
                low = int(words[5].strip("[]").split(":")[-1])
            where = "/".join(stack)
            if where == scope or where.startswith(scope + "/"):
                inside = where[len(scope):].strip("/").replace("/", ".")
                base = f"{inside}.{name}" if inside else name
                names = [f"{base}[{low + i}]" if width > 1 or len(words) > 6 else base for i in range(width)]
                variables.setdefault(code, []).append((width, names[::-1]))
        elif words[0] == "$enddefinitions":
            break
    if unit is None:
        raise ActivityError("the VCD has no timescale")
    if not variables:
        raise ActivityError(f"the VCD holds nothing under {scope}")

    now = None
    first = None
    for line in lines:
        if not line or line[0] == "$":
            continue
        if line[0] == "#":
            now = int(line[1:])
            first = now if first is None else first
            continue
        if line[0] in "bBrR":
            value, code = line[1:].split()
        else:
            value, code = line[0], line[1:]
        if code not in variables or now is None:
            continue
        for width, names in variables[code]:
            for name, bit in zip(names, _bits(value, width)):
                old = state.get(name)
                if old is None:
                    state[name] = [bit, now, 0, 0]
                    continue
                if old[0] == "1":
                    old[3] += now - old[1]
                if old[0] in "01" and bit in "01" and bit != old[0]:
                    old[2] += 1
                old[0], old[1] = bit, now
    if now is None or first is None or now <= first:
        raise ActivityError("the VCD covers no time")
    duration = (now - first) * unit
    cycles = duration / period_ns
    activity = {}
    for name, (bit, since, toggles, high) in state.items():
        if bit == "1":
            high += now - since
        activity[name] = (toggles / cycles, high * unit / duration)
    return activity, cycles


def write_activity(path, activity):
    with open(path, "w") as handle:
        for name in sorted(activity):
            toggles, duty = activity[name]
            handle.write(f"{name} {toggles:.6g} {duty:.6g}\n")
