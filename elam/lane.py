from pathlib import Path

import numpy as np

from elam import measure, prbs, spice
from model import slicer

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "lane.sp"

UI = 0.5e-9
WORD = 8 * UI
SYMBOLS = 127
EDGE = 40e-12
SOURCE_OHMS = 200

# transmit word timing, from the serializer bench: the word clock's first rising
# edge after reset, and the delay after it at which the bench changes the inputs
RESET_RELEASE = 2.2e-9
FIRST_WORD_EDGE = 3.5e-9
LAUNCH_AFTER_EDGE = 1.2e-9
SERIAL_ORDER = [0, 1, 2, 3, 4, 5, 6, 7]

START_UP = 30e-9
CAPTURE_MARGIN = 2e-9
NEIGHBOUR_SEEDS = (0x35, 0x5A)
TAP_BITS = 4
SLICERS = ("a0", "a1", "a2", "b0", "b1", "b2")
RECEIVED = [f"{phase}{kind}{k}" for phase in "ab" for kind in "ml" for k in range(4)]


def pwl(events, low, high):
    """PWL text for a bit stream given as (time, bit) changes, with real edges."""
    points = [(0.0, low if events[0][1] == 0 else high)]
    level = points[0][1]
    for instant, bit in events:
        target = high if bit else low
        if target != level:
            points.append((instant, level))
            points.append((instant + EDGE, target))
            level = target
    body = " ".join(f"{t * 1e9:.4f}n {v:.4f}" for t, v in points)
    return f"pwl({body})"


def bit_source(name, node, events, high):
    return [
        f"v{name} {name}_src 0 {pwl(events, 0.0, high)}",
        f"r{name} {name}_src {node} {SOURCE_OHMS}",
    ]


def transmit_symbols(count):
    bits = prbs.prbs7(2 * count)
    return prbs.pam4_symbols(bits)


def data_stimulus(symbols, vddtx):
    """The sixteen serializer inputs, one word of eight symbols every 4 ns."""
    lines = []
    words = len(symbols) // 8
    for position in range(8):
        index = SERIAL_ORDER[position]
        for kind, shift in (("m", 1), ("l", 0)):
            events = []
            for word in range(words):
                symbol = symbols[8 * word + position]
                events.append((FIRST_WORD_EDGE + LAUNCH_AFTER_EDGE + word * WORD, (symbol >> shift) & 1))
            lines += bit_source(f"{kind}{index}", f"{kind}{index}", events, vddtx)
    return lines


def neighbour_start(first_edge):
    """The neighbours' first source change, which crosses half-way with the victim's first
    serializer edge, so that the three drivers switch together as in a slice."""
    return first_edge - EDGE / 2


def neighbour_stimulus(count, vddtx, first_edge):
    lines = []
    start = neighbour_start(first_edge)
    for name, seed in zip(("na", "nb"), NEIGHBOUR_SEEDS):
        symbols = prbs.pam4_symbols(prbs.prbs7(2 * count, seed=seed))
        for kind, shift in (("msb", 1), ("lsb", 0)):
            events = [(start + k * UI, (level >> shift) & 1) for k, level in enumerate(symbols)]
            lines += bit_source(f"{name}{kind}", f"{name}_{kind}", events, vddtx)
    return lines


def threshold_codes(thresholds, threshold_map):
    """DAC codes for each phase's three thresholds, and the thresholds that those codes give."""
    codes = {}
    placed = {}
    for phase, values in thresholds.items():
        for k, threshold in enumerate(values):
            code = threshold_map.code_for(threshold)
            codes[f"{phase}{k}"] = code
            placed[f"{phase}{k}"] = threshold_map(code)
    return codes, placed


def clock_tap(taps, centre_ps):
    """Forwarded-clock delay tap that moves the clock edges onto the eye centre.

    centre_ps is where the data eye is centred, against the slicer clock edges
    with the delay line at tap 0. The tap whose added delay is nearest to it,
    modulo one unit interval, is taken: with half-rate clocks a whole unit
    interval only swaps phases A and B.
    """
    period = UI * 1e12
    needed = centre_ps % period
    added = np.asarray(taps) - taps[0]
    distance = np.abs((added - needed + period / 2) % period - period / 2)
    return int(np.argmin(distance)), float(needed)


