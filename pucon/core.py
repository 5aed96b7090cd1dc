from pathlib import Path

import numpy as np

from pucon import dco, spice

CELL = "dco_core"
TRACKING_CODES = dco.BANK_CELLS + 1
SUPPLY_NET = dco.SUPPLY_NET

# tail bias as in dco_bias: its 150 uA reference at trim code 2 into the stack of eight 0.28 um
# diode channels, which sets about 2.9 mA in the tail at tt and 27 C
BIAS_REFERENCE = 150e-6
BIAS_DIODE = "sky130_fd_pr__nfet_01v8 w=10.11 l=0.28 m=16 ad=2.932 as=2.932 pd=20.8 ps=20.8"
BIAS_STACK = ("tail_gate",) + tuple(f"stack{index}" for index in range(1, 8)) + ("0",)

# 1 H shorts the tank at dc, so the pair sits at its balanced point, and adds under 0.01 aF at 2.56 GHz
CHOKE = 1.0


def tracking_pins(code):
    return {f"trk{i}": on for i, on in enumerate(dco.thermometer_pins(code))}


def core_nodes(ports):
    """Bench nodes of the core instance, in the netlist's port order."""
    nodes = {"outp": "outp", "outn": "outn", "tail_gate": "tail_gate", "vdd": SUPPLY_NET, "vss": "0"}
    nodes.update({pin: pin for pin in tracking_pins(0)})
    ports = [port.lower() for port in ports]
    if sorted(ports) != sorted(nodes):
        unknown = sorted(set(ports) - set(nodes))
        absent = sorted(set(nodes) - set(ports))
        raise ValueError(f"{CELL} ports differ from the bench's (unknown: {', '.join(unknown) or 'none'}, "
                         f"absent: {', '.join(absent) or 'none'})")
    return [nodes[port] for port in ports]


def deck_cards(setup, title, pins):
    ports = dco.subckt_ports(setup.netlist, CELL)
    cards = [
        title,
        f".include {setup.header}",
        f".include {setup.netlist}",
        f".temp {setup.temp:g}",
        "",
        "* supply, named apart from the vdd .param as in the dco bench",
        f"vsupply {SUPPLY_NET} 0 {setup.vdd}",
        "",
        "* tail mirror",
        f"ibias {SUPPLY_NET} tail_gate dc {BIAS_REFERENCE}",
        *(f"xdiode{index} {drain} tail_gate {source} 0 {BIAS_DIODE}"
          for index, (drain, source) in enumerate(zip(BIAS_STACK, BIAS_STACK[1:]))),
        "",
        "* core, choke and ac drive across the tank",
        spice.wrap(core_nodes(ports) + [CELL], "xcore"),
        f"lchoke outp outn {CHOKE}",
        "iprobe outn outp dc 0 ac 1",
        "",
        "* tracking code",
    ]
    cards += [f"v{pin} {pin} 0 dc {setup.vdd if on else 0}" for pin, on in pins.items()]
    return cards


def sweep_deck(setup, codes):
    """Deck of one session: an AC point at F_AC for each tracking code, the
    code sources altered between points, each impedance printed to ac.txt."""
    states = [tracking_pins(code) for code in codes]
    cards = deck_cards(setup, f"pucon dco core tracking sweep at {setup.temp:g} C", states[0])
    control = [".control", "save v(outp) v(outn)"]

    # operating points to 1 ppm, because a step is about 1e-4 of the core's capacitance
    control.append("option reltol=1e-6")

    # ac results go to a file, because ngspice's notes on stderr can split a line of the log
    levels = states[0]
    for index, state in enumerate(states):
        control += dco.alter_cards(setup, levels, state)
        levels = state
        control += [
            f"ac lin 1 {dco.F_AC} {dco.F_AC}",
            f"let z{index}r = real(v(outp)-v(outn))",
            f"let z{index}i = imag(v(outp)-v(outn))",
            f"print z{index}r z{index}i >> ac.txt",
            "destroy all",
        ]
    control += [".endc", ".end"]
    return "\n".join(cards + [""] + control)


def read_sweep(path, count):
    """Capacitance at each code from the impedances a sweep printed."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: the sweep wrote no AC results")
    values = dco.capacitances(dco.ac_impedances(path.read_text(), count))
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: a capacitance is not finite")
    return values


def sweep(setup, folder, codes=range(TRACKING_CODES)):
    """Differential tank capacitance of the core alone at each tracking
    code, from one ngspice session."""
    codes = list(codes)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ac.txt").unlink(missing_ok=True)
    spice.run(sweep_deck(setup, codes), folder)
    return read_sweep(folder / "ac.txt", len(codes))


def step_figures(capacitances):
    """Steps between consecutive codes of a capacitance sweep, in aF: the
    largest and the code it leaves, the smallest, and the span in fF. A
    step is positive when the higher code adds capacitance."""
    values = np.asarray(capacitances, dtype=float).ravel()
    if values.size < 2:
        raise ValueError(f"at least two codes are needed, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError("a capacitance is not finite")
    steps = np.diff(values) * 1e18
    worst = int(np.argmax(steps))
    return {
        "fine_step_af": float(steps[worst]),
        "fine_step_code": worst,
        "step_min_af": float(np.min(steps)),
        "span_ff": float(values[-1] - values[0]) * 1e15,
    }
