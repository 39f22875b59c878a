# ---------------------------------------------------------------------------
# loop.py  Hold-phase loop of the stage as a small network
# ---------------------------------------------------------------------------

import dataclasses
import math

import numpy as np
from scipy.optimize import brentq


class LoopError(RuntimeError):
    pass


TRACE  = 1e-16     # F, added to every node of the step response
FROZEN = 1e5       # rad/s, modes slower than this stand still over a hold phase


@dataclasses.dataclass(frozen=True)
class HoldLoop:
    """Differential half circuit of the hold phase, Cf in feedback and the next stage sampling.

    Every switch is its on-resistance, so each capacitor that a switch feeds forms a pole-zero pair with
    it rather than a pure pole. The input pair's gate-drain capacitance couples the summing node to the
    folding node, whose swing multiplies it. Capacitances are in F, resistances in Ohm, conductances in S.
    """

    gm:         float       # input pair
    g_up:       float       # output to ground, the pfet side where its cascode is not in the network
    g_cascode:  float       # gm + gmb of the nfet cascode
    c_fold:     float       # folding node to ground
    c_out:      float       # output node: CMFB sense, wiring, comparator, switch sides
    r_plate:    float       # plate switch of this stage
    c_plate_f:  float       # Cf's bottom plate, switch sides
    c_plate_s:  float       # Cs's bottom plate, switch sides
    cf:         float
    cs:         float
    cp:         float       # summing node to ground, the input pair's gate-drain capacitance left out
    r_next:     float       # one input switch of the next stage
    c_next:     float       # one capacitor of the next stage
    c_plate_next: float     # one bottom plate of the next stage, switch sides
    r_top_next: float       # top-plate switch of the next stage
    cp_next:    float       # summing node of the next stage
    c_gd:       float = 0.0  # input pair, summing node to folding node
    g_fold:     float = 0.0  # gds of the input pair and the nfet source, folding node to ground
    g_cascode_ds: float = 0.0  # gds of the nfet cascode, output to folding node
    c_ota:      float = 0.0  # the OTA's own output node: the cascode drains
    c_cascode_ds: float = 0.0  # drain charge of the nfet cascode per volt at its source, the channel's share
    g_pcas:     float = 0.0  # gm + gmb of the pfet cascode; zero leaves its source node out and g_up stands alone
    g_pcas_ds:  float = 0.0  # gds of the pfet cascode, output to its source node
    g_top:      float = 0.0  # gds of the pfet source, the cascode's source node to the supply
    c_top:      float = 0.0  # the pfet cascode's source node to ground
    c_pcas_ds:  float = 0.0  # drain charge of the pfet cascode per volt at its source

    NODES = ("out", "cf_plate", "sum", "cs_plate", "next_plates", "next_top", "fold", "ota", "top")
    JOINED = 1e3            # S, the OTA's output pin joined to the output net

    @property
    def nodes(self):
        return self.NODES if self.g_pcas > 0 else self.NODES[:-1]

    def admittance(self, s, closed=False, joined=True):
        """Nodal admittance at one complex frequency or an array of them (the matrices stacked first);
        closed puts the input pair's gm in, joined ties the OTA's pin to the output."""
        s = np.asarray(s, dtype=complex)
        y = np.zeros(s.shape + (len(self.NODES),) * 2, dtype=complex)

        def branch(a, b, value):
            y[..., a, a] += value
            if b is not None:
                y[..., b, b] += value
                y[..., a, b] -= value
                y[..., b, a] -= value

        branch(7, None, self.g_up + s * self.c_ota)
        branch(0, None, s * self.c_out)
        if joined:
            branch(0, 7, self.JOINED)
        branch(0, 1, 1.0 / self.r_plate)
        branch(1, None, s * self.c_plate_f)
        branch(1, 2, s * self.cf)
        branch(2, None, s * self.cp)
        branch(2, 3, s * self.cs)
        branch(3, None, 1.0 / self.r_plate + s * self.c_plate_s)
        branch(0, 4, 2.0 / self.r_next)
        branch(4, None, 2.0 * s * self.c_plate_next)
        branch(4, 5, 2.0 * s * self.c_next)
        branch(5, None, 1.0 / self.r_top_next + s * self.cp_next)
        branch(6, None, self.g_fold + s * self.c_fold)
        branch(6, 2, s * self.c_gd)
        branch(6, 7, self.g_cascode_ds)
        # the cascode's channel current, gm + gmb times its source voltage, from the output into the folding node
        y[..., 6, 6] += self.g_cascode
        y[..., 7, 6] -= self.g_cascode
        # A swing of the folding node moves the cascode's channel charge, and the drain takes its share of it,
        # so the folding node's capacitance does not shunt the whole of its current above the node's pole.
        y[..., 7, 6] += s * self.c_cascode_ds
        if self.g_pcas > 0:
            # the pfet cascode mirrors the nfet one: its channel current, gm + gmb times its source voltage,
            # from its source node into the output
            branch(8, None, self.g_top + s * self.c_top)
            branch(8, 7, self.g_pcas_ds)
            y[..., 8, 8] += self.g_pcas
            y[..., 7, 8] -= self.g_pcas - s * self.c_pcas_ds
        if closed:
            y[..., 6, 2] += self.gm
        count = len(self.nodes)
        return y[..., :count, :count]

    def solve(self, omega, node, closed=False):
        """Node voltages for a unit current into one node, with the input pair's gm in the loop or left out."""
        current = np.zeros(len(self.nodes), dtype=complex)
        current[self.nodes.index(node)] = 1.0
        return np.linalg.solve(self.admittance(1j * omega, closed), current)

    def tian(self, omega):
        """Return ratio at the OTA's output pin, as a voltage and a current injection there measure it.

        With v_a = Za i_a + H v_b on the OTA side and v_b = Zb i_b + K v_a on the load side, the
        return ratio is -(H Zb + K Za)/(Za + Zb).
        """
        z = np.linalg.inv(self.admittance(1j * np.asarray(omega, dtype=float), closed=True, joined=False))
        a, b = self.NODES.index("ota"), self.NODES.index("out")
        z11, z12, z21, z22 = z[..., a, a], z[..., a, b], z[..., b, a], z[..., b, b]
        # voltage injection, v_b - v_a = 1 and i_b = -i_a
        i1 = 1.0 / (z21 - z22 - z11 + z12)
        va1, vb1 = (z11 - z12) * i1, (z21 - z22) * i1
        # unit current into the joined node
        i2 = (z22 - z12) / (z11 - z12 - z21 + z22)
        v2 = z11 * i2 + z12 * (1.0 - i2)
        return return_ratio(va1, vb1, i1, v2, i2)

    def gain(self, omega):
        """Return ratio of the input pair's gm at omega (one or an array): positive and real at DC."""
        omega = np.asarray(omega, dtype=float)
        current = np.zeros(omega.shape + (len(self.nodes),), dtype=complex)
        current[..., self.NODES.index("fold")] = 1.0
        voltages = np.linalg.solve(self.admittance(1j * omega), current[..., None])[..., 0]
        return self.gm * voltages[..., self.NODES.index("sum")]

    def beta(self, omega):
        """|v(sum)/v(out)| with the loop closed, at omega."""
        voltages = self.solve(omega, "out", closed=True)
        return abs(voltages[2] / voltages[0])

    def held_share(self, omega):
        """Share of the output's capacitance in the next stage's bottom plates, which hold the residue before."""
        return 2.0 * (self.c_next + self.c_plate_next) / self.load(omega)

    def step_response(self, times):
        """The output's relative distance from its final value at each time, after a step of the DAC level
        from rest with the loop closed."""
        # The OTA's pin is merged into the output rather than joined to it, and every node gets a trace of
        # capacitance, so that every mode has a finite time constant and the modes stay well apart.
        count, ota = len(self.nodes), self.NODES.index("ota")
        merge = np.delete(np.eye(count), ota, axis=1)
        merge[ota, self.NODES.index("out")] = 1.0
        reduce = lambda s: merge.T @ self.admittance(s, closed=True, joined=False) @ merge
        conductance = reduce(0.0).real
        capacitance = (reduce(1.0) - reduce(0.0)).real + np.eye(count - 1) * TRACE
        source = np.zeros(count - 1)
        source[self.NODES.index("cs_plate")] = 1.0 / self.r_plate
        rates, vectors = np.linalg.eig(-np.linalg.solve(capacitance, conductance))
        weights = np.linalg.solve(vectors, np.linalg.solve(capacitance, source))
        # The summing node holds its charge, which leaves one mode at zero rate that the step does not reach.
        moving = np.abs(rates) > FROZEN
        if np.any(rates[moving].real >= 0):
            raise LoopError("the closed hold loop has a mode that does not decay")
        out = self.NODES.index("out")
        parts = vectors[out, moving] * weights[moving]
        rates = rates[moving]
        final = float((-parts / rates).sum().real)
        modes = np.exp(np.outer(np.asarray(times, dtype=float), rates))
        return (modes @ (parts / rates)).real / final

    def noise_gains(self, frequencies, sources, at="out"):
        """{name: |v/i|² over frequencies (Hz)} of a current between two nodes (None for ground) of each source,
        with the loop closed: one half's own noise per unit of current density. v is the output's (at="out") or
        the held voltage's (at="held"), the next stage's bottom plates less its summing node, which its
        capacitors keep when its switches open."""
        if at not in ("out", "held"):
            raise LoopError(f"no noise voltage {at!r}: out or held")
        y = self.admittance(2j * math.pi * np.asarray(frequencies, dtype=float), closed=True)
        currents = np.zeros((len(self.nodes), len(sources)))
        for column, (a, b) in enumerate(sources.values()):
            for node, sign in ((a, 1.0), (b, -1.0)):
                if node is not None:
                    currents[self.nodes.index(node), column] = sign
        voltages = np.linalg.solve(y, np.broadcast_to(currents, y.shape[:-1] + (len(sources),)))
        if at == "out":
            read = voltages[:, self.nodes.index("out")]
        else:
            read = voltages[:, self.nodes.index("next_plates")] - voltages[:, self.nodes.index("next_top")]
        return {name: np.abs(read[:, column]) ** 2 for column, name in enumerate(sources)}

    def load(self, omega):
        """Capacitance seen at the output with the OTA's gm taken out, at a frequency below every switch pole."""
        voltage = self.solve(omega, "out")[0]
        return (1.0 / voltage).imag / omega


