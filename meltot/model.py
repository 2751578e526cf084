# ==============================================================================
# model.py  Behavioural model of the channel, one function a stage
# ==============================================================================

from dataclasses import dataclass, field

import numpy as np

from meltot import MeasurementError

PIXEL_CHARGE = 160e-15

ONCE = "once"
LYSO = "lyso"
PROFILE_OF_RANGE = {0: ONCE, 1: LYSO}

LYSO_DECAY = 40e-9
LYSO_RISE  = 0.5e-9

# triangle of the benches' pixels fired at once: corners in s
ONCE_CORNERS = (0.0, 10e-12, 50e-12)

# time grids: fine for the timing edge, long for the charge on the integrator
TIMING_STEP   = 2e-12
TIMING_POINTS = 2 ** 17
ENERGY_STEP   = 0.25e-9
ENERGY_POINTS = 2 ** 15
ENERGY_LEAD   = 16e-9


# ------------------------------------------------------------------------------
# SiPM of the benches
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Sipm:
    pixels:     int   = 1000
    diode:      float = 25e-15
    quench:     float = 500e3
    quench_cap: float = 3e-15
    grid:       float = 5e-12


SIPM = Sipm()


def avalanche_spectrum(frequency, charge, profile):
    """Fourier transform of the avalanche current that carries charge from t = 0."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    if profile == LYSO:
        return charge / (LYSO_DECAY - LYSO_RISE) * (
            LYSO_DECAY / (1 + 1j * omega * LYSO_DECAY) - LYSO_RISE / (1 + 1j * omega * LYSO_RISE))
    if profile != ONCE:
        raise ValueError(f"profile must be {ONCE!r} or {LYSO!r}, not {profile!r}")

    # A piecewise-linear pulse f has f'' = sum of slope changes at its corners,
    # so F = -(1/w^2) sum(change e^(-jwt)); at w = 0 F is the charge.
    start, peak_at, end = ONCE_CORNERS
    height = 2 * charge / (end - start)
    changes = [height / (peak_at - start), -height / (peak_at - start) - height / (end - peak_at), height / (end - peak_at)]
    spectrum = np.full(omega.shape, charge, dtype=complex)
    moving = omega > 0
    spectrum[moving] = -sum(change * np.exp(-1j * omega[moving] * corner)
                            for corner, change in zip(ONCE_CORNERS, changes)) / omega[moving] ** 2
    return spectrum


def step_spectrum(frequency, current, length):
    """Fourier transform of a current step of length s from t = 0."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    spectrum = np.full(omega.shape, current * length, dtype=complex)
    moving = omega > 0
    spectrum[moving] = current * (1 - np.exp(-1j * omega[moving] * length)) / (1j * omega[moving])
    return spectrum


def sipm_admittance(frequency, sipm=SIPM):
    """Admittance of the SiPM at its anode, the cathode held: P y_pixel + s C_grid."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    diode = s * sipm.diode
    quench = 1 / sipm.quench + s * sipm.quench_cap
    return sipm.pixels * diode * quench / (diode + quench) + s * sipm.grid


def injected_current(frequency, source, zin, sipm=SIPM):
    """Current into the pin from a source on the anode: i = I / (1 + Zin Y_sipm)."""
    return source / (1 + zin * sipm_admittance(frequency, sipm))


def terminal_current(frequency, avalanche, zin, sipm=SIPM):
    """Current into the pin for an avalanche across the fired pixels.

    i = I y_q / (y_d + y_q) / (1 + Zin (P y_pixel + s C_grid)), with y_d and
    y_q one pixel's diode and quench admittances and y_pixel their series.
    Every pixel is alike, so the number fired drops out.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    diode = s * sipm.diode
    quench = 1 / sipm.quench + s * sipm.quench_cap
    return avalanche * quench / (diode + quench) / (1 + zin * sipm_admittance(frequency, sipm))


# ------------------------------------------------------------------------------
# Input stage
# ------------------------------------------------------------------------------