def eye_centre_ps(shifts_ps, opening):
    """Centre of the eye nearest the clock edge, or where it comes closest to opening."""
    opening = np.asarray(opening)
    if np.any(opening > 0) and not np.all(opening > 0):
        return -measure.sampling_offset_ps(np.asarray(shifts_ps) * 1e-12, opening, 0.0)
    return float(shifts_ps[int(np.argmax(opening))])


def code_bits(code):
    value = code & 0xFF
    return [(value >> bit) & 1 for bit in range(8)]


def clock_instance(tap):
    selects = ["vddtx_clk" if (tap >> bit) & 1 else "0" for bit in range(TAP_BITS)]
    return [f"xtxclk ck90 rstb_tx {' '.join(selects)} txclkp txclkn vddtx_clk 0 tx_clock"]


def lane_instance(codes):
    ports = ["ctlep", "ctlen", "cka", "ckb", "dcka", "dckb", "ck2", "ck4"]
    for name in SLICERS:
        ports += ["vdd_rx" if bit else "0" for bit in code_bits(codes[name])]
    ports += RECEIVED + ["vdd_rx", "0"]
    lines = ["xlane " + ports[0]]
    for start in range(1, len(ports), 12):
        lines.append("+ " + " ".join(ports[start:start + 12]))
    lines[-1] += " rx_lane"
    return lines


def block_data(folder):
    """The clock delay line's tap delays from the blocks run at this corner."""
    taps = measure.read_table(folder / "blocks" / "clk_delay" / "clk_delay_taps.txt", 2)[:, 1]
    if len(taps) != 2 ** TAP_BITS:
        raise spice.SimulationError(f"clk_delay: {len(taps)} tap delays, {2 ** TAP_BITS} expected")
    return {"clock_taps_ps": taps}


COLUMNS = [
    "ctlep", "ctlen", "cka", "ckb", "ck4", "vdd_rx", "vdd_rxclk",
    *RECEIVED,
    "i_vtxd", "i_vtxc", "i_vrxd", "i_vrxc", "txpad", "rxpad", "vref",
]


def read_wave(path, slicers=None):
    data = measure.read_table(path, 1 + len(COLUMNS))
    wave = {name: data[:, 1 + k] for k, name in enumerate(COLUMNS)}
    wave["time"] = data[:, 0]
    if slicers is not None:
        decisions = measure.read_table(slicers, 1 + len(SLICERS))
        if len(decisions) != len(data) or not np.allclose(decisions[:, 0], data[:, 0]):
            raise spice.SimulationError(f"{slicers}: its time points differ from {path}")
        wave.update({f"q{name}": decisions[:, 1 + k] for k, name in enumerate(SLICERS)})
    return wave


def clock_edges(wave, vdd):
    """Rising crossings of both phases' clocks at the slicer pins, with their phases, in time order."""
    edges = []
    for phase in "ab":
        for instant in measure.crossings(wave["time"], wave[f"ck{phase}"], vdd / 2, rising=True):
            edges.append((instant, phase))
    edges.sort()
    return edges


def sampling_instants(wave, vdd, aperture_ps):
    """Each phase's clock crossings plus one aperture delay for every slicer, merged in time order."""
    return [(instant + aperture_ps * 1e-12, phase) for instant, phase in clock_edges(wave, vdd)]


def slicer_instants(crossings, phases, apertures_ps, k):
    """Instants at which slicers a_k and b_k decide, each at its own aperture after its phase's crossing."""
    return np.array([crossing + apertures_ps[f"{phase}{k}"] * 1e-12 for crossing, phase in zip(crossings, phases)])


def align_levels(samples, symbols):
    """Sent level of each sample: the offset into the sent stream that best fits the samples."""
    levels = np.array(symbols, dtype=float)
    best = None
    for offset in range(len(symbols) - len(samples) + 1):
        window = levels[offset:offset + len(samples)]
        fit = np.corrcoef(window, samples)[0, 1]
        if best is None or fit > best[0]:
            best = (fit, offset)
    fit, offset = best
    if fit < 0.5:
        raise spice.SimulationError(f"lane: the slicer-input samples fit no offset of the sent stream (best {fit:.2f})")
    return [symbols[offset + k] for k in range(len(samples))], offset


