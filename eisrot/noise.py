import numpy as np

from eisrot import measure

F_LOW = 10e3
F_HIGH = 40e6
POINTS_A_DECADE = 200


# TABLES

def _spectrum(f_hz, psd, name):
    """Increasing frequencies and positive PSD of one table."""
    f = measure._vector(f"{name} frequency", f_hz)
    value = measure._vector(f"{name} psd", psd)
    if f.size != value.size:
        raise ValueError(f"{name}: {f.size} frequencies, {value.size} PSD values")
    if f.size < 2:
        raise ValueError(f"{name}: a table needs at least 2 points")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError(f"{name}: frequencies must be positive and increasing")
    if np.any(value <= 0):
        raise ValueError(f"{name}: PSD must be positive")
    return f, value


def log_interpolate(f_hz, psd, at_hz, name="table"):
    """PSD at new frequencies, straight lines on log-log axes; no extrapolation."""
    f, value = _spectrum(f_hz, psd, name)
    at = np.asarray(at_hz, dtype=float)
    if np.any(at < f[0] * (1 - 1e-9)) or np.any(at > f[-1] * (1 + 1e-9)):
        raise ValueError(f"{name}: covers {f[0]:g} to {f[-1]:g} Hz, asked for {at.min():g} to {at.max():g} Hz")
    return np.exp(np.interp(np.log(at), np.log(f), np.log(value)))


def offset_grid(f_low=F_LOW, f_high=F_HIGH):
    if not (np.isfinite(f_low) and np.isfinite(f_high) and 0 < f_low < f_high):
        raise ValueError(f"integration limits must satisfy 0 < f_low < f_high, got {f_low!r}, {f_high!r}")
    decades = np.log10(f_high / f_low)
    return np.logspace(np.log10(f_low), np.log10(f_high), max(int(decades * POINTS_A_DECADE), 2) + 1)


# INTEGRATION

def phase_from_dbc(dbc_per_hz):
    """One-sided phase PSD S_phi (rad^2/Hz) from L(f) in dBc/Hz: S_phi = 2 L."""
    return 2 * 10 ** (np.asarray(dbc_per_hz, dtype=float) / 10)


def integrated_jitter(f_hz, phase_psd, f_carrier_hz, f_low=F_LOW, f_high=F_HIGH):
    """rms jitter (s) of a carrier: sqrt(integral of S_phi from f_low to f_high) / (2 pi f_carrier)."""
    if not (np.isfinite(f_carrier_hz) and f_carrier_hz > 0):
        raise ValueError(f"carrier frequency must be positive, got {f_carrier_hz!r}")
    grid = offset_grid(f_low, f_high)
    psd = log_interpolate(f_hz, phase_psd, grid, "phase noise")
    return float(np.sqrt(np.trapezoid(psd, grid)) / (2 * np.pi * f_carrier_hz))


# SOURCES AND THEIR TRANSFER TO THE OUTPUT

# Each kind's PSD is one-sided; the output is the ring's phase (rad) at f_ref * N.
KINDS = ("ring_phase", "pump_current", "vctrl_voltage")


def output_phase_psd(model, kind, f_hz, psd):
    """Output phase PSD (rad^2/Hz) of one source through the closed loop.

    ring_phase: the free ring's S_phi, through 1/(1 + G).
    pump_current: A^2/Hz into vctrl, through 2 pi N / Icp * G/(1 + G).
    vctrl_voltage: V^2/Hz at vctrl with the loop open, through Kvco/f * 1/(1 + G).
    """
    f = np.asarray(f_hz, dtype=float)
    gain = model.open_loop(f)
    if kind == "ring_phase":
        transfer = 1 / (1 + gain)
    elif kind == "pump_current":
        transfer = 2 * np.pi * model.ratio / model.icp_a * gain / (1 + gain)
    elif kind == "vctrl_voltage":
        transfer = model.kvco_hz_per_v / f / (1 + gain)
    else:
        raise ValueError(f"unknown noise kind {kind!r}, expected one of {KINDS}")
    return np.abs(transfer) ** 2 * np.asarray(psd, dtype=float)


