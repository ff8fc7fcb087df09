"""Model of the ONDRA column amplifier: CDS gain, kick residue, offset, noise and p-well disturbance.

Parameters come from block runs of the amplifier with its bias (model/model_bench.py). Values are
small-signal, in volts, amperes, farads and seconds.

Left out, with sizes from the model bench on the extracted amplifier (figures of that bench):
- The bias lines' answer to the AZ kick. VCP moves 6.7 to 11.2 uV and VBP 1 uV or less up to
  SHR (vcp_kick_uv, vbp_kick_uv).
- The switch's opening itself. The network starts at rest at t_off, where AZH crosses the level at
  which the switch's conductance extrapolates to zero, and the channel charge lands there as one
  impulse. The residue comes out low against the transistors' (residue_mv, read_residue_mv):
  0.119 against 0.138 mV at tt, 0.186 against 0.219 mV at slow_cold and 0.070 against 0.115 mV
  at fast_hot. The last is 0.11 % of gain on a 10 mV read.
- Curvature of the gain over the read beyond 1/A. The open-loop gain is averaged as 1/A over the
  output swing, and the kit's MIM capacitors are linear.
- Forward bias of M1's source junction. With PW at 0 V a large positive swing turns it on, which
  the body-effect equation does not carry, so the disturbance sweep stops at 0.3 V.
- The pixel. The column is a 20 kOhm source with 1.5 pF, so the model's noise is the amplifier's,
  its bias's and that resistor's, 103 uV at fast_hot against 182 uV for the whole channel in the
  noise bench. kT/C on the gate, referred to the column, is printed apart, since CDS removes it.
"""

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23

# disturbance on PW: 30 mV, 1 us period, decaying with 1 us
DISTURBANCE_AMPLITUDE = 30e-3
DISTURBANCE_PERIOD = 1e-6
DISTURBANCE_DECAY = 1e-6

# fixed input-referred error for the largest disturbance, the read-noise limit
DISTURBANCE_ERROR = 300e-6


# capacitors

def mim_capacitance(width_um, length_um, density_ff_um2, edge_bias_um, mult=1):
    """The kit's MIM capacitor: density times the area with both sides widened by the edge bias."""
    if width_um <= 0 or length_um <= 0 or density_ff_um2 <= 0:
        raise ValueError("MIM size and density must be positive")
    return mult * density_ff_um2 * 1e-15 * (width_um + edge_bias_um) * (length_um + edge_bias_um)


# CDS gain

def feedback_factor(cin, cf, cp):
    if cin <= 0 or cf <= 0 or cp < 0:
        raise ValueError(f"capacitances must be positive: cin {cin}, cf {cf}, cp {cp}")
    return cf / (cin + cf + cp)


def cds_gain(cin, cf, cp, open_loop_gain):
    """(Cin / Cf) / (1 + 1 / (A beta)); an infinite A gives Cin / Cf."""
    if not open_loop_gain > 0:
        raise ValueError(f"open-loop gain magnitude must be positive, not {open_loop_gain}")
    loop = open_loop_gain * feedback_factor(cin, cf, cp)
    return (cin / cf) / (1.0 + 1.0 / loop)