def received_symbols(wave, vdd):
    """Symbols of the 16-bit words captured on the receive word clock, A0 B0 A1 B1 ... oldest first."""
    time = wave["time"]
    captures = measure.crossings(time, wave["ck4"], vdd / 2, rising=True)
    symbols = []
    stamps = []
    for instant in captures:
        bits = {name: measure.sample(time, wave[name], [instant])[0] > vdd / 2 for name in RECEIVED}
        for k in range(4):
            for phase in "ab":
                symbols.append(2 * bits[f"{phase}m{k}"] + bits[f"{phase}l{k}"])
        stamps.append(instant)
    return symbols, stamps


SWEEP_PS = np.arange(-500, 501, 5)
# Nodes behind off switches and the ESD diodes leave the whole lane's operating point
# nearly singular, and a 1e12 ohm shunt on every node, which carries picoamps, lets it
# converge at the slow corners. At typical and fast the transmit clock pad's ESD diode
# stalls it, and a gmin of 1e-10 S, 100 pA at a volt, lets it through there.
OPERATING_POINT_OPTIONS = (".options rshunt=1e12", ".options rshunt=1e12 gmin=1e-10", "")
OPERATING_POINT_FAILED = "The operating point could not be simulated successfully"
PHASE_SYMBOLS = SYMBOLS + 2
# The lane runs met latencies of 6 to 9 symbols, which the word clock's phase against the
# start-up can move by up to a word. Any search beyond 9 needs the 18 words after start-up,
# and those hold the pattern and 17 symbols more, so the search runs to 17 at no cost. A best
# latency on the last one searched fails the run, because the true one may then lie past the
# tail.
MAX_LATENCY = 17
CLOCK_SHARE = 1 / 16

# transient step limit and options of the lane deck, and of the reference run that
# judges them: a quarter of the deck's step limit, a tenth of its relative tolerance
# and a seventh of its default truncation-error tolerance
DECK_STEP = 20e-12
REFERENCE_STEP = 5e-12
REFERENCE_OPTIONS = ("reltol=1e-4", "trtol=1")
REFERENCE_CPU_LIMIT = 30000


SLICER_NODES = [f"xlane.t{name}" for name in SLICERS]


def receiver_lines(codes):
    """The receiver back end with its slicer codes, and the slicers' outputs saved."""
    return lane_instance(codes) + [".csparam slicers=1", ".save " + " ".join(f"v({node})" for node in SLICER_NODES)]


def back_end_loads():
    """Input loads of the receiver back end, for the phase run that leaves it out."""
    lines = [".csparam slicers=0",
        "xloadp ctlep 0 cparasitic c=60f",
        "xloadn ctlen 0 cparasitic c=60f",
        "xloada cka 0 cparasitic c=85f",
        "xloadb ckb 0 cparasitic c=85f",
    ]
    lines += [f"rtie_{name} {name} 0 1k" for name in RECEIVED]
    return lines


def transient_settings(reference=False, options=()):
    """Step limit, .options text and CPU limit of a lane run: the deck's own, the reference's, or trial options."""
    if reference:
        return REFERENCE_STEP, ".options " + " ".join(REFERENCE_OPTIONS + tuple(options)), REFERENCE_CPU_LIMIT
    return DECK_STEP, (".options " + " ".join(options)) if options else "", None


def simulate(run_dir, settings, overrides, symbols, stop, receiver, tap, first_edge, transient=None):
    vddtx = settings["vddtx"]
    step, solver, cpu_limit = transient or transient_settings()
    stimulus = [f".param rx_reset_release={RESET_RELEASE * 1e9:.3f}n", f".csparam stop_time={stop:.4e}",
                f".csparam max_step={step:.4e}"]
    stimulus += data_stimulus(symbols, vddtx)
    stimulus += neighbour_stimulus(len(symbols), vddtx, first_edge)
    stimulus += receiver
    stimulus += clock_instance(tap)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "lane_stimulus.spice").write_text("\n".join(stimulus) + "\n")
    usage = {}
    printed = {}
    for attempt, options in enumerate(OPERATING_POINT_OPTIONS):
        try:
            extra = "\n".join(line for line in (solver, options) if line)
            printed = spice.run(DECK, run_dir, corner=settings["corner"], params=overrides or None, extra=extra,
                                usage=usage, cpu_limit=cpu_limit)
            break
        except spice.SimulationError:
            failed = OPERATING_POINT_FAILED in (run_dir / "lane.log").read_text()
            if not failed or attempt == len(OPERATING_POINT_OPTIONS) - 1:
                raise
    slicers = run_dir / "lane_slicers.txt" if any(line.startswith("xlane ") for line in receiver) else None
    if "lane_points" not in printed:
        raise spice.SimulationError(f"{run_dir / 'lane.log'}: no lane_points line")
    return read_wave(run_dir / "lane_wave.txt", slicers), usage["cpu_s"], float(attempt), printed["lane_points"]


