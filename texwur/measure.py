import math
import warnings

import numpy as np

BOLTZMANN = 1.380649e-23
SOURCE_OHMS = 50.0
FOLDING_25PCT = math.pi ** 2 / 8


class MeasurementError(ValueError):
    """A record that cannot give the figure asked of it."""


def db20(x):
    return 20.0 * math.log10(x)


# RECORDS

def read_wrdata(path, columns):
    """Read an ngspice wrdata file into (time, [columns...]).

    wrdata writes a time column before every vector, so a file of n vectors
    has 2n columns. Every time column must be the same.
    """
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise MeasurementError(
            f"{path}: expected {2 * columns} columns and several rows, got {data.shape}")
    time = data[:, 0]
    for k in range(1, columns):
        if not np.array_equal(data[:, 2 * k], time):
            raise MeasurementError(f"{path}: time column {k} differs from the first")
    if not np.all(np.diff(time) >= 0) or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: time not monotonic or values not finite")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def _window(time, start, stop):
    if stop <= start:
        raise MeasurementError("empty window")
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise MeasurementError(
            f"window {start:g} to {stop:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")


# SPECTRAL BINS

def complex_bin(time, signal, freq, start, stop):
    """Coherent bin X(f)/N of a record over [start, stop].

    The window must hold a whole number of cycles of every tone in the record.
    A complex tone A*exp(j*2*pi*f*t) reads A, a real cosine of amplitude A
    reads A/2 at +f. The integral follows the simulator's own time steps.
    """
    _window(time, start, stop)
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, np.real(signal)) + 1j * np.interp(grid, time, np.imag(signal))
    kernel = values * np.exp(-2j * math.pi * freq * grid)
    return np.trapezoid(kernel, grid) / (stop - start)


def tone_amplitude(time, signal, freq, start, stop):
    """Amplitude of a real tone, twice the magnitude of its complex bin."""
    if np.iscomplexobj(signal):
        raise MeasurementError("tone_amplitude takes a real record")
    return 2.0 * abs(complex_bin(time, signal, freq, start, stop))


def source_amplitude(time, voltage, current, freq, start, stop, resistance=SOURCE_OHMS):
    """Open-circuit amplitude of a resistive source from its port voltage and the current into the port."""
    return tone_amplitude(time, np.asarray(voltage) + resistance * np.asarray(current), freq, start, stop)


def source_tones(time, voltage, current, tones, amplitude, start, stop, tolerance=0.05):
    """Open-circuit amplitudes of the source's tones, each checked against the deck's amplitude.

    A tone that the deck moved away from the frequency asked for reads near
    zero, so it fails here instead of giving a gain.
    """
    found = [source_amplitude(time, voltage, current, f, start, stop) for f in tones]
    largest = max(found)
    for freq, value in zip(tones, found):
        if value < 0.5 * largest or abs(value - amplitude) > tolerance * amplitude:
            raise MeasurementError(
                f"source tone at {freq:g} Hz reads {value:g} V, the deck asks for {amplitude:g} V")
    return found


def available_dbm(amplitude, resistance=SOURCE_OHMS):
    """Available power of a source of open-circuit amplitude A, A^2 / 8R, in dBm."""
    _finite(amplitude=amplitude)
    if amplitude <= 0:
        raise MeasurementError(f"amplitude {amplitude:g} V has no power")
    return 10 * math.log10(amplitude ** 2 / (8 * resistance) / 1e-3)


# PORT MATCH

def s11_db(time, voltage, current, freq, start, stop, reference=SOURCE_OHMS):
    """Input reflection from port voltage and the current flowing into the port."""
    v = complex_bin(time, voltage, freq, start, stop)
    i = complex_bin(time, current, freq, start, stop)
    if abs(i) == 0:
        raise MeasurementError("no port current at the tone")
    z = v / i
    return db20(abs((z - reference) / (z + reference)))


