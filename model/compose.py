import numpy as np

from .measure import Curve, MeasureError, harmonics, thd_db, rms_noise, dynamic_range_db

# sines of the THD figures, high range: figure suffix, swing (Vpp) and frequency (Hz)
THD_SINES = {"": (1.0, 200.0), "_wide": (1.4, 200.0)}
THD_POINTS = 1024
THD_HARMONICS = 10
NOISE_BAND = (10.0, 1000.0)
NOISE_SWING = 1.2


class FrontEnd:
    """Offset and transconductance against input level, from the unloaded loop."""

    def __init__(self, data):
        self.offset = Curve(data["level"], data["offset"])
        self.gm = Curve(data["level"], data["gm"])


class OutputStage:
    """Current into GP and GN that holds OUT at a level, open and under the range's load."""

    def __init__(self, open_data, loaded_data):
        self.open = Curve(open_data["out"], open_data["injected"])
        self.loaded = Curve(loaded_data["out"], loaded_data["injected"])
        self.open_gate = Curve(open_data["out"], open_data["gate"])
        self.loaded_gate = Curve(loaded_data["out"], loaded_data["gate"])
        self.span = (max(self.open.x[0], self.loaded.x[0]), min(self.open.x[-1], self.loaded.x[-1]))

    def needed(self, vout):
        """I_needed(Vout, load): the load's share of the drive current."""
        return self.loaded(vout) - self.open(vout)

    def transfer(self, vout, delta=0.01):
        """Rt = dVout/dI under the load."""
        return 2 * delta / (self.loaded(vout + delta) - self.loaded(vout - delta))

    def resistance(self, vdd):
        """Ro at GP and GN: how far the gate moves per ampere of drive between open and loaded, fitted over
        the levels at least 0.2 V from mid-supply, where the load draws enough current to show it."""
        vout = np.linspace(*self.span, 101)
        vout = vout[np.abs(vout - vdd / 2) > 0.2]
        gate = self.loaded_gate(vout) - self.open_gate(vout)
        current = self.needed(vout)
        return float(np.sum(gate * current) / np.sum(current ** 2))


def unity_gain_error(vin, front_end, output_stage, iterations=4):
    """e(Vin) = offset(Vin) + I_needed(Vout, load) / Gm(Vin), with Vout = Vin - e."""
    error = front_end.offset(vin)
    for _ in range(iterations):
        vout = vin - error
        error = front_end.offset(vin) + output_stage.needed(vout) / front_end.gm(vin)
    return error


class Loop:
    """L(f) = Gm Zt(f) at mid-supply: Gm from the front end, and Zt the output transfer at the level nearest
    mid-supply."""

    def __init__(self, front_end, transfer, vdd):
        self.gm = float(front_end.gm(vdd / 2))
        self.output = transfer
        self.row = int(np.argmin(np.abs(transfer.levels - vdd / 2)))

    def transfer(self, frequency):
        impedance = self.output(frequency)[self.row]
        return impedance if np.ndim(frequency) else impedance[0]

    def __call__(self, frequency):
        return self.gm * self.transfer(frequency)

    def pole(self):
        """Where |Zt| has fallen by 3 dB from its low-frequency value."""
        magnitude = self.output.magnitude[self.row]
        falling = magnitude < magnitude[0] - np.log(np.sqrt(2))
        if not falling.any():
            raise MeasureError("the output transfer never falls by 3 dB")
        return float(self.output.frequency[np.argmax(falling)])


