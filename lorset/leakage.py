"""Static current into one net, from device operating-point currents."""

import numpy as np

from lorset.series import series

MOS_MODELS = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}
MOS_TERMINALS = ("d", "g", "s", "b")
NO_DC_MODELS = {"cap_cmim"}


def statements(text):
    """The lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Map each subcircuit name to (ports, element lines), continuations joined."""
    circuits = {}
    current = None
    for line in statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {current[0]} has no .ends before {words[1]}")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            circuits[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and not keyword.startswith("."):
            current[2].append(words)
    if current is not None:
        raise ValueError(f"subcircuit {current[0]} has no .ends")
    return circuits


def devices_on_net(text, subcircuit, port):
    """Return the MOS devices with a terminal on one port of a subcircuit.

    text is a SPICE netlist holding the subcircuit and those it calls.
    Returns a list of (instance path, sign, terminals): the path as ngspice
    names the model instance below the kit's wrapper (for example
    "xmfp1.nsg13_lv_pmos"), the sign that turns the model's terminal
    currents into current flowing into the device (+1 NMOS, -1 PMOS), and
    the terminals on the net. Nested subcircuits are followed. Capacitors
    carry no static current and are passed over; any other element on the
    net raises ValueError, because its static current would be missed.
    """
    circuits = subcircuits(text)
    if subcircuit not in circuits:
        raise ValueError(f"no subcircuit {subcircuit!r} in the netlist")
    ports = circuits[subcircuit][0]
    if port not in ports:
        raise ValueError(f"subcircuit {subcircuit!r} has no port {port!r}")

    found = []

    def walk(name, net, prefix):
        for words in circuits[name][1]:
            instance = words[0]
            kind = instance[0].lower()
            nodes = [word for word in words[1:] if "=" not in word]

            # Two-terminal elements: a capacitor carries no static current
            if kind != "x":
                if net in nodes[:2] and kind != "c":
                    raise ValueError(f"{prefix}{instance} ({kind} element) sits on {net!r}")
                continue

            model, pins = nodes[-1], nodes[:-1]
            if net not in pins or model in NO_DC_MODELS:
                continue
            if model in MOS_MODELS:
                terminals = tuple(pin for pin, node in zip(MOS_TERMINALS, pins) if node == net)
                found.append((f"{prefix}{instance}.n{model}", MOS_MODELS[model], terminals))
            elif model in circuits:
                inner_ports = circuits[model][0]
                if len(inner_ports) != len(pins):
                    raise ValueError(f"{prefix}{instance} gives {len(pins)} nodes to {model}, "
                                     f"which has {len(inner_ports)} ports")
                for inner, node in zip(inner_ports, pins):
                    if node == net:
                        walk(model, inner, f"{prefix}{instance}.")
            else:
                raise ValueError(f"{prefix}{instance} ({model}) sits on {net!r} and is not a known device")

    walk(subcircuit, port, "")
    return found


def operating_vectors(instance, devices):
    """ngspice vectors that static_current needs for the devices found below instance.

    These are the static terminal currents of each terminal on the net and,
    for a drain or source, the model's orientation flag.
    """
    names = []
    for path, _, terminals in devices:
        base = f"@n.{instance}.{path}"
        for terminal in terminals:
            names.append(f"{base}[i{terminal}e]")
        if {"d", "s"} & set(terminals):
            names.append(f"{base}[sdint]")
            names += [f"{base}[i{other}e]" for other in "ds" if other not in terminals]
    return list(dict.fromkeys(names))


def static_current(traces, instance, devices):
    """Sum, sample by sample, the static current flowing from the net into the devices.

    traces maps the names of operating_vectors to equal-length arrays. The
    model reports its currents for its own drain and source, which swap
    with the netlist's whenever the device conducts backwards (sdint of -1),
    and a PMOS reports them with the sign turned over.
    """
    def trace(name):
        if name not in traces:
            raise ValueError(f"no trace {name!r}")
        return series(traces[name], name, 1)

    total = None
    for path, sign, terminals in devices:
        base = f"@n.{instance}.{path}"
        for terminal in terminals:
            if terminal in "ds":
                other = "s" if terminal == "d" else "d"
                forward = trace(f"{base}[sdint]") > 0
                values = np.where(forward, trace(f"{base}[i{terminal}e]"), trace(f"{base}[i{other}e]"))
            else:
                values = trace(f"{base}[i{terminal}e]")
            values = sign * values
            if total is not None and values.size != total.size:
                raise ValueError(f"traces of {base} have {values.size} samples, not {total.size}")
            total = values if total is None else total + values
    if total is None:
        raise ValueError(f"no device of {instance!r} sits on the net")
    return total


def window_average(t, values, start, stop):
    """Time average of values over [start, stop] by the trapezoidal rule, ends interpolated."""
    t = series(t, "t", 2)
    values = series(values, "values", 2)
    if t.size != values.size:
        raise ValueError(f"t has {t.size} samples but values has {values.size}")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must be strictly increasing")
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"window {start:.6e} to {stop:.6e} s lies outside the record "
                         f"({t[0]:.6e} to {t[-1]:.6e} s)")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    points = np.concatenate(([np.interp(start, t, values)], values[inside], [np.interp(stop, t, values)]))
    return float(np.sum(0.5 * (points[1:] + points[:-1]) * np.diff(times)) / (stop - start))