# SIDEBAND AND REJECTION

def sideband_db(time, baseband_i, baseband_q, f_if, start, stop, floor):
    """Wanted bin of I + jQ at +f_if over its image at -f_if.

    Both bins below floor mean that no tone came through, and the ratio of
    two noise bins would mean nothing. The benches set the floor at the
    source amplitude, a chain gain of 0 dB. A chain that turns the tone the
    wrong way still reads, as a negative sideband.
    """
    if not floor > 0:
        raise MeasurementError("the sideband needs a positive floor")
    z = np.asarray(baseband_i) + 1j * np.asarray(baseband_q)
    wanted = abs(complex_bin(time, z, f_if, start, stop))
    image = abs(complex_bin(time, z, -f_if, start, stop))
    if max(wanted, image) < floor:
        raise MeasurementError(f"both sideband bins lie below the floor {floor:g}: no tone came through")
    if wanted == 0:
        return -math.inf
    if image == 0:
        return math.inf
    return db20(wanted / image)


def image_ratio(wanted, image):
    """I/Q image ratio K2/conj(K1) from the bins of one tone at +f and -f.

    The tone a gives K1*a at +f and K2*conj(a) at -f, so the ratio of the
    image bin to the conjugate of the wanted bin does not depend on the
    tone's phase.
    """
    if wanted == 0:
        raise MeasurementError("no wanted bin for the image ratio")
    return image / np.conj(wanted)


def separate_tones(upper, lower, ratio):
    """Undo the I/Q image between two tones at +f and -f.

    upper and lower are the bins at +f and -f. Each holds its own tone's
    phasor plus the other tone's image, X(+f) = P + r*conj(M) and
    X(-f) = M + r*conj(P). Returns the phasors (P, M).
    """
    det = 1.0 - abs(ratio) ** 2
    if det < 1e-3:
        raise MeasurementError("image ratio too near 1 to separate the tones")
    p = (upper - ratio * np.conj(lower)) / det
    m = (lower - ratio * np.conj(upper)) / det
    return p, m


def rejection(time, baseband_i, baseband_q, f_wanted, f_reject, start, stop,
              amplitude_wanted=1.0, amplitude_upper=1.0, amplitude_lower=1.0):
    """Rejection in dB with the gains it rests on.

    The wanted tone sits at +f_wanted of I + jQ, the out-of-band pair at
    +f_reject and -f_reject. Gains are bin magnitudes over the tones' own
    amplitudes, so tones of unequal amplitude may be used.
    """
    z = np.asarray(baseband_i) + 1j * np.asarray(baseband_q)
    wanted = complex_bin(time, z, f_wanted, start, stop)
    ratio = image_ratio(wanted, complex_bin(time, z, -f_wanted, start, stop))
    upper, lower = separate_tones(complex_bin(time, z, f_reject, start, stop),
                                  complex_bin(time, z, -f_reject, start, stop), ratio)
    gain_wanted = abs(wanted) / amplitude_wanted
    gain_upper = abs(upper) / amplitude_upper
    gain_lower = abs(lower) / amplitude_lower
    worst = max(gain_upper, gain_lower)
    if worst == 0:
        raise MeasurementError("no signal at the rejection tones")
    return {
        "rejection_db": db20(gain_wanted / worst),
        "gain_upper_db": db20(gain_upper) if gain_upper else -math.inf,
        "gain_lower_db": db20(gain_lower) if gain_lower else -math.inf,
        "image_ratio_db": db20(abs(ratio)) if ratio else -math.inf,
    }


# WAKE

