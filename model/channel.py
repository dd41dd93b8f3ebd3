"""The bench's DQ and DQS channel in the time domain, with both end loads.

The ladder is that of channel/channel.sp, built from the same parameters (channel/rlgc.py). Each
ideal segment is a resistor of Z0 at either end with a source that carries the wave sent into the
other end one delay earlier (Branin's method). Because no segment is shorter than a window of
steps, every lumped part of the ladder and every end depends only on waves sent before the
window: the lumped parts are stepped by the trapezoidal rule through one matrix a window, all
sections of a kind at once, and the end nodes, whose conductances change, by a recurrence solved
for the window. This replaces a sparse LU solve of the whole ladder at every step, which took
about 70 us a step for the 1000 nodes of dq.
"""

import functools
import sys
from collections.abc import Mapping
from pathlib import Path

import numpy as np
import scipy.linalg

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "channel"))
import rlgc  # noqa: E402

LINES = ("dq", "dqs")
LOAD_KEYS = {"c", "g_up", "g_down"}

# the aggressors' sources and pads, as the lane bench has them
AGGRESSOR_NEAR = {"r": 50.0, "c": 200e-15}
AGGRESSOR_FAR = {"r": 48.0, "c": 250e-15}


class ChannelError(ValueError):
    """A load, an aggressor or a time grid that the channel can't be solved with."""


def grid(t_stop, dt=1e-12):
    """The time points of a solve: 0, dt, ... up to t_stop."""
    if not (np.isfinite(t_stop) and np.isfinite(dt)) or t_stop <= 0 or dt <= 0:
        raise ChannelError(f"t_stop ({t_stop}) and dt ({dt}) must be positive")
    steps = int(round(t_stop / dt)) + 1
    if steps < 2:
        raise ChannelError(f"t_stop ({t_stop}) gives no step of {dt}")
    return np.arange(steps) * dt


def thevenin(voltage, resistance, vddq, c=0.0):
    """An end load for a source of voltage (0 to vddq) behind a resistance, as conductances to the rails."""
    voltage = np.asarray(voltage, dtype=float)
    if np.any(voltage < -1e-12) or np.any(voltage > vddq + 1e-12):
        raise ChannelError("a source voltage lies outside 0 to vddq")
    share = np.clip(voltage / vddq, 0.0, 1.0)
    return {"c": c, "g_up": share / resistance, "g_down": (1 - share) / resistance}


# lumped parts