def landing_thresholds(added_ps, centre_ps, thresholds_at):
    """Each phase's thresholds where its clock edges land once the tap adds added_ps.

    The scan's edges move by the added delay, taken modulo a unit interval next to
    the eye centre. Every whole unit interval dropped hands one phase's edges to
    the other, so an odd count swaps the phases' thresholds.
    """
    period = UI * 1e12
    intervals = round((added_ps - centre_ps) / period)
    found = thresholds_at(added_ps - intervals * period)
    if intervals % 2:
        found = {"a": found["b"], "b": found["a"]}
    return found


def placed_thresholds(time, differential, crossings, phases, levels, threshold_map, aperture_map):
    """Each phase's three thresholds, each on the code that places it at the eye centre seen at that code's aperture."""
    phases = np.asarray(phases)

    def centre(phase, k, code):
        chosen = phases == phase
        instants = crossings[chosen] + aperture_map(code) * 1e-12
        return measure.eye_centres(measure.sample(time, differential, instants), levels[chosen])[k]

    return {
        phase: [threshold_map(slicer.settle_code(lambda code: centre(phase, k, code), threshold_map)) for k in range(3)]
        for phase in "ab"
    }


def sampling_phase(folder, settings, overrides, symbols, threshold_map, aperture_map, first_edge):
    """Eye centre against the sampling instants, from a short run without the receiver back end.

    This stands in for the phase search of training: the back end is replaced by
    its input loads, the clock delay sits at tap 0, and the eye is scanned over
    one unit interval either side of the clock crossings plus the aperture at
    code 0. The thresholds found at a shift are those of each slicer at its own
    aperture for the code that places it.
    """
    stop = START_UP + PHASE_SYMBOLS * UI + CAPTURE_MARGIN
    wave, cpu, _, _ = simulate(folder / "phase", settings, overrides, symbols, stop, back_end_loads(), 0, first_edge)
    time = wave["time"]
    differential = (wave["ctlep"] - wave["ctlen"]) * 1e3
    edges = [edge for edge in clock_edges(wave, settings["vdd"]) if edge[0] >= START_UP]
    edges = edges[:PHASE_SYMBOLS - 2]
    crossings = np.array([instant for instant, _ in edges])
    phases = np.array([phase for _, phase in edges])
    middle = crossings + aperture_map(0) * 1e-12
    opening = []
    for shift in SWEEP_PS:
        samples = measure.sample(time, differential, middle + shift * 1e-12)
        levels, _ = align_levels(samples, symbols)
        opening.append(min(measure.inner_eyes(samples, levels)))
    centre = eye_centre_ps(SWEEP_PS, opening)

    def thresholds_at(shift_ps):
        levels = np.array(align_levels(measure.sample(time, differential, middle + shift_ps * 1e-12), symbols)[0])
        return placed_thresholds(time, differential, crossings + shift_ps * 1e-12, phases, levels, threshold_map, aperture_map)

    return centre, max(opening), thresholds_at, cpu


def scan_settings(folder, settings, overrides, symbols, figures):
    """Tap and thresholds from the eye scan of the phase run, the stand-in for training."""
    centre, best_eye, thresholds_at, cpu = sampling_phase(
        folder, settings, overrides, symbols, slicer.threshold_map(figures), slicer.aperture_map(figures),
        figures["serializer_first_edge_ns"] * 1e-9)
    taps = figures["clock_taps_ps"]
    tap, needed = clock_tap(taps, centre)
    thresholds = landing_thresholds(taps[tap] - taps[0], centre, thresholds_at)
    return {"tap": tap, "thresholds": thresholds, "cpu": cpu, "figures": {
        "clock_delay_needed_ps": needed, "phase_scan_eye_mv": best_eye}}