def wake_time(time, baseband_i, baseband_q, f_if, enable_time, fit_span=0.5e-6, band_db=1.0, settle_db=0.1):
    """Time from enable until the baseband stays within band_db of its settled value.

    A*exp(jwt) + B*exp(-jwt) + C is fitted to I + jQ over the last fit_span.
    C is taken from the whole record and the image is removed as an I/Q
    error, w = z - r*conj(z) with r = B/conj(A), which holds while the tone
    and its image rise together. |w| is judged against its settled value
    |A|*(1 - |r|^2). The record must hold still over the fitted span: |A|
    fitted on each half of it may differ by no more than settle_db.
    """
    time = np.asarray(time)
    z = np.asarray(baseband_i) + 1j * np.asarray(baseband_q)
    stop = time[-1]
    start = stop - fit_span
    if start <= enable_time:
        raise MeasurementError("record too short to fit a settled span after enable")
    fit = time >= start
    if np.count_nonzero(fit) < 20:
        raise MeasurementError("too few points in the fitted span")
    omega = 2 * math.pi * f_if
    basis = np.column_stack([np.exp(1j * omega * time), np.exp(-1j * omega * time),
                             np.ones_like(time)])
    coefficients, *_ = np.linalg.lstsq(basis[fit], z[fit], rcond=None)
    a, b, c = coefficients
    middle = start + fit_span / 2
    halves = [np.linalg.lstsq(basis[part], z[part], rcond=None)[0][0]
              for part in (fit & (time < middle), fit & (time >= middle))]
    if min(abs(h) for h in halves) == 0:
        raise MeasurementError("no wanted tone in half of the settled span")
    drift = abs(db20(abs(halves[1]) / abs(halves[0])))
    if drift > settle_db:
        raise MeasurementError(f"|A| moves {drift:.2f} dB across the fitted span, so it has not settled")
    if abs(a) == 0:
        raise MeasurementError("no wanted tone in the settled span")
    ratio = image_ratio(a, b)
    if abs(ratio) >= 0.5:
        raise MeasurementError("image too large to remove from the wake record")
    centred = z - c
    envelope = np.abs(centred - ratio * np.conj(centred))
    settled = abs(a) * (1 - abs(ratio) ** 2)
    low = settled * 10 ** (-band_db / 20)
    high = settled * 10 ** (band_db / 20)
    outside = (envelope < low) | (envelope > high)
    after = time >= enable_time
    if np.any(outside & fit):
        raise MeasurementError("the baseband does not settle within the record")
    late = np.nonzero(outside & after)[0]
    if late.size == 0:
        return 0.0
    k = late[-1]
    return _crossing_after(time, envelope, k, low, high) - enable_time


def _crossing_after(time, envelope, k, low, high):
    """Interpolated time at which the envelope re-enters the band after sample k."""
    level = low if envelope[k] < low else high
    t0, t1 = time[k], time[k + 1]
    e0, e1 = envelope[k], envelope[k + 1]
    if e1 == e0:
        return t1
    return t0 + (level - e0) * (t1 - t0) / (e1 - e0)


def crossing_time(time, signal, level, rising=True):
    """First interpolated time at which signal crosses level in the given direction."""
    edges = rising_edges(time, signal, level) if rising else rising_edges(time, -np.asarray(signal), -level)
    if edges.size == 0:
        raise MeasurementError("the signal never crosses the level")
    return edges[0]


# LO PHASES

def rising_edges(time, signal, level):
    """Interpolated times at which signal rises through level."""
    signal = np.asarray(signal)
    below = signal < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def high_intervals(time, signal, level):
    """(rise, fall) pairs of a signal at level, pulses cut by the record's ends dropped."""
    rises = rising_edges(time, signal, level)
    falls = rising_edges(time, -np.asarray(signal), -level)
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            pairs.append((rise, later[0]))
    return pairs