def jitter_by_source(model, sources, f_low=F_LOW, f_high=F_HIGH):
    """{name: rms jitter in s} of each source, and "total", the root sum of squares.

    sources maps a name to (kind, frequencies, PSD); each table must cover f_low to f_high.
    """
    if not sources:
        raise ValueError("no noise sources")
    grid = offset_grid(f_low, f_high)
    carrier = model.f_ref_hz * model.ratio
    jitter = {}
    for name, (kind, f, psd) in sources.items():
        at_output = output_phase_psd(model, kind, grid, log_interpolate(f, psd, grid, name))
        jitter[name] = integrated_jitter(grid, at_output, carrier, f_low, f_high)
    jitter["total"] = float(np.sqrt(sum(value**2 for value in jitter.values())))
    return jitter


# RING PHASE NOISE FROM ITS IMPULSE SENSITIVITY

def impulse_sensitivity(reference_edges, kicked_edges, kick_times, charge_c):
    """(phase of each kick in cycles, timing sensitivity in s/C) from two runs of the ring.

    Both runs are the same ring, one with small charge kicks. The shift of the kicked edges is read
    just before each kick and at the end, so each kick's own shift is the difference of the shifts
    around it. A positive sensitivity moves the edges later.
    """
    reference = measure._increasing("reference_edges", reference_edges)
    kicked = measure._increasing("kicked_edges", kicked_edges)
    kicks = measure._increasing("kick_times", kick_times)
    if not (np.isfinite(charge_c) and charge_c != 0):
        raise ValueError(f"charge must be finite and nonzero, got {charge_c!r}")
    if reference.size != kicked.size:
        raise ValueError(f"{reference.size} reference edges, {kicked.size} kicked edges")
    shift = kicked - reference
    period = np.median(np.diff(reference))
    if np.any(np.abs(shift) > period / 4):
        raise ValueError("kicked edges moved by over a quarter period: kicks too large or runs differ")
    if kicks[0] <= reference[1] or kicks[-1] >= reference[-3]:
        raise ValueError("every kick needs reference edges before and after it")
    # shift settled just before each kick and at the end of the run
    before = [shift[np.searchsorted(reference, time) - 1] for time in kicks]
    settled = np.append(before[1:], shift[-1])
    phases = [((time - reference[np.searchsorted(reference, time) - 1]) / period) % 1 for time in kicks]
    return np.array(phases), (settled - np.array(before)) / charge_c


def ring_timing_psd(f_hz, phases, sensitivity, bias_phases, noise_f_hz, noise_psd, instances,
                    white_hz=None):
    """One-sided PSD (s^2/Hz) of the ring's edge timing from cyclostationary current noise.

    noise_psd[d, j] is device d's current noise (A^2/Hz) into the kicked node over noise_f_hz with
    the ring held at bias_phases[j], all zeros where the device is silent. Its value at white_hz (the table's top by default) is the white
    part and the rest is flicker. White noise adds as the cycle mean of h^2 S. A device's flicker is
    one slow source that the cycle modulates, so it adds as the square of the cycle mean of
    h sqrt(S_flicker); the devices are independent, so those squares add, over instances equal and
    independent nodes:
        S_t(f) = instances sum_d (<h^2 S_d,white> + <h sqrt(S_d,flicker(f))>^2) / (2 pi f)^2
    One amplitude summed over the devices would let an NMOS and a PMOS cancel where h changes sign.
    """
    f = measure._vector("f", f_hz)
    phases = measure._vector("phases", phases)
    sensitivity = measure._vector("sensitivity", sensitivity)
    bias_phases = measure._vector("bias_phases", bias_phases)
    if phases.size != sensitivity.size or phases.size < 4:
        raise ValueError(f"{phases.size} kick phases and {sensitivity.size} sensitivities, need 4 or more each")
    if np.any((phases < 0) | (phases >= 1)) or np.any((bias_phases < 0) | (bias_phases >= 1)):
        raise ValueError("phases must lie in [0, 1) cycles")
    noise_psd = np.asarray(noise_psd, dtype=float)
    if noise_psd.ndim != 3 or noise_psd.shape[0] < 1 or noise_psd.shape[1] != bias_phases.size:
        raise ValueError(f"noise_psd must hold one table a device, each with one row for each of "
                         f"{bias_phases.size} bias phases; got shape {noise_psd.shape}")
    if not instances >= 1:
        raise ValueError(f"instances must be at least 1, got {instances!r}")
    white_hz = noise_f_hz[-1] if white_hz is None else white_hz
    order = np.argsort(phases)
    # h at each bias point, interpolated around the cycle
    h = np.interp(bias_phases, phases[order], sensitivity[order], period=1.0)
    weights = _cycle_weights(bias_phases)
    white_term = 0.0
    flicker_term = np.zeros(f.size)
    at = np.append(f, white_hz)
    for device, table in enumerate(noise_psd):
        # a device silent at a bias point (ngspice gives exact zeros) adds nothing there
        rows = np.array([np.zeros(at.size) if np.all(row == 0)
                         else log_interpolate(noise_f_hz, row, at, f"device {device}, bias point {j}")
                         for j, row in enumerate(table)])
        white = rows[:, -1]
        flicker = np.clip(rows[:, :-1] - white[:, None], 0, None)
        white_term += np.sum(weights * h**2 * white)
        flicker_term += np.sum(weights[:, None] * h[:, None] * np.sqrt(flicker), axis=0) ** 2
    return instances * (white_term + flicker_term) / (2 * np.pi * f) ** 2