def stop_time():
    """End of a lane run: start-up, then the words that hold the pattern and the latency searched.

    The first word captured after start-up comes less than a word later, which the capture
    margin and the rounding up to whole words cover.
    """
    return START_UP + np.ceil((SYMBOLS + MAX_LATENCY) / 8) * WORD + CAPTURE_MARGIN


def symbol_latency(levels, received):
    """Latency with the fewest symbol errors, as (latency, errors, compared), searched up to MAX_LATENCY."""
    latency, errors, compared = measure.compare_symbols(levels, received, MAX_LATENCY)
    if latency == MAX_LATENCY:
        raise spice.SimulationError(f"lane: the best latency is {latency} symbols, the last one searched, "
                                    f"so the pattern may lie past the tail")
    return latency, errors, compared


def run_lane(settings, figures, folder, overrides, choose=scan_settings, transient=None):
    """One transistor lane run with the tap and codes that choose() gives, with the deck's transient settings
    unless others are given (see transient_settings)."""
    figures = {**figures, **block_data(folder)}
    threshold_map = slicer.threshold_map(figures)
    aperture_map = slicer.aperture_map(figures)
    vdd, vddtx = settings["vdd"], settings["vddtx"]
    stop = stop_time()
    words = int(np.ceil((stop - FIRST_WORD_EDGE) / WORD)) + 1
    symbols = transmit_symbols(8 * words)
    chosen = choose(folder, settings, overrides, symbols, figures)
    tap = chosen["tap"]
    if "codes" in chosen:
        codes = dict(chosen["codes"])
        thresholds = {name: threshold_map(code) for name, code in codes.items()}
    else:
        codes, thresholds = threshold_codes(chosen["thresholds"], threshold_map)
    apertures = {name: aperture_map(code) for name, code in codes.items()}

    wave, cpu, attempt, points = simulate(folder / "lane", settings, overrides, symbols, stop, receiver_lines(codes), tap,
                                  figures["serializer_first_edge_ns"] * 1e-9, transient)
    result = analyse(wave, symbols, thresholds, vdd, vddtx, apertures)
    result.update({f"code_{name}": float(code) for name, code in codes.items()})
    result.update({f"slicer_aperture_{name}_ps": apertures[name] for name in SLICERS})
    result.update(chosen.get("figures", {}))
    result["clock_tap"] = float(tap)
    result["operating_point_attempt"] = attempt
    result["lane_cpu_s"] = cpu + chosen.get("cpu", 0.0)
    result["lane_transient_cpu_s"] = cpu
    result["lane_points"] = points
    result["bits_simulated"] = float(2 * int((stop - FIRST_WORD_EDGE - LAUNCH_AFTER_EDGE) / UI))
    return result


def slicer_decisions(wave, instants, phases, name):
    """One slicer's decisions, read from its output latch half a period after each of its phase's instants.

    The SR latch holds a decision from its clock-to-output delay until the next
    decision a period later, so half a period after the sampling instant it is settled.
    """
    phase = name[0]
    chosen = [k for k, value in enumerate(phases) if value == phase]
    reading = measure.sample(wave["time"], wave[f"q{name}"], instants[chosen] + UI)
    return chosen, (reading > wave["vdd_rx"].mean() / 2).astype(int)


def decision_figures(name, samples, levels, decided, threshold):
    """One slicer's saved decisions against the level sent and against its placed threshold.

    The bracket is the highest input read low and the lowest read high, less
    the placed threshold. Its ends are printed where they exist, and
    threshold_bracket_bounded is 1 only when a threshold between them would
    agree with every decision.
    """
    k = int(name[1])
    samples, levels, decided = (np.asarray(values) for values in (samples, levels, decided))
    expected = (levels > k).astype(int)
    placed = (samples > threshold).astype(int)
    result = {
        f"slicer_errors_{name}": float(np.count_nonzero(decided != expected)),
        f"slicer_disagreements_{name}": float(np.count_nonzero(decided != placed)),
    }
    low, high = measure.decision_bracket(samples, decided)
    if low is not None:
        result[f"threshold_bracket_low_{name}_mv"] = low - threshold
    if high is not None:
        result[f"threshold_bracket_high_{name}_mv"] = high - threshold
    result[f"threshold_bracket_bounded_{name}"] = float(low is not None and high is not None and low < high)
    return result