def return_ratio(va1, vb1, i1, v2, i2):
    """Return ratio from a voltage injection (va1, vb1, i1) and a unit current injection (v2, i2) at one break."""
    h = (va1 * i2 - v2 * i1) / (vb1 * i2 - v2 * i1)
    k = (vb1 * (1 - i2) + v2 * i1) / (va1 * (1 - i2) + v2 * i1)
    za = v2 * (1 - h) / i2
    zb = v2 * (1 - k) / (1 - i2)
    return -(h * zb + k * za) / (za + zb)


# ---------------------------------------------------------------------------
# Crossover and phase margin
# ---------------------------------------------------------------------------

POINTS_PER_DECADE = 20


def margin(loop, low=1e2, high=1e12, probe="tian"):
    """(crossover in rad/s, phase margin in degrees) of the loop's return ratio at the OTA's output pin
    (probe "tian") or of the input pair's gm (probe "gm"), phase unwrapped from DC."""
    ratio = loop.tian if probe == "tian" else loop.gain
    omegas = np.logspace(math.log10(low), math.log10(high), int(POINTS_PER_DECADE * math.log10(high / low)) + 1)
    values = np.asarray(ratio(omegas))
    if abs(values[0]) <= 1.0:
        raise LoopError(f"the loop gain is {abs(values[0]):.3g} at {low:g} rad/s, below one")
    phases = np.degrees(np.unwrap(np.angle(values)))
    above = np.nonzero(np.abs(values) < 1.0)[0]
    if not above.size:
        raise LoopError(f"the loop gain is still {abs(values[-1]):.3g} at {high:g} rad/s")
    index = int(above[0])
    crossover = brentq(lambda omega: math.log(abs(ratio(omega))), omegas[index - 1], omegas[index],
                       xtol=1e-9 * omegas[index], rtol=1e-12)
    step = math.log(crossover / omegas[index - 1]) / math.log(omegas[index] / omegas[index - 1])
    reference = phases[index - 1] + step * (phases[index] - phases[index - 1])
    phase = math.degrees(np.angle(ratio(crossover)))
    phase += 360.0 * round((reference - phase) / 360.0)
    return crossover, 180.0 + phase