@dataclass
class InputImpedance:
    """Zin(f) of an AC run. Between its points log |Z| and the phase are taken
    as linear in log f; above the last point the pin is its capacitance alone,
    and below the first the first point holds.
    """

    frequency: np.ndarray
    impedance: np.ndarray

    def __post_init__(self):
        self.frequency = np.asarray(self.frequency, dtype=float)
        self.impedance = np.asarray(self.impedance, dtype=complex)
        if self.frequency.ndim != 1 or self.frequency.shape != self.impedance.shape or self.frequency.size < 2:
            raise MeasurementError("Zin needs two or more frequencies, each with one impedance")
        if not (np.all(np.isfinite(self.frequency)) and np.all(np.isfinite(self.impedance))):
            raise MeasurementError("Zin holds NaN or infinity")
        if np.any(self.impedance == 0):
            raise MeasurementError("Zin is zero at some frequency")
        if np.any(self.frequency <= 0) or np.any(np.diff(self.frequency) <= 0):
            raise MeasurementError("Zin frequencies must be positive and rising")
        if self.impedance[-1].imag >= 0:
            raise MeasurementError(
                f"Zin at {self.frequency[-1]:.3g} Hz is not capacitive ({self.impedance[-1]:.3g} ohm)")

    @property
    def capacitance(self):
        """Capacitance at the pin, from the highest frequency of the run."""
        return -1 / (2 * np.pi * self.frequency[-1] * self.impedance[-1].imag)

    def __call__(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        position = np.log(np.clip(frequency, self.frequency[0], self.frequency[-1]))
        grid = np.log(self.frequency)
        magnitude = np.exp(np.interp(position, grid, np.log(np.abs(self.impedance))))
        phase = np.interp(position, grid, np.unwrap(np.angle(self.impedance)))
        zin = magnitude * np.exp(1j * phase)
        above = frequency > self.frequency[-1]
        zin[above] = 1 / (2j * np.pi * frequency[above] * self.capacitance)
        return zin


def mirror_current(frequency, terminal, zin, capacitance):
    """Share of the pin current that enters the mirror: i_m = i (1 - s C_in Zin)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return terminal * (1 - s * capacitance * zin)


# ------------------------------------------------------------------------------
# Timing path
# ------------------------------------------------------------------------------

@dataclass
class TimingPath:
    """Mirror current to vt: gain in ohm and two poles in Hz."""

    gain:  float
    poles: tuple


def timing_voltage(frequency, mirror, timing):
    """Swing of vt: v = -R i_m / ((1 + s/w1) (1 + s/w2)); negative is down."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    first, second = timing.poles
    return -timing.gain * mirror / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


# ------------------------------------------------------------------------------
# Energy path
# ------------------------------------------------------------------------------

@dataclass
class EnergyPath:
    """One range: copy ratio k, return current I, the copy's DC left while the
    clamp is released I_dc, integrator C, conductance on vint g, offset t0."""

    ratio:       float
    current:     float
    dc_current:  float
    capacitance: float
    conductance: float
    offset:      float

    @property
    def net_current(self):
        return self.current - self.dc_current


def tot_estimate(charge, energy):
    """ToT = k Q / (I - I_dc) + t0, the limit of a short pulse and no conductance."""
    return energy.ratio * charge / energy.net_current + energy.offset


def integrator_depth(step, mirror_charge, energy):
    """Depth u of vint under its baseline at the start of each step and after
    the last, and the depth each step would reach without the clamp.

    While released, C du/dt = k i_m - (I - I_dc) - g u; the clamp holds u at 0
    whenever the copy asks less than I - I_dc. mirror_charge is the charge
    into the mirror in each step.
    """
    if energy.net_current <= 0:
        raise MeasurementError(f"the integrator does not return: I - I_dc = {energy.net_current:.3g} A")
    if energy.capacitance <= 0:
        raise MeasurementError(f"C = {energy.capacitance:.3g} F is not an integrator")
    decay = np.exp(-energy.conductance * step / energy.capacitance)
    drive = (energy.ratio * np.asarray(mirror_charge, dtype=float) - energy.net_current * step) / energy.capacitance
    depth = np.zeros(drive.size + 1)
    unclamped = np.zeros(drive.size + 1)
    level = 0.0
    for index, push in enumerate(drive):
        free = decay * level + push
        level = max(free, 0.0)
        unclamped[index + 1] = free
        depth[index + 1] = level
    return depth, unclamped


def released_time(step, depth, unclamped, energy):
    """Time from the clamp's first release to vint's last return.

    The release is taken at the start of its step and the return is
    interpolated inside its step. A depth left at the end of the list, where
    all the charge has arrived, returns as (C/g) ln(1 + g u / (I - I_dc)).
    """
    released = np.flatnonzero(depth > 0)
    if not released.size:
        return 0.0
    start = (released[0] - 1) * step
    if depth[-1] > 0:
        remaining = depth[-1]
        if energy.conductance * remaining <= -energy.net_current:
            raise MeasurementError(f"vint does not return from {remaining:.3g} V with g = {energy.conductance:.3g} S")
        if energy.conductance != 0:
            tail = energy.capacitance / energy.conductance * np.log1p(energy.conductance * remaining / energy.net_current)
        else:
            tail = remaining * energy.capacitance / energy.net_current
        return (depth.size - 1) * step + tail - start
    last = released[-1]
    share = depth[last] / (depth[last] - unclamped[last + 1])
    return last * step + share * step - start


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def waveform(spectrum, step, points):
    """Time samples of a spectrum given on np.fft.rfftfreq(points, step)."""
    return np.fft.irfft(spectrum, points) / step


# ------------------------------------------------------------------------------
# Channel at one corner
# ------------------------------------------------------------------------------

@dataclass
class Channel:
    """The channel at one corner: Zin, timing path, comparator delays and the
    energy path of each range."""

    zin:        InputImpedance
    timing:     TimingPath
    energy:     dict
    comparator: dict = field(default_factory=dict)
    sipm:       Sipm = SIPM

    def mirror_spectrum(self, frequency, charge, profile):
        zin = self.zin(frequency)
        terminal = terminal_current(frequency, avalanche_spectrum(frequency, charge, profile), zin, self.sipm)
        return mirror_current(frequency, terminal, zin, self.zin.capacitance)

    # timing
    def timing_swing(self, pixels):
        """Time and depth of vt (positive down) for pixels fired at once at t = 0."""
        frequency = np.fft.rfftfreq(TIMING_POINTS, TIMING_STEP)
        mirror = self.mirror_spectrum(frequency, pixels * PIXEL_CHARGE, ONCE)
        depth = -waveform(timing_voltage(frequency, mirror, self.timing), TIMING_STEP, TIMING_POINTS)
        return np.arange(TIMING_POINTS) * TIMING_STEP, depth

    def level(self):
        """Depth of vt at its lowest for 80 fC, the timing threshold."""
        return float(self.timing_swing(0.5)[1].max())

    def delay(self, pixels):
        """t_out after the avalanche, from the comparator's runs on the model's vt."""
        if pixels not in self.comparator:
            raise MeasurementError(f"no comparator run for {pixels:g} pixels (runs: {sorted(self.comparator)})")
        return self.comparator[pixels]

    # energy
    # The energy grid starts ENERGY_LEAD before the charge, so that the ringing
    # of the sampled spectrum ahead of a fast pulse does not wrap round to the
    # end of the grid, where a long ToT is still running.
    def mirror_charge(self, charge, profile):
        """Charge into the mirror in each step of the energy grid."""
        frequency = np.fft.rfftfreq(ENERGY_POINTS, ENERGY_STEP)
        mirror = self.mirror_spectrum(frequency, charge, profile) * np.exp(-2j * np.pi * frequency * ENERGY_LEAD)
        return waveform(mirror, ENERGY_STEP, ENERGY_POINTS) * ENERGY_STEP

    def mirror_charge_of_step(self, current, length):
        """The same for a current step into the anode, as the block runs apply."""
        frequency = np.fft.rfftfreq(ENERGY_POINTS, ENERGY_STEP)
        zin = self.zin(frequency)
        mirror = mirror_current(frequency, injected_current(frequency, step_spectrum(frequency, current, length), zin, self.sipm),
                                zin, self.zin.capacitance) * np.exp(-2j * np.pi * frequency * ENERGY_LEAD)
        return waveform(mirror, ENERGY_STEP, ENERGY_POINTS) * ENERGY_STEP

    def tot(self, charge, selected):
        """ToT of a charge in a range, fired at once (0) or in the LYSO profile
        (1); 0 where the copy never outruns the return current."""
        energy = self.energy[selected]
        depth, unclamped = integrator_depth(ENERGY_STEP, self.mirror_charge(charge, PROFILE_OF_RANGE[selected]), energy)
        released = released_time(ENERGY_STEP, depth, unclamped, energy)
        return released + energy.offset if released > 0 else 0.0