def sampling_edges(wave, vdd, source):
    """Instants and phases of the first SYMBOLS slicer clock edges after start-up."""
    edges = [(instant, phase) for instant, phase in clock_edges(wave, vdd) if instant >= START_UP]
    if len(edges) < SYMBOLS:
        raise spice.SimulationError(f"{source}: {len(edges)} sampling edges after start-up, {SYMBOLS} needed")
    edges = edges[:SYMBOLS]
    return np.array([instant for instant, _ in edges]), [phase for _, phase in edges]


def analyse(wave, symbols, thresholds, vdd, vddtx, apertures_ps):
    """Eyes, thresholds and decisions of a lane run, each slicer read at its clock crossing plus its own aperture."""
    time = wave["time"]
    differential = (wave["ctlep"] - wave["ctlen"]) * 1e3
    crossings, phases = sampling_edges(wave, vdd, "lane")
    if any(phases[k] == phases[k + 1] for k in range(len(phases) - 1)):
        raise spice.SimulationError("lane: the phase A and B clock edges do not alternate")

    # eye k is read at slicers a_k and b_k, and the middle ones align the levels
    instants = [slicer_instants(crossings, phases, apertures_ps, k) for k in range(3)]
    samples = [measure.sample(time, differential, values) for values in instants]
    levels, offset = align_levels(samples[1], symbols)
    eyes = [measure.inner_eyes(samples[k], levels)[k] for k in range(3)]
    result = {"inner_eye_mv": float(min(eyes))}
    for k, eye in enumerate(eyes):
        result[f"inner_eye_{k}_mv"] = float(eye)

    opening = []
    for shift in SWEEP_PS:
        shifted = [measure.sample(time, differential, values + shift * 1e-12) for values in instants]
        opening.append(min(measure.inner_eyes(shifted[k], levels)[k] for k in range(3)))
    result["sampling_offset_ps"] = -eye_centre_ps(SWEEP_PS, opening)

    levels = np.array(levels)
    for phase in "ab":
        chosen = [index for index, value in enumerate(phases) if value == phase]
        for k in range(3):
            name = f"{phase}{k}"
            centre = measure.eye_centres(samples[k][chosen], levels[chosen])[k]
            result[f"threshold_error_{name}_mv"] = thresholds[name] - float(centre)
            if f"q{name}" not in wave:
                continue
            _, decided = slicer_decisions(wave, instants[k], phases, name)
            result.update(decision_figures(name, samples[k][chosen], levels[chosen], decided, thresholds[name]))

    # the line at the receive pad and vref at the same instants, less the ctle's delay
    result["vref_lane_mv"] = float(np.mean(measure.sample(time, wave["vref"], instants[1]))) * 1e3
    received, stamps = received_symbols(wave, vdd)
    first = int(np.searchsorted(stamps, START_UP))
    latency, errors, compared = symbol_latency(levels, received[8 * first:])
    result.update({"symbol_errors": float(errors), "symbols_compared": float(compared), "latency_symbols": float(latency)})

    start, stop = instants[1][0], instants[1][0] + SYMBOLS * UI
    supplies = [
        (vddtx, -wave["i_vtxd"]),
        (wave["vdd_rx"], -wave["i_vrxd"]),
        (vddtx, -wave["i_vtxc"] * CLOCK_SHARE),
        (wave["vdd_rxclk"], -wave["i_vrxc"] * CLOCK_SHARE),
    ]
    energy = measure.energy_pj_per_bit(time, supplies, start, stop, 2 * SYMBOLS)
    if energy <= 0:
        raise spice.SimulationError(f"lane: supply energy {energy:.3g} pJ/bit is not positive")
    result["energy_pj_per_bit"] = energy
    return result


# figures of a lane run that a trial setting must hold against the reference run
COMPARED_EYES = ("inner_eye_0_mv", "inner_eye_1_mv", "inner_eye_2_mv")
CODES = tuple(f"code_{name}" for name in SLICERS)