def average_gain(levels, gains, start, swing, points=400):
    """Open-loop gain over an output swing from start, averaged as 1/A.

    The gate moves by the integral of dV/A over the swing, so 1/A is the quantity to average.
    """
    levels = np.asarray(levels, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if levels.size < 2 or levels.size != gains.size:
        raise ValueError("need at least two levels, one gain each")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("levels must rise")
    if np.any(gains <= 0):
        raise ValueError("gain magnitudes must be positive")
    end = start + swing
    low, high = min(start, end), max(start, end)
    if low < levels[0] - 1e-3 or high > levels[-1] + 1e-3:
        raise ValueError(f"swing {low:.4f} to {high:.4f} V is outside the runs, {levels[0]:.4f} to {levels[-1]:.4f} V")
    if high - low < 1e-9:
        return float(np.interp(low, levels, gains))
    grid = np.linspace(low, high, points)
    inverse = 1.0 / np.interp(grid, levels, gains)
    return float(1.0 / np.mean(inverse))


# small-signal network of the amplify phase
# Nodes: 0 gate, 1 OUT, 2 column. The column is the pixel follower's resistance and the line's
# capacitance. OUT carries the load and the output conductance, and M1 pulls gm v_gate out of it.
# cp is all of the gate's capacitance other than Cin and Cf, the AZ switch's and PW's included;
# caz and cpw_gate are those two parts again, where AZH and PW drive the gate.

GATE, OUT, COLUMN = 0, 1, 2


@dataclass
class Network:
    gm: float
    gout: float
    cin: float
    cf: float
    cp: float
    cload: float
    ccolumn: float
    rcolumn: float
    caz: float = 0.0
    cpw_gate: float = 0.0

    def matrices(self):
        if self.gm <= 0 or self.gout <= 0 or self.rcolumn <= 0:
            raise ValueError("gm, output conductance and column resistance must be positive")
        for name in ("cin", "cf", "cp", "cload", "ccolumn"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive")
        cgate = self.cp + self.cin + self.cf
        capacitance = np.array([
            [cgate, -self.cf, -self.cin],
            [-self.cf, self.cload + self.cf, 0.0],
            [-self.cin, 0.0, self.ccolumn + self.cin],
        ])
        conductance = np.array([
            [0.0, 0.0, 0.0],
            [self.gm, self.gout, 0.0],
            [0.0, 0.0, 1.0 / self.rcolumn],
        ])
        return capacitance, conductance

    def time_constants(self):
        capacitance, conductance = self.matrices()
        rates = np.linalg.eigvals(-np.linalg.solve(capacitance, conductance))
        return sorted(float(-1.0 / rate.real) for rate in rates if abs(rate) > 1.0)

    def simulate(self, step, currents, charges=None):
        """Node voltages under node currents held over each step, exact for a held current.

        currents has shape (steps, 3) or (steps, 3, cases); charges, of the same shape, are
        put on the nodes at the start of each step. Returns voltages at every step's start.
        """
        capacitance, conductance = self.matrices()
        inverse = np.linalg.inv(capacitance)
        system = -inverse @ conductance
        rates, vectors = np.linalg.eig(system)
        back = np.linalg.inv(vectors)
        growth = np.exp(rates * step)
        held = np.where(np.abs(rates * step) > 1e-12, (growth - 1.0) / np.where(rates == 0, 1.0, rates), step)
        transition = (vectors @ np.diag(growth) @ back).real
        integral = (vectors @ np.diag(held) @ back).real @ inverse
        currents = np.asarray(currents, dtype=float)
        state = np.zeros(currents.shape[1:])
        voltages = np.empty_like(currents)
        for index in range(currents.shape[0]):
            if charges is not None:
                state = state + inverse @ charges[index]
            voltages[index] = state
            state = transition @ state + integral @ currents[index]
        return voltages


# kick residue

def crossing_time(times, values, level):
    """First time a falling waveform crosses level, linearly interpolated."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    below = np.nonzero(values < level)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError(f"waveform does not fall through {level:.3f} V")
    index = below[0]
    fraction = (values[index - 1] - level) / (values[index - 1] - values[index])
    return float(times[index - 1] + fraction * (times[index] - times[index - 1]))


@dataclass
class KickResult:
    charge: float           # channel charge put on the gate at t_off
    out_residue: float      # OUT, SHS less SHR
    column_residue: float   # column, SHR less SHS
    t_off: float


def kick_residue(network, times, azh, switch_off_level, kick, shr, shs, step=0.5e-9):
    """Residue at SHR of the AZ kick, from the switch's opening onwards.

    After t_off, AZH keeps falling and feeds the gate through the switch's overlap (caz), and
    the channel charge lands at t_off. The charge is the one value that makes OUT rise by the
    measured kick at SHR; the residue is what the network still has to do from SHR to SHS.
    """
    t_off = crossing_time(times, azh, switch_off_level)
    if not t_off < shr < shs:
        raise ValueError("the switch must open before SHR, and SHR come before SHS")
    grid = np.arange(t_off, shs + 2 * step, step)
    level = np.interp(grid, times, azh)
    slope = np.diff(level) / step
    feed = np.zeros((grid.size - 1, 3))
    feed[:, GATE] = network.caz * slope
    unit = np.zeros_like(feed)
    unit[0, GATE] = 1e-15

    feed_only = network.simulate(step, feed)
    unit_only = network.simulate(step, np.zeros_like(feed), unit)
    grid = grid[:-1]

    def at(voltages, time, node):
        return float(np.interp(time, grid, voltages[:, node]))

    per_femtocoulomb = at(unit_only, shr, OUT)
    if abs(per_femtocoulomb) < 1e-12:
        raise ValueError("the network does not move OUT with gate charge")
    charge = (kick - at(feed_only, shr, OUT)) / per_femtocoulomb * 1e-15
    voltages = feed_only + unit_only * (charge / 1e-15)
    return KickResult(
        charge=charge,
        out_residue=at(voltages, shs, OUT) - at(voltages, shr, OUT),
        column_residue=at(voltages, shr, COLUMN) - at(voltages, shs, COLUMN),
        t_off=t_off,
    )


def signal_residue(kick, cin, cf):
    """The residue as the CDS output sees it, OUT's part less the column's times Cin/Cf."""
    return kick.out_residue - cin / cf * kick.column_residue


def read_gain(ideal_gain, step, kick):
    """CDS gain that a read of a column step shows, with the kick's residue on top."""
    swing = step + kick.column_residue
    if abs(swing) < 1e-9:
        raise ValueError("read step too small")
    return (ideal_gain * step + kick.out_residue) / swing


def gain_error_pct(model_gains, read_gains):
    """Worst relative difference of the model's gains from the transistor reads, in %."""
    if len(model_gains) != len(read_gains) or not model_gains:
        raise ValueError("need one model gain per read")
    errors = [abs(model / read - 1.0) * 100.0 for model, read in zip(model_gains, read_gains)]
    return max(errors)


def worst_gain(gains, target=4.0):
    """The gain farthest from the target."""
    if not gains:
        raise ValueError("no gains")
    return max(gains, key=lambda gain: abs(gain - target))


# noise

def ktc_noise(capacitance, temperature_c):
    """Rms kT/C on a capacitance, in volts. On the gate node when AZ opens, CDS removes it."""
    if capacitance <= 0:
        raise ValueError("capacitance must be positive")
    return math.sqrt(BOLTZMANN * (temperature_c + 273.15) / capacitance)


def cds_weight(frequency, interval):
    return 4.0 * np.sin(math.pi * np.asarray(frequency) * interval) ** 2


def cds_noise(frequency, density, interval, gain, points=200_000):
    """Input-referred rms of an output noise density (V^2/Hz) after CDS, log-log interpolated."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise and be positive")
    if np.any(~np.isfinite(density)) or np.any(density < 0):
        raise ValueError("noise density must be finite and not negative")
    if gain <= 0:
        raise ValueError("gain must be positive")
    fine = np.geomspace(frequency[0], frequency[-1], points)
    floor = max(float(density.max()) * 1e-30, 1e-60)
    fine_density = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(np.maximum(density, floor))))
    power = np.trapezoid(fine_density * cds_weight(fine, interval), fine)
    return math.sqrt(power) / gain


# p-well path

@dataclass
class BodyEffect:
    """Threshold of M1 against its source-to-body voltage, from gmb/gm at two p-well levels."""
    gamma: float
    surface: float   # 2 phi_F

    @classmethod
    def from_ratios(cls, ratio_biased, ratio_zero, reverse_bias):
        """gmb/gm = gamma / (2 sqrt(2 phi_F + V_SB)), measured at V_SB of reverse_bias and 0."""
        if ratio_biased <= 0 or ratio_zero <= 0:
            raise ValueError("gmb/gm must be positive; a negative one has its sign swapped")
        if reverse_bias <= 0:
            raise ValueError("reverse bias must be positive")
        if ratio_zero <= ratio_biased:
            raise ValueError("gmb/gm must fall with reverse bias")
        surface = reverse_bias / ((ratio_zero / ratio_biased) ** 2 - 1.0)
        return cls(gamma=2.0 * ratio_zero * math.sqrt(surface), surface=surface)

    def threshold_shift(self, source_body, delta):
        """Threshold change when the body rises by delta from a source-to-body voltage."""
        inside = self.surface + source_body - np.asarray(delta, dtype=float)
        if np.any(inside <= 0):
            raise ValueError("p-well swing beyond the body-effect equation")
        return self.gamma * (np.sqrt(inside) - math.sqrt(self.surface + source_body))

    def ratio(self, source_body):
        return self.gamma / (2.0 * math.sqrt(self.surface + source_body))


def disturbance(times, amplitude, period=DISTURBANCE_PERIOD, decay=DISTURBANCE_DECAY):
    """amplitude e^(-t / decay) sin(2 pi t / period) from t = 0, zero before."""
    times = np.asarray(times, dtype=float)
    wave = amplitude * np.exp(-np.maximum(times, 0) / decay) * np.sin(2 * math.pi * times / period)
    return np.where(times >= 0, wave, 0.0)


def pwell_output_gain(gm, gmb, cin, cf, cp):
    """Low-frequency OUT / PW in the amplify phase, (Ctot / Cf) gmb / gm, OUT falling as PW rises."""
    if gm <= 0:
        raise ValueError("gm must be positive")
    if gmb < 0:
        raise ValueError("gmb must not be negative; a negative one has its sign swapped")
    return -((cin + cf + cp) / cf) * gmb / gm


def disturbance_errors(network, body, source_body, cpw_out, shr, shs, gain, amplitudes,
                       step=1e-9, start_step=10e-9, lead=2e-6, linear=False,
                       period=DISTURBANCE_PERIOD, decay=DISTURBANCE_DECAY):
    """Worst input-referred error at SHS of a p-well disturbance, for each amplitude.

    The burst may start anywhere from `lead` before SHR to SHS. The error is the OUT change
    from SHR to SHS over the CDS gain. M1's drain current follows the threshold shift of
    its body (gm times it, or gmb times PW when linear); the gate and OUT also see PW through
    their capacitances to it.
    """
    if not shr < shs:
        raise ValueError("SHR must come before SHS")
    if gain <= 0:
        raise ValueError("gain must be positive")
    starts = np.arange(shr - lead, shs + start_step / 2, start_step)
    grid = np.arange(starts[0], shs + 2 * step, step)
    worst = []
    for amplitude in amplitudes:
        relative = grid[:, None] - starts[None, :]
        level = disturbance(relative, amplitude, period, decay)
        slope = np.diff(level, axis=0) / step
        middle = 0.5 * (level[1:] + level[:-1])
        if linear:
            drain = network.gm * body.ratio(source_body) * middle
        else:
            drain = -network.gm * body.threshold_shift(source_body, middle)
        currents = np.zeros((grid.size - 1, 3, starts.size))
        currents[:, GATE, :] = network.cpw_gate * slope
        currents[:, OUT, :] = cpw_out * slope - drain
        voltages = network.simulate(step, currents)
        times = grid[:-1]
        at_shr = np.array([np.interp(shr, times, voltages[:, OUT, k]) for k in range(starts.size)])
        at_shs = np.array([np.interp(shs, times, voltages[:, OUT, k]) for k in range(starts.size)])
        worst.append(float(np.max(np.abs(at_shs - at_shr))) / gain)
    return worst


def largest_disturbance(error, limit=DISTURBANCE_ERROR, low=1e-5, high=0.3, steps=30):
    """Largest amplitude whose error(amplitude) stays within the limit, by bisection."""
    if error(low) > limit:
        raise ValueError(f"even {low * 1e3} mV of disturbance exceeds the error limit")
    if error(high) <= limit:
        return high
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if error(middle) > limit:
            high = middle
        else:
            low = middle
    return low


def disturbance_growth_pct(largest_biased, largest_zero):
    """Growth of the largest disturbance within the error limit, reverse-biased against PW at 0 V."""
    if largest_biased <= 0 or largest_zero <= 0:
        raise ValueError("largest disturbances must be positive")
    return (largest_biased / largest_zero - 1.0) * 100.0
