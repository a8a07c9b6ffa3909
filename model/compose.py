import numpy as np

from .measure import Curve, MeasureError, harmonics, thd_db, rms_noise, dynamic_range_db

THD_FREQUENCY = 200.0
THD_SWING = 1.0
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
    """L(f) = Gm Zt(f): Gm at mid-supply, and Zt the transfer from a current into GP and GN to OUT under the
    load, measured with the loop open for small signals."""

    def __init__(self, front_end, transfer, vdd):
        self.gm = float(front_end.gm(vdd / 2))
        self.frequency = transfer["frequency"]
        impedance = transfer["impedance"]
        self.magnitude = np.log(np.abs(impedance))
        self.phase = np.unwrap(np.angle(impedance))

    def transfer(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        if np.any(frequency > self.frequency[-1]):
            raise MeasureError(f"the output transfer stops at {self.frequency[-1]:.3g} Hz")
        position = np.log(np.clip(frequency, self.frequency[0], None))
        grid = np.log(self.frequency)
        return np.exp(np.interp(position, grid, self.magnitude) + 1j * np.interp(position, grid, self.phase))

    def __call__(self, frequency):
        return self.gm * self.transfer(frequency)

    def pole(self):
        """Where |Zt| has fallen by 3 dB from its low-frequency value."""
        falling = self.magnitude < self.magnitude[0] - np.log(np.sqrt(2))
        if not falling.any():
            raise MeasureError("the output transfer never falls by 3 dB")
        return float(self.frequency[np.argmax(falling)])

    def drive(self, vout, frequency):
        """Current into GP and GN that the output's motion alone needs: Vout (1 / Zt(f) - 1 / Zt(0))."""
        spectrum = np.fft.rfft(vout)
        bins = np.fft.rfftfreq(len(vout), 1 / (frequency * len(vout)))
        admittance = 1 / self.transfer(bins) - 1 / self.transfer(self.frequency[0])
        return np.fft.irfft(spectrum * admittance, len(vout))


def miller_pole(output_stage, cc, vdd):
    """The one-pole estimate fd = 1 / (2 pi Ro Cc (1 + |A|)), with A = Rt / Ro at mid-supply."""
    ro = output_stage.resistance(vdd)
    gain = output_stage.transfer(vdd / 2) / ro
    return 1 / (2 * np.pi * ro * cc * (1 + abs(gain)))


def sine_response(vdd, front_end, output_stage, loop, iterations=6):
    """One period of a 1 Vpp sine about mid-supply through e(Vin) and the loop at 200 Hz."""
    phase = 2 * np.pi * np.arange(THD_POINTS) / THD_POINTS
    vin = vdd / 2 + THD_SWING / 2 * np.sin(phase)
    vout = vin.copy()
    for _ in range(iterations):
        current = output_stage.needed(vout) + loop.drive(vout, THD_FREQUENCY)
        vout = vin - front_end.offset(vin) - current / front_end.gm(vin)
    return vin, vout


def distortion(vout):
    amplitude = harmonics(vout, 1, THD_HARMONICS)
    return THD_FREQUENCY * np.arange(1, THD_HARMONICS + 1), amplitude, thd_db(vout, 1, THD_HARMONICS)


def output_noise(frequency, input_density, loop):
    """Closed-loop output noise: the front end's input noise times |L / (1 + L)|."""
    gain = loop(frequency)
    return input_density * np.abs(gain / (1 + gain))


def dynamic_range(frequency, density):
    return dynamic_range_db(NOISE_SWING, rms_noise(frequency, density, *NOISE_BAND))