def phase_failures(time, phases, f_lo, vdd, start, min_cycles=100,
                   min_width=0.20, max_width=0.25, turn_on=None):
    """Count LO cycles in which a four-phase set breaks order, overlap or width.

    A cycle runs from one rising edge of phase 0 to the next at vdd/2. It
    fails when phases 1 to 3 do not each rise once, in order, inside it;
    when two phases are above the switch's turn-on level at once, within
    the cycle or against the first pulse of the next one; or when a pulse
    that starts in it is narrower than min_width or wider than max_width of
    the LO period at vdd/2. turn_on defaults to vdd/2. Returns (failures,
    cycles).
    """
    if len(phases) != 4:
        raise MeasurementError("four phases expected")
    time = np.asarray(time)
    period = 1.0 / f_lo
    level = vdd / 2
    turn_on = level if turn_on is None else turn_on
    if not 0 < turn_on < vdd:
        raise MeasurementError(f"turn-on level {turn_on:g} V outside the supply")
    pulses = [[p for p in high_intervals(time, v, level) if p[0] >= start] for v in phases]
    starts = [p[0] for p in pulses[0]]
    cycles = len(starts) - 1
    expected = int((time[-1] - start) * f_lo) - 1
    if cycles < min_cycles or cycles < expected - 1:
        # a stuck or missing phase 0 leaves no cycles to judge, so every expected one fails
        if expected < min_cycles:
            raise MeasurementError(f"record holds {expected} LO cycles, fewer than {min_cycles}")
        return expected, expected
    every = sorted((rise, fall, k) for k, set_ in enumerate(pulses) for rise, fall in set_)

    # pulses at the turn-on level belong to the cycle that holds their middle
    conducting = sorted((rise, fall) for v in phases for rise, fall in high_intervals(time, v, turn_on)
                        if rise >= start - period / 4)
    middles = np.array([(rise + fall) / 2 for rise, fall in conducting])

    failures = 0
    for n in range(cycles):
        begin, end = starts[n], starts[n + 1]
        inside = [p for p in every if begin <= p[0] < end]
        order = [k for _, _, k in inside]
        bad = order != [0, 1, 2, 3]
        for rise, fall, _ in inside:
            width = (fall - rise) / period
            bad |= not (min_width <= width <= max_width)

        held = [conducting[j] for j in np.nonzero((middles >= begin) & (middles < end))[0]]
        latest_fall = -math.inf
        for rise, fall in held:
            bad |= rise < latest_fall
            latest_fall = max(latest_fall, fall)
        following = [conducting[j] for j in np.nonzero(middles >= end)[0]]
        if held and following and following[0][0] < latest_fall:
            bad = True
        failures += bool(bad)
    return failures, cycles


def dead_times(time, phases, level, start, min_pairs):
    """Gaps at level from each phase falling to the next phase rising.

    Phase 3 is followed by phase 0 of the next cycle. Each pulse is paired
    with the first rise of the next phase after its own rise, so an overlap
    gives a negative gap. Returns one array of gaps for each pair (k, k+1).
    """
    if len(phases) != 4:
        raise MeasurementError("four phases expected")
    time = np.asarray(time)
    pulses = [[p for p in high_intervals(time, v, level) if p[0] >= start] for v in phases]
    gaps = []
    for k in range(4):
        rises = np.array([rise for rise, _ in pulses[(k + 1) % 4]])
        pair = []
        for rise, fall in pulses[k]:
            later = rises[rises > rise]
            if later.size:
                pair.append(later[0] - fall)
        if len(pair) < min_pairs:
            raise MeasurementError(
                f"phases {k} and {(k + 1) % 4} give {len(pair)} gaps at {level:g} V, fewer than {min_pairs}")
        gaps.append(np.array(pair))
    return gaps


def least_dead_time(time, phases, level, start, min_pairs=100):
    """Least gap at level between adjacent phases of a four-phase set."""
    return float(min(pair.min() for pair in dead_times(time, phases, level, start, min_pairs)))