def _cycle_weights(bias_phases):
    """Share of the cycle that each bias point stands for (midpoints around the cycle)."""
    order = np.argsort(bias_phases)
    ordered = bias_phases[order]
    if np.any(np.diff(ordered) <= 0):
        raise ValueError("bias phases repeat")
    before = np.roll(ordered, 1) - np.r_[1.0, np.zeros(ordered.size - 1)]
    after = np.roll(ordered, -1) + np.r_[np.zeros(ordered.size - 1), 1.0]
    weights = np.empty_like(ordered)
    weights[order] = (after - before) / 2
    return weights


def timing_to_phase(timing_psd, f_carrier_hz):
    """S_phi = (2 pi f_carrier)^2 S_t."""
    return (2 * np.pi * f_carrier_hz) ** 2 * np.asarray(timing_psd, dtype=float)


# NOISE TABLES FROM NGSPICE

def read_ascii_raw(path):
    """(names, values) of an ngspice ASCII raw file of real vectors; values has one column a vector."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith(("\t", " ")))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (KeyError, ValueError):
        raise ValueError(f"{path}: not an ngspice ASCII raw file") from None
    if fields.get("Flags", "").strip() != "real":
        raise ValueError(f"{path}: only real vectors are read")
    names = [line.split()[1] for line in lines[start:start + count]]
    numbers = []
    for line in lines[values_at:]:
        parts = line.split()
        if parts:
            numbers.append(parts[-1])
    if len(numbers) != count * points:
        raise ValueError(f"{path}: {len(numbers)} values, expected {count} x {points}")
    try:
        values = np.array(numbers, dtype=float).reshape(points, count)
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    return names, values


def device_noise(names, values, prefix="onoise_"):
    """{device: PSD} of each device's total output noise (squared), its parts left out.

    A part carries its device's name and a suffix, such as onoise_r1_thermal beside onoise_r1. The
    devices must add up to onoise_spectrum.
    """
    own = [name for name in names if name.startswith(prefix) and name != prefix + "spectrum"]
    devices = [name for name in dict.fromkeys(own) if not any(name.startswith(other + "_") for other in own)]
    if not devices or prefix + "spectrum" not in names:
        raise ValueError("no device noise or no onoise_spectrum in the table")
    found = {name[len(prefix):]: values[:, names.index(name)] ** 2 for name in devices}
    total = values[:, names.index(prefix + "spectrum")] ** 2
    if not np.allclose(sum(found.values()), total, rtol=0.02):
        raise ValueError("the devices' noise does not add up to onoise_spectrum")
    return found