class Block:
    """A linear circuit of R, C and (coupled) L whose ports are ends of ideal segments."""

    def __init__(self):
        self.nodes = {}
        self.resistors = []
        self.capacitors = []
        self.inductors = []
        self.ports = []

    def node(self, name):
        if name is None:
            return None
        return self.nodes.setdefault(name, len(self.nodes))

    def resistor(self, a, b, ohms):
        self.resistors.append((self.node(a), self.node(b), ohms))

    def capacitor(self, a, b, farads):
        self.capacitors.append((self.node(a), self.node(b), farads))

    def coupled_inductors(self, branches, matrix):
        self.inductors.append(([(self.node(a), self.node(b)) for a, b in branches], np.asarray(matrix, float)))

    def port(self, name, z0):
        self.ports.append((self.node(name), z0))

    def discrete(self, dt):
        """Trapezoidal step: state s (capacitor and inductor history currents) and port waves.

        s[n] = F s[n-1] + E b[n] and a[n] = O s[n-1] + D b[n], where b is the wave arriving from
        each port's segment and a the wave sent into it.
        """
        count = len(self.nodes)
        conductance = np.zeros((count, count))

        def stamp(a, b, value):
            for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if i is not None and j is not None:
                    conductance[i, j] += sign * value

        def incidence(pairs):
            matrix = np.zeros((len(pairs), count))
            for row, (a, b) in enumerate(pairs):
                if a is not None:
                    matrix[row, a] = 1.0
                if b is not None:
                    matrix[row, b] = -1.0
            return matrix

        for a, b, ohms in self.resistors:
            stamp(a, b, 1.0 / ohms)
        for a, b, farads in self.capacitors:
            stamp(a, b, 2 * farads / dt)
        branches, gammas = [], []
        for pairs, matrix in self.inductors:
            gamma = dt / 2 * (1.0 / matrix if matrix.size == 1 else scipy.linalg.inv(matrix))
            rows = incidence(pairs)
            conductance += rows.T @ gamma @ rows
            branches += pairs
            gammas.append(gamma)
        for node, z0 in self.ports:
            conductance[node, node] += 1.0 / z0

        # history sources: a capacitor's companion current enters its first node, an inductor's leaves it
        capacitor_rows = incidence([(a, b) for a, b, _ in self.capacitors])
        inductor_rows = incidence(branches)
        source = np.hstack([capacitor_rows.T, -inductor_rows.T])
        port_rows = np.zeros((count, len(self.ports)))
        for k, (node, z0) in enumerate(self.ports):
            port_rows[node, k] = 2.0 / z0
        solved = scipy.linalg.solve(conductance, np.hstack([source, port_rows]))
        from_state, from_waves = solved[:, :source.shape[1]], solved[:, source.shape[1]:]

        # s[n] = (4C/dt) v_c[n] - s[n-1] for capacitors, 2 gamma v_l[n] + s[n-1] for inductors
        scale = np.array([4 * farads / dt for _, _, farads in self.capacitors])
        gamma = scipy.linalg.block_diag(*gammas) if gammas else np.zeros((0, 0))
        to_state = np.vstack([scale[:, None] * capacitor_rows, 2 * gamma @ inductor_rows])
        keep = np.concatenate([-np.ones(len(self.capacitors)), np.ones(len(branches))])
        pick = np.zeros((len(self.ports), count))
        for k, (node, _) in enumerate(self.ports):
            pick[k, node] = 1.0
        F = np.diag(keep) + to_state @ from_state
        E = to_state @ from_waves
        O = pick @ from_state
        D = pick @ from_waves - np.eye(len(self.ports))
        return F, E, O, D


def window_map(F, E, O, D, window):
    """One matrix from [s before; b over the window] to [s after; a over the window], step by step."""
    states, ports = E.shape
    width = states + window * ports
    state = np.zeros((states, width))
    state[:, :states] = np.eye(states)
    rows = []
    for k in range(window):
        wave = np.zeros((ports, width))
        wave[:, states + k * ports:states + (k + 1) * ports] = np.eye(ports)
        rows.append(O @ state + D @ wave)
        state = F @ state + E @ wave
    return np.vstack([state] + rows)


def dc_map(F, E, O, D):
    """The state and the sent waves of a block held at constant arriving waves."""
    if F.shape[0] == 0:
        return np.zeros((0, E.shape[1])), D
    state = scipy.linalg.solve(np.eye(F.shape[0]) - F, E)
    return state, O @ state + D


def skin_and_dielectric(block, start, end, section, tag):
    chain = [f"{tag}x{k}" for k in range(len(section.skin_r))] + [end]
    block.resistor(start, chain[0], section.rdc)
    for k, (r, l) in enumerate(zip(section.skin_r, section.skin_l)):
        block.resistor(chain[k], chain[k + 1], r)
        block.coupled_inductors([(chain[k], chain[k + 1])], [[l]])
    for k, (r, c) in enumerate(section.dielectric):
        block.resistor(end, f"{tag}d{k}", r)
        block.capacitor(f"{tag}d{k}", None, c)


def package_block(section):
    z0, _ = section.segment()
    block = Block()
    block.port("m", z0)
    block.port("c", z0)
    skin_and_dielectric(block, "m", "c", section, "")
    return block