def read_figures(path):
    """The name = value lines that a bench printed, where any other non-blank line fails."""
    figures = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        found = spice.parse_figures(line)
        if not found:
            raise spice.SimulationError(f"{path}:{number}: not a figure line: {line.strip()!r}")
        figures.update(found)
    return figures


def lane_record(folder, vdd):
    """A lane bench run as the comparison reads it: its printed figures, and each slicer's input and
    decision at its own instants from the saved waves."""
    folder = Path(folder)
    figures = read_figures(folder / "figures.txt")
    needed = ["clock_tap", *CODES, *COMPARED_EYES, "sampling_offset_ps", "energy_pj_per_bit", "symbol_errors",
              "lane_cpu_s", "training_cpu_s", *(f"slicer_aperture_{name}_ps" for name in SLICERS)]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise spice.SimulationError(f"{folder / 'figures.txt'}: no {', '.join(missing)}")
    points = read_figures_from_log(folder / "lane" / "lane.log", "lane_points")
    wave = read_wave(folder / "lane" / "lane_wave.txt", folder / "lane" / "lane_slicers.txt")
    crossings, phases = sampling_edges(wave, vdd, folder)
    differential = (wave["ctlep"] - wave["ctlen"]) * 1e3
    apertures = {name: figures[f"slicer_aperture_{name}_ps"] for name in SLICERS}
    inputs, decisions = {}, {}
    for k in range(3):
        instants = slicer_instants(crossings, phases, apertures, k)
        for phase in "ab":
            name = f"{phase}{k}"
            chosen, decided = slicer_decisions(wave, instants, phases, name)
            inputs[name] = measure.sample(wave["time"], differential, instants[chosen])
            decisions[name] = decided
    return {"figures": figures, "crossings": crossings, "phases": phases, "inputs": inputs, "decisions": decisions,
            "cpu_s": figures["lane_cpu_s"] - figures["training_cpu_s"], "points": points}


def read_figures_from_log(path, name):
    found = [spice.parse_figures(line) for line in Path(path).read_text().splitlines()]
    values = [figures[name] for figures in found if name in figures]
    if len(values) != 1:
        raise spice.SimulationError(f"{path}: {len(values)} {name} lines, one expected")
    return values[0]


def reference_errors(reference, run):
    """How far each compared figure of a run lies from the reference run, as absolute differences.

    Both runs must hold the same tap and codes and the same order of phases, because
    only then do their instants and decisions pair up one to one.
    """
    for name in ("clock_tap", *CODES):
        if reference["figures"][name] != run["figures"][name]:
            raise ValueError(f"reference comparison: {name} is {run['figures'][name]:g} against "
                             f"{reference['figures'][name]:g} in the reference")
    if len(reference["crossings"]) != len(run["crossings"]) or reference["phases"] != run["phases"]:
        raise ValueError("reference comparison: the runs' sampling edges do not pair up")

    def difference(name):
        return abs(run["figures"][name] - reference["figures"][name])

    errors = {"inner_eye_mv": max(difference(name) for name in COMPARED_EYES)}
    for name in SLICERS:
        if len(run["inputs"][name]) != len(reference["inputs"][name]):
            raise ValueError(f"reference comparison: slicer {name} has {len(run['inputs'][name])} instants "
                             f"against {len(reference['inputs'][name])}")
        errors[f"slicer_input_{name}_mv"] = float(np.max(np.abs(run["inputs"][name] - reference["inputs"][name])))
    errors["sampling_instant_ps"] = float(np.max(np.abs(run["crossings"] - reference["crossings"]))) * 1e12
    errors["sampling_offset_ps"] = difference("sampling_offset_ps")
    errors["energy_pj_per_bit"] = difference("energy_pj_per_bit")
    errors["symbol_errors"] = difference("symbol_errors")
    errors["slicer_decisions"] = float(sum(np.count_nonzero(run["decisions"][name] != reference["decisions"][name])
                                           for name in SLICERS))
    return errors


def over_bar(bar, errors):
    """Figures whose error against the reference exceeds the bar, the committed deck's own error."""
    if set(bar) != set(errors):
        raise ValueError(f"reference comparison: the bar has {sorted(bar)} and the run {sorted(errors)}")
    return [name for name in bar if errors[name] > bar[name]]