class OutputTransfer:
    """Zt(f, Vout): the transfer from a current into GP and GN to OUT at each of several output levels, since
    the class-AB devices' current, and with it the output pole, moves across the swing."""

    def __init__(self, transfer):
        level = np.asarray(transfer["level"], dtype=float)
        order = np.argsort(level)
        self.levels = level[order]
        if len(level) < 2 or np.any(np.diff(self.levels) <= 0):
            raise MeasureError("the output transfer needs two or more distinct levels")
        self.frequency = transfer["frequency"]
        impedance = np.asarray(transfer["impedance"])[order]
        self.magnitude = np.log(np.abs(impedance))
        self.phase = np.unwrap(np.angle(impedance), axis=1)

    def cover(self, low, high):
        if self.levels[0] > low or self.levels[-1] < high:
            raise MeasureError(f"the output transfer spans {self.levels[0]:.4g} to {self.levels[-1]:.4g} V, "
                               f"short of {low:.4g} to {high:.4g} V")

    def __call__(self, frequency):
        """Zt at each level (rows) and frequency (columns)."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        if np.any(frequency > self.frequency[-1]):
            raise MeasureError(f"the output transfer stops at {self.frequency[-1]:.3g} Hz")
        position = np.log(np.clip(frequency, self.frequency[0], None))
        grid = np.log(self.frequency)
        magnitude = np.array([np.interp(position, grid, row) for row in self.magnitude])
        phase = np.array([np.interp(position, grid, row) for row in self.phase])
        return np.exp(magnitude + 1j * phase)

    def admittance(self, frequency, vout):
        """1 / Zt(f, Vout) - 1 / Zt(0, Vout) for each frequency (rows) at each output level (columns), linear
        between the measured levels."""
        vout = np.asarray(vout, dtype=float)
        if np.any(vout < self.levels[0] - 1e-9) or np.any(vout > self.levels[-1] + 1e-9):
            raise MeasureError(f"an output level lies outside the transfer's {self.levels[0]:.4g} to {self.levels[-1]:.4g} V")
        table = 1 / self(frequency) - 1 / self(self.frequency[0])
        return np.array([np.interp(vout, self.levels, column.real) + 1j * np.interp(vout, self.levels, column.imag)
                         for column in table.T])

    def drive(self, vout, frequency, count=THD_HARMONICS):
        """Current into GP and GN that the output's motion alone needs, with each harmonic of Vout taken
        through the admittance at the level where the output is at that instant."""
        vout = np.asarray(vout, dtype=float)
        spectrum = np.fft.rfft(vout) * 2 / len(vout)
        harmonic = np.arange(1, count + 1)
        admittance = self.admittance(frequency * harmonic, vout)
        rotation = np.exp(2j * np.pi * np.outer(harmonic, np.arange(len(vout))) / len(vout))
        return np.real(np.sum(spectrum[harmonic, None] * admittance * rotation, axis=0))


def miller_pole(output_stage, cc, vdd):
    """The one-pole estimate fd = 1 / (2 pi Ro Cc (1 + |A|)), with A = Rt / Ro at mid-supply."""
    ro = output_stage.resistance(vdd)
    gain = output_stage.transfer(vdd / 2) / ro
    return 1 / (2 * np.pi * ro * cc * (1 + abs(gain)))


def sine_response(vdd, front_end, output_stage, transfer, swing, frequency, iterations=6):
    """One period of a sine of `swing` peak to peak about mid-supply through e(Vin), with the drive that the
    output's level and motion need at each instant."""
    phase = 2 * np.pi * np.arange(THD_POINTS) / THD_POINTS
    vin = vdd / 2 + swing / 2 * np.sin(phase)
    vout = vin.copy()
    for _ in range(iterations):
        current = output_stage.needed(vout) + transfer.drive(vout, frequency)
        vout = vin - front_end.offset(vin) - current / front_end.gm(vin)
    return vin, vout


def distortion(vout, frequency):
    amplitude = harmonics(vout, 1, THD_HARMONICS)
    return frequency * np.arange(1, THD_HARMONICS + 1), amplitude, thd_db(vout, 1, THD_HARMONICS)


def input_noise(input_density, gm, summing_current):
    """The input stage's own input noise, and the summing stage's noise current referred to the input
    through the input stage's Gm, added in power."""
    return np.sqrt(np.asarray(input_density) ** 2 + (np.asarray(summing_current) / np.asarray(gm)) ** 2)


def output_noise(frequency, input_density, loop):
    """Closed-loop output noise: the input noise times |L / (1 + L)|."""
    gain = loop(frequency)
    return input_density * np.abs(gain / (1 + gain))


def dynamic_range(frequency, density):
    return dynamic_range_db(NOISE_SWING, rms_noise(frequency, density, *NOISE_BAND))