def microstrip_block(section, channel, coupled):
    k, coupling_c = rlgc.coupling(channel, section)
    block = Block()
    if not coupled:
        z0, _ = section.segment(2 * coupling_c)
        block.port("m", z0)
        block.port("c", z0)
        block.coupled_inductors([("m", "n")], [[section.lumped_l]])
        skin_and_dielectric(block, "n", "c", section, "")
        block.capacitor("c", None, 2 * coupling_c)
        return block
    names = ("1", "2", "3")
    impedances = (section.segment(coupling_c)[0], section.segment(2 * coupling_c)[0],
                  section.segment(coupling_c)[0])
    for name, z0 in zip(names, impedances):
        block.port(f"m{name}", z0)
    for name, z0 in zip(names, impedances):
        block.port(f"c{name}", z0)
    matrix = section.lumped_l * np.array([[1, k, 0], [k, 1, k], [0, k, 1]])
    block.coupled_inductors([(f"m{name}", f"n{name}") for name in names], matrix)
    for name in names:
        skin_and_dielectric(block, f"n{name}", f"c{name}", section, name)
    block.capacitor("c1", "c2", coupling_c)
    block.capacitor("c2", "c3", coupling_c)
    return block


# the whole line

class Network:
    """The ladder of one line set with its segments and end ports, compiled for one time step."""

    def __init__(self, line, dt, channel=rlgc.CHANNEL):
        if line not in LINES:
            raise ChannelError(f"line must be one of {', '.join(LINES)}, not {line!r}")
        package = rlgc.package_section(channel)
        microstrip = rlgc.microstrip_section(channel)
        _, coupling_c = rlgc.coupling(channel, microstrip)
        z_package, delay_package = package.segment()
        outer = microstrip.segment(coupling_c)
        middle = microstrip.segment(2 * coupling_c)
        traces = [outer, middle, outer] if line == "dq" else [middle]
        count = len(traces)
        package_count = channel.package.sections
        microstrip_count = channel.microstrip.sections

        # ports: the near ends, the far ends, then each group's, numbered port by port over its instances
        self.ends = 2 * count
        self.end_z0 = np.array([z_package] * count + [z for z, _ in traces])
        self.groups = []
        next_port = self.ends

        def group(block, instances):
            nonlocal next_port
            F, E, O, D = block.discrete(dt)
            entry = {"matrices": (F, E, O, D), "instances": instances, "ports": len(block.ports),
                     "states": F.shape[0], "start": next_port}
            self.groups.append(entry)
            next_port += instances * len(block.ports)
            return lambda instance, port: entry["start"] + port * instances + instance

        package_port = group(package_block(package), count * package_count)
        microstrip_port = group(microstrip_block(microstrip, channel, line == "dq"), microstrip_count)
        self.port_count = next_port

        # each term adds coefficient x the wave sent at source, one delay earlier, to what arrives at target
        terms = []

        def segment(p, q, seconds):
            terms.extend([(p, q, seconds, 1.0), (q, p, seconds, 1.0)])

        for j, (z_trace, delay) in enumerate(traces):
            near = [package_port(j * package_count + s, side) for s in range(package_count) for side in (0, 1)]
            far = [microstrip_port(s, j + side * count) for s in range(microstrip_count) for side in (0, 1)]
            segment(j, near[0], delay_package / 2)
            for s in range(package_count - 1):
                segment(near[2 * s + 1], near[2 * s + 2], delay_package)
            for s in range(microstrip_count - 1):
                segment(far[2 * s + 1], far[2 * s + 2], delay)
            segment(far[-1], count + j, delay / 2)

            # The package meets the microstrip at a bare node, which scatters at once, so its
            # reflection and transmission are folded into the two half segments on either side.
            left, right = near[-1], far[0]
            both = (delay_package + delay) / 2
            terms += [(left, left, delay_package, (z_trace - z_package) / (z_package + z_trace)),
                      (left, right, both, 2 * z_package / (z_package + z_trace)),
                      (right, right, delay, (z_package - z_trace) / (z_package + z_trace)),
                      (right, left, both, 2 * z_trace / (z_package + z_trace))]

        # first one term for every port in port order, then the extra ones
        terms.sort(key=lambda term: term[0])
        firsts = {k for k, term in enumerate(terms) if k == 0 or terms[k - 1][0] != term[0]}
        primary = [term for k, term in enumerate(terms) if k in firsts]
        extra = [term for k, term in enumerate(terms) if k not in firsts]
        if [term[0] for term in primary] != list(range(self.port_count)):
            raise RuntimeError("a port of the ladder has no segment")
        if len({term[0] for term in extra}) != len(extra):
            raise RuntimeError("a port takes more than two segment terms")
        ordered = primary + extra
        self.extra_targets = np.array([t[0] for t in extra], dtype=int)
        source = np.array([t[1] for t in ordered], dtype=int)
        steps = np.array([t[2] for t in ordered]) / dt
        lag = np.floor(steps + 1e-9).astype(int)
        fraction = np.clip(steps - lag, 0.0, 1.0)
        coefficient = np.array([t[3] for t in ordered])
        self.window = int(lag.min())
        if self.window < 1:
            raise ChannelError(f"dt of {dt:g} s exceeds the shortest segment, {min(t[2] for t in terms):g} s")
        self.history = int(lag.max()) + 2
        # the delayed samples of a window sit at fixed offsets from its first row in the flattened waves
        rows = np.arange(self.window)[:, None]
        self.offsets = np.hstack([(rows - lag) * self.port_count + source,
                                  (rows - lag - 1) * self.port_count + source])
        self.weights = np.concatenate([coefficient * (1 - fraction), coefficient * fraction])
        self.term_count = len(ordered)
        self.terms = ordered
        self.dt = dt
        for entry in self.groups:
            entry["map"] = window_map(*entry["matrices"], self.window)
            entry["dc_state"], entry["dc_waves"] = dc_map(*entry["matrices"])

    def arriving_dc(self, sent):
        arriving = np.zeros(self.port_count)
        for target, source, _, coefficient in self.terms:
            arriving[target] += coefficient * sent[source]
        return arriving

    def dc(self, conductance, injected):
        """Waves sent and arriving at every port, with the ends' loads held at their values."""
        count = self.port_count
        scatter = np.zeros((count, count))
        offset = np.zeros(count)
        shunt = conductance + 1.0 / self.end_z0
        for e in range(self.ends):
            scatter[e, e] = 2.0 / (self.end_z0[e] * shunt[e]) - 1.0
            offset[e] = injected[e] / shunt[e]
        for entry in self.groups:
            instances, ports = entry["instances"], entry["ports"]
            for i in range(instances):
                index = entry["start"] + np.arange(ports) * instances + i
                scatter[np.ix_(index, index)] = entry["dc_waves"]
        # sent = K arriving + offset, and arriving = T sent, with T taken term by term
        product = np.zeros((count, count))
        for target, source, _, coefficient in self.terms:
            product[:, source] += coefficient * scatter[:, target]
        sent = scipy.linalg.solve(np.eye(count) - product, offset)
        return sent, self.arriving_dc(sent)

    def run(self, capacitance, conductance, injected, chunk=200):
        """End voltages over the grid; conductance and injected are (steps, ends) arrays.

        The waves are kept for chunk windows at a time, so that a long run needs no more memory
        than a short one apart from its inputs and output.
        """
        steps = conductance.shape[0]
        window, ends, count, history = self.window, self.ends, self.port_count, self.history
        windows = -(-(steps - 1) // window)
        padded = 1 + windows * window
        conductance = np.concatenate([conductance, np.repeat(conductance[-1:], padded - steps, axis=0)])
        injected = np.concatenate([injected, np.repeat(injected[-1:], padded - steps, axis=0)])

        sent, arriving = self.dc(conductance[0], injected[0])
        waves = np.empty((history + chunk * window, count))
        waves[:history] = sent
        flat = waves.reshape(-1)
        output = np.empty((padded, ends))
        output[0] = sent[:ends] + arriving[:ends]

        groups = []
        for entry in self.groups:
            instances, states = entry["instances"], entry["states"]
            start, stop = entry["start"], entry["start"] + instances * entry["ports"]
            buffer = np.empty((states + window * entry["ports"], instances))
            buffer[:states] = entry["dc_state"] @ arriving[start:stop].reshape(entry["ports"], instances)
            groups.append((entry["map"], buffer, states, start, stop))

        # End nodes: the pad capacitor's trapezoidal companion (history current h), the load and the
        # segment's Norton source u. With k = 1 / (2C/dt + g + 1/Z0), v[n] = k (h[n-1] + u[n]) and
        # h[n] = a h[n-1] + b u[n] where b = 4Ck/dt and a = b - 1. Over a window, the voltages and
        # the last h are linear in the h before it and the window's u, through products of a.
        companion = 2 * np.asarray(capacitance) / self.dt
        kappa = (1.0 / (companion + conductance + 1.0 / self.end_z0))[1:].reshape(windows, window, ends)
        gain = 2 * companion * kappa
        decay = gain - 1
        drive = injected[1:].reshape(windows, window, ends)
        history_current = companion * output[0]
        to_source = 2.0 / self.end_z0

        offsets, weights, extra, terms = self.offsets, self.weights, self.extra_targets, self.term_count
        for first_window in range(0, windows, chunk):
            last_window = min(first_window + chunk, windows)
            part = slice(first_window, last_window)
            # h before step k of the window: carry[k] h + sum over i < k of mix[k, i] u[i], k up to window
            size = last_window - first_window
            carry = np.ones((size, window + 1, ends))
            carry[:, 1:] = np.cumprod(decay[part], axis=1)
            mix = np.zeros((size, window + 1, window, ends))
            for k in range(1, window + 1):
                mix[:, k, :k - 1] = decay[part, k - 1, None] * mix[:, k - 1, :k - 1]
                mix[:, k, k - 1] = gain[part, k - 1]
            scale = np.concatenate([kappa[part], np.ones((size, 1, ends))], axis=1)
            carry *= scale
            mix *= scale[:, :, None, :]
            mix[:, np.arange(window), np.arange(window)] += kappa[part]

            for index in range(first_window, last_window):
                local = index - first_window
                row = history + local * window

                # arriving waves, interpolated between the two samples around each delay
                taken = flat.take(row * count + offsets) * weights
                values = taken[:, :terms] + taken[:, terms:]
                arriving = values[:, :count]
                if extra.size:
                    arriving[:, extra] += values[:, count:]

                for matrix, buffer, states, start, stop in groups:
                    buffer[states:] = arriving[:, start:stop].reshape(-1, buffer.shape[1])
                    result = matrix @ buffer
                    buffer[:states] = result[:states]
                    waves[row:row + window, start:stop] = result[states:].reshape(window, stop - start)

                source = drive[index] + to_source * arriving[:, :ends]
                result = carry[local] * history_current + np.einsum("kie,ie->ke", mix[local], source)
                volts = result[:window]
                history_current = result[window]
                output[1 + index * window:1 + (index + 1) * window] = volts
                waves[row:row + window, :ends] = volts - arriving[:, :ends]

            # keep the last rows that later windows reach back to
            used = history + (last_window - first_window) * window
            waves[:history] = waves[used - history:used].copy()
        return output[:steps]


@functools.lru_cache(maxsize=16)
def network(line, dt, channel=rlgc.CHANNEL):
    return Network(line, dt, channel)


# the solve

def _vddq(params):
    if params is None:
        raise ChannelError("params must give vddq, the rail that g_up pulls to")
    for name in ("vddq", "vddq_v"):
        found = params.get(name) if isinstance(params, Mapping) else getattr(params, name, None)
        if found is not None:
            value = float(found)
            if not np.isfinite(value) or value <= 0:
                raise ChannelError(f"vddq of {found} V")
            return value
    raise ChannelError("params must give vddq, the rail that g_up pulls to")


def _on_grid(value, steps, name):
    try:
        array = np.broadcast_to(np.asarray(value, dtype=float), (steps,))
    except (ValueError, TypeError) as error:
        raise ChannelError(f"{name} must be a number or an array of {steps} points on the grid") from error
    if not np.all(np.isfinite(array)):
        raise ChannelError(f"{name} holds a NaN or an infinity")
    return array


def _load(load, steps, name, vddq):
    if not isinstance(load, Mapping) or set(load) != LOAD_KEYS:
        raise ChannelError(f"the {name} load must be a dict of exactly {', '.join(sorted(LOAD_KEYS))}")
    try:
        capacitance = float(load["c"])
    except (TypeError, ValueError) as error:
        raise ChannelError(f"the {name} capacitance must be one number of farads") from error
    if not np.isfinite(capacitance) or capacitance < 0:
        raise ChannelError(f"the {name} capacitance of {load['c']} F")
    up = _on_grid(load["g_up"], steps, f"{name} g_up")
    down = _on_grid(load["g_down"], steps, f"{name} g_down")
    if np.any(up < 0) or np.any(down < 0):
        raise ChannelError(f"a {name} conductance is negative")
    return capacitance, up + down, up * vddq


def solve(line, near, far, t_stop, dt=1e-12, aggressors=None, params=None, channel=rlgc.CHANNEL):
    """Voltages at the slice pad (near) and the DRAM pin (far) of one line.

    line is "dq", coupled to its two neighbours, or "dqs", a copy of the same line with no
    neighbours. near and far are the end loads, each {"c": farads, "g_up": siemens to vddq,
    "g_down": siemens to vss}, the conductances as numbers or arrays on grid(t_stop, dt). For "dq",
    aggressors gives the source voltages of the neighbours, {"near": [v1, v2], "far": [v1, v2]},
    behind the lane's 50 ohm and 200 fF at the near end and 48 ohm and 250 fF at the far end; with
    none, both neighbours rest at vddq. params gives vddq; the channel and the pads are the bench's
    and take no res_factor or cap_factor. The run starts from the operating point of the loads at
    t = 0. Returns {"time", "near", "far"}.
    """
    if line not in LINES:
        raise ChannelError(f"line must be one of {', '.join(LINES)}, not {line!r}")
    vddq = _vddq(params)
    time = grid(t_stop, dt)
    steps = time.size
    compiled = network(line, float(dt), channel)

    loads = [_load(near, steps, "near", vddq), _load(far, steps, "far", vddq)]
    if line == "dq":
        if aggressors is None:
            aggressors = {"near": [vddq, vddq], "far": [vddq, vddq]}
        if not isinstance(aggressors, Mapping) or set(aggressors) != {"near", "far"}:
            raise ChannelError('aggressors must be {"near": [v1, v2], "far": [v1, v2]}')
        sources = {}
        for end in ("near", "far"):
            if not isinstance(aggressors[end], (list, tuple)) or len(aggressors[end]) != 2:
                raise ChannelError(f"aggressors at the {end} end must give two source voltages")
            sources[end] = [_on_grid(v, steps, f"aggressor {k + 1} at the {end} end")
                            for k, v in enumerate(aggressors[end])]
        resistance = {"near": AGGRESSOR_NEAR["r"], "far": AGGRESSOR_FAR["r"]}
        pads = {"near": AGGRESSOR_NEAR["c"], "far": AGGRESSOR_FAR["c"]}

        def aggressor(end, k):
            return pads[end], np.full(steps, 1.0 / resistance[end]), sources[end][k] / resistance[end]

        order = [aggressor("near", 0), loads[0], aggressor("near", 1),
                 aggressor("far", 0), loads[1], aggressor("far", 1)]
        victim = (1, 4)
    else:
        if aggressors is not None:
            raise ChannelError("dqs has no neighbours, so it takes no aggressors")
        order = loads
        victim = (0, 1)

    capacitance = np.array([c for c, _, _ in order])
    conductance = np.column_stack([g for _, g, _ in order])
    injected = np.column_stack([i for _, _, i in order])
    volts = compiled.run(capacitance, conductance, injected)
    return {"time": time, "near": volts[:, victim[0]], "far": volts[:, victim[1]]}