def parse_printed(text, source):
    """Every 'name = value' line of a text, which must hold nothing else but blank lines."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        name, sign, value = line.partition("=")
        try:
            if not sign:
                raise ValueError
            values[name.strip()] = float(value)
        except ValueError:
            raise MeasurementError(f"{source}: cannot read the line {line!r}") from None
    return values


def read_printed(path, names):
    """Values that an ngspice 'print ... > file' wrote as 'name = value' lines."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from None
    values = parse_printed(text, path)
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{path}: no value for {', '.join(missing)}")
    result = {name: values[name] for name in names}
    if not all(math.isfinite(v) for v in result.values()):
        raise MeasurementError(f"{path}: a value is not finite")
    return result


# NOISE FIGURE ESTIMATE

T0_KELVIN = 290.0


def source_density(kelvin=T0_KELVIN):
    """One-sided open-circuit noise density of the 50-ohm source, in V^2/Hz."""
    return 4 * BOLTZMANN * kelvin * SOURCE_OHMS


def _finite(**terms):
    for name, value in terms.items():
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"{name} is missing or not finite")


def lna_noise_factor(input_density, temperature_c):
    """LNA noise factor at T0 from the input-referred density of a .noise run.

    The run's input-referred density holds the source resistor's own noise at
    the run's temperature. That is taken out, and the rest is referred to the
    source at T0.
    """
    _finite(input_density=input_density, temperature_c=temperature_c)
    if temperature_c <= -273.15:
        raise MeasurementError(f"temperature {temperature_c} C below absolute zero")
    own = source_density(temperature_c + 273.15)
    if input_density < own * (1 - 1e-6):
        raise MeasurementError("input noise below the source resistor's own")
    return 1 + (input_density - own) / source_density()


def bank_loss(running, held_off):
    """In-band conversion gain with the bank running over the gain with it held off.

    The running bank can only take signal away at f_LO + f_IF, so a ratio above
    one means the two gains were swapped or a run went wrong.
    """
    _finite(running=running, held_off=held_off)
    if running <= 0 or held_off <= 0:
        raise MeasurementError("conversion gains must be positive")
    loss = running / held_off
    if loss > 1:
        raise MeasurementError(f"the running bank gains {db20(loss):.3f} dB over the held-off one")
    return loss


def gain_error_db(model_db, transistor_db):
    """Distance of the model's gain from the transistors', either side."""
    _finite(model_db=model_db, transistor_db=transistor_db)
    return abs(model_db - transistor_db)


def noise_figure(f_lna, bank_loss, post_density, switching_gain, folding=FOLDING_25PCT):
    """Noise figure estimate of the switching chain, single-sideband on I + jQ, and its terms.

    f_lna is the LNA's noise factor at T0 from .noise with the bank held off,
    counting the source in the signal band alone. bank_loss is the in-band
    conversion gain with the bank running over the gain with it held off.
    post_density is the one-sided density (V^2/Hz) that the mixer and
    buffers add on the I output, and as much on Q, from .noise with one
    mixer phase held on. switching_gain is the amplitude of I over the
    source's open-circuit amplitude with the LO running, so the held-on
    noise is referred through the switching gain. folding multiplies the
    LNA's output noise for what the mixer's LO harmonics fold onto the IF.
    """
    _finite(f_lna=f_lna, bank_loss=bank_loss, post_density=post_density,
            switching_gain=switching_gain, folding=folding)
    if f_lna < 1 or not 0 < bank_loss <= 1 or post_density < 0 or switching_gain <= 0 or folding < 1:
        raise MeasurementError("noise terms out of range")
    f_lna_part = f_lna / bank_loss ** 2 * folding
    # S/2 from each of I and Q at +f_IF of I + jQ, against 2 G^2 4kT0R_S from the source's upper sideband
    f_post = post_density / (2 * switching_gain ** 2 * source_density())
    total = f_lna_part + f_post
    return {
        "nf_db": 10 * math.log10(total),
        "f_lna": f_lna,
        "bank_loss_db": db20(bank_loss),
        "folding": folding,
        "f_lna_part": f_lna_part,
        "f_post": f_post,
        "switching_gain_db": db20(switching_gain),
    }
