"""Ring decks of the injection and TDC benches."""

import os
import re
from pathlib import Path

import numpy as np

from ilcm import deckcache, measure, phase
from ilcm.codes import band_step
from ilcm.spice import SimulationError, header, netlist, read_table, run, run_folder, supply

ROOT = Path(__file__).resolve().parents[1]

F_REF = 50e6
T_REF = 1 / F_REF
REF_EDGE = 200e-12
REF_OHMS = 50
CODE_OHMS = 200
STEPS_PER_CYCLE = 50
TRIM_MID = 32

# free-running runs
# The regulator takes tens of nanoseconds to settle after the ring starts, so
# each run starts from the state that the last run ended in and waits 15 ns.
# The pulse generator's delay copies load vring at each reference edge, so the
# ring's frequency moves over a reference cycle: it is read over a whole one.
FREE_SETTLE = 15e-9
FREE_STOP = FREE_SETTLE + T_REF + 3e-9
FINAL_WINDOW = 3e-9
# relative frequency jump after which a code is run again
JUMP = 0.03
# After a jump down the pass device can only stop sourcing, so vring falls
# at the ring's own current into its decoupling and can take several runs.
# vchain falls the same way at the chain's current and its bleed. A code is
# run again while either moves more than this over the window.
DRIFT_LIMIT = 3e-3
SETTLING = ["vring", "vchain"]
MAX_AGAIN = 4
FIRST_BRACKET = (16, 48)
BAND_STEPS = 8
# coarse step in fine codes, the logic's band step, for the first estimate
# of the fine gain
COARSE_IN_FINE = band_step()
# least distance of two fine codes whose slope counts towards the fine gain
SLOPE_SPAN = 8
# fine-code steps in a band before the search gives up on converging there
FINE_STEPS = 6

# The pulse follows ref_b by about half a ring period, so the ring must be
# held with the rising crossing of stage 1 (p1 - n1) in the pulse to keep
# its phase at ref_b on the logic's target (TDC slot 1). The tracking
# sampler reads the falling crossing half a ring period before the pulse.
HELD_CROSSING = "rise"
# timing runs: the free ring settles, then one reference edge and its pulse
TIMING_SETTLE = 12e-9
TIMING_TAIL = 2.5e-9

CODE_PORTS = (
    [f"coarse{bit}" for bit in range(5, -1, -1)]
    + [f"fine{bit}" for bit in range(6, -1, -1)]
    + [f"trk_trim{bit}" for bit in range(5, -1, -1)]
)
ENABLES = ["bias_en", "ring_en", "inj_en"]
PHASES = ["pa1", "na1", "pa2", "na2", "pa3", "na3", "pa4", "na4"]

# nets of the top level whose wire loads the decks keep
TOP_NETS = {"ref_b", "inj", "trk_clk", "vbp", "idac", "vring", "vchain", "pbo", "nbo", "clk_int", "clk_ctrl", "bb"}
TOP_NETS |= set(PHASES) | {f"tdc{bit}" for bit in range(4)}


def ratio():
    return int(round(float(os.environ.get("SIGNOFF_RATIO", "16"))))


def code_bits(coarse, fine, trim):
    for name, value, width in (("coarse", coarse, 6), ("fine", fine, 7), ("trim", trim, 6)):
        if not 0 <= value < 2 ** width:
            raise SimulationError(f"{name} code {value} outside 0 to {2 ** width - 1}")
    bits = [(coarse >> bit) & 1 for bit in range(5, -1, -1)]
    bits += [(fine >> bit) & 1 for bit in range(6, -1, -1)]
    bits += [(trim >> bit) & 1 for bit in range(5, -1, -1)]
    return dict(zip(CODE_PORTS, bits))


def wire_loads():
    """The top level's wire loads on the nets that the bench decks keep."""
    lines = []
    for line in (ROOT / "circuits" / "ilcm_analog.sp").read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].startswith("cw_") and words[1] in TOP_NETS:
            lines.append(line)
    if len(lines) != len(TOP_NETS):
        raise SimulationError(f"found {len(lines)} wire loads for {len(TOP_NETS)} nets in ilcm_analog.sp")
    return "\n".join(lines)


def load_cells(names):
    """Includes for blocks that the bench has only as loads. They come from
    circuits/ when signoff's netlist does not hold them."""
    text = netlist().read_text().lower()
    return [f".include {ROOT / 'circuits' / f'{name}.sp'}" for name in names
            if f".subckt {name} " not in text]


def head(title, tdc_clock="ref_b"):
    """Models, supply and the blocks from the reference to the ring and its loads."""
    return "\n".join([
        title,
        f"* {os.environ.get('SIGNOFF_CORNER', 'tt')} corner",
        f".include {header()}",
        f".include {netlist()}",
        *load_cells(["tdc", "outbuf"]),
        "",
        "* supply",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "",
        "* blocks",
        "xrefbuf vdd vss ref_in ref_b clk_ctrl refbuf",
        "xpulsegen vdd vss vchain ref_b inj_en " + " ".join(CODE_PORTS[13:]) + " inj trk_clk pulsegen",
        "xbias vdd vss bias_en ring_en vbp bias",
        "xdac vdd vss vbp " + " ".join(CODE_PORTS[:13]) + " idac vring dac",
        "xvreg vdd vss vbp bias_en idac vring vchain vreg",
        "xring vdd vss vring ring_en inj trk_clk bb " + " ".join(PHASES) + " pbo nbo ring",
        f"xtdc vdd vss {tdc_clock} " + " ".join(PHASES) + " tdc3 tdc2 tdc1 tdc0 tdc",
        "xoutbuf vdd vss vring pbo nbo out_en clk_out clk_int outbuf",
        "",
        "* loads: clock tree, counter input, logic input gates",
        "cload clk_out vss 100f",
        "ccounter clk_int vss 20f",
        "cctrl clk_ctrl vss 2f",
        "cbb bb vss 2f",
        "".join(f"ctdc{bit} tdc{bit} vss 2f\n" for bit in range(4)).rstrip(),
        "vout_en out_en vss {vdd}",
        "",
        "* top-level wires",
        wire_loads(),
        "",
    ]) + "\n"


def fixed_inputs(levels):
    """Code and enable inputs held by sources through their drive impedance."""
    lines = ["* codes and enables"]
    for port, level in levels.items():
        value = "{vdd}" if level else "0"
        lines.append(f"vcode_{port} src_{port} 0 {value}")
        lines.append(f"rcode_{port} src_{port} {port} {CODE_OHMS}")
    return "\n".join(lines) + "\n"


def stepped_trim(schedule):
    """Trim inputs that change at the given times, each through its drive
    impedance with a 100 ps edge; schedule is [(time, code), ...] from 0."""
    if not schedule or schedule[0][0] != 0:
        raise SimulationError("a trim schedule starts at time 0")
    high = supply()
    lines = ["* stepped trim"]
    for bit in range(6):
        port = f"trk_trim{bit}"
        points, last = [], None
        for time, code in schedule:
            level = high * ((code >> bit) & 1)
            if last is None:
                points.append(f"0 {level}")
            else:
                points += [f"{time:.6e} {last}", f"{time + 100e-12:.6e} {level}"]
            last = level
        lines.append(f"vcode_{port} src_{port} 0 pwl(" + " ".join(points) + ")")
        lines.append(f"rcode_{port} src_{port} {port} {CODE_OHMS}")
    return "\n".join(lines) + "\n"


def reference(edges, name="ref", node="ref_in", high_time=None):
    """Reference pulses with 200 ps edges through 50 ohms, one at each rising
    edge time, each held high for half a reference period."""
    high_time = high_time or T_REF / 2 - REF_EDGE
    level = supply()
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.6e} 0", f"{edge + REF_EDGE:.6e} {level}",
                   f"{edge + REF_EDGE + high_time:.6e} {level}",
                   f"{edge + 2 * REF_EDGE + high_time:.6e} 0"]
    return (f"v{name} {name}_src 0 pwl(" + " ".join(points) + ")\n"
            f"r{name} {name}_src {node} {REF_OHMS}\n")


# Nets whose voltages carry from one run to the next. The regulator's gate and
# its compensation node hold the load that it last saw, and take about 100 ns
# to follow a new one. The chain's supply loop settles as slowly.
CARRIED = ["vring", "idac", "xvreg.amp", "xvreg.gate", "xvreg.zero", "vchain", "xvreg.camp", "xvreg.czero"]


def free_start(state):
    """Start of a free run from the state that the last run ended in, with
    the regulator's compensation node at its DC level, the amplifier's
    output: its own time constant of about 40 ns would leave vring moving
    for several runs."""
    start = dict(state)
    if "xvreg.amp" in start:
        start["xvreg.zero"] = start["xvreg.amp"]
    if "xvreg.camp" in start:
        start["xvreg.czero"] = start["xvreg.camp"]
    return start


def start_state(state):
    """Start the ring from one side, and the regulator from the state that
    the last run ended in, so that the 100 pF on vring need not settle again."""
    settings = " ".join(f"v({net})={value:.5f}" for net, value in state.items())
    return f".ic v(xring.p1)=0 v(xring.n1)={{vdd}} {settings}\n"


def supply_drift(table, state):
    """Move of the supply that moved most over a free run's window, from
    its mean at the window's start to its level in the state at the end."""
    moves = [state[net] - measure.window_mean(table["time"], table[f"v({net})"], FREE_SETTLE,
                                              FREE_SETTLE + FINAL_WINDOW) for net in SETTLING]
    return max(moves, key=abs)


def final_state(table, stop):
    """Mean of each carried net over the last nanoseconds of a run."""
    return {net: measure.window_mean(table["time"], table[f"v({net})"], stop - FINAL_WINDOW, stop)
            for net in CARRIED}


def transient(stop, step_max, vectors, name):
    return "\n".join([
        ".options method=trap klu",
        ".save " + " ".join(vectors),
        ".control",
        f"tran 1p {stop:.6e} 0 {step_max:.3e}",
        "rusage all",
        f"wrdata {name}.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]) + "\n"


def step_for(frequency):
    return 1 / (frequency * STEPS_PER_CYCLE)


def timing_of(time, reference, pulse, difference, probe_edge):
    """Crossings of stage 1 that the pulse holds, before the probe edge, the
    ring period from them, the delay from ref_in to the pulse centre and the
    delay from the source's edge to ref_in."""
    level = supply() / 2
    edges = measure.crossings(time, reference, level, "rise")
    pulse_rise = measure.crossings(time, pulse, level, "rise")
    pulse_fall = measure.crossings(time, pulse, level, "fall")
    if len(edges) != 1 or len(pulse_rise) != 1 or len(pulse_fall) != 1 or pulse_fall[0] <= pulse_rise[0]:
        raise SimulationError("expected one reference edge and one injection pulse after it")
    centre = (pulse_rise[0] + pulse_fall[0]) / 2
    ring = measure.crossings(time, difference, 0.0, HELD_CROSSING)
    ring = ring[(ring > TIMING_SETTLE / 2) & (ring < probe_edge)]
    if len(ring) < 4:
        raise SimulationError("the ring did not oscillate before the probe edge")
    period = float(np.mean(np.diff(ring)))
    return float(ring[-1]), period, centre - edges[0], edges[0] - probe_edge, pulse_fall[0] - pulse_rise[0]


def injection_timing(deck, prefix, name, target=None):
    """Timing of the held crossing and the pulse on a deck that holds its
    codes and start; prefix leads to the ring. The step follows the target
    frequency, by default that of the run's ratio."""
    probe_edge = TIMING_SETTLE + 4e-9
    stop = probe_edge + TIMING_TAIL
    deck += reference([probe_edge])
    vectors = ["v(ref_in)", f"v({prefix}inj)", f"v({prefix}xring.p1)", f"v({prefix}xring.n1)"]
    # Step as CAL and the loop do, so that the ring and pulse run here as
    # they will there (a 10 ps step put the pulse 4 ps earlier and the
    # ring 0.13% faster at fast and N = 16).
    deck += transient(stop, step_for(target or ratio() * F_REF), vectors, name)
    run(deck, name)
    table = read_table(run_folder() / f"{name}.txt")
    difference = table[f"v({prefix}xring.p1)"] - table[f"v({prefix}xring.n1)"]
    crossing, period, pulse_delay, source_delay, width = timing_of(
        table["time"], table["v(ref_in)"], table[f"v({prefix}inj)"], difference, probe_edge)
    print(f"injection pulse = {width * 1e12:.1f} ps wide, centre {pulse_delay * 1e12:.1f} ps after ref_in",
          flush=True)
    return crossing, period, pulse_delay, source_delay


def first_edge_time(timing, error, earliest):
    """First reference edge at or after earliest, placed so that the pulse
    centre comes error after a held crossing of the ring (a late reference
    for a positive error)."""
    crossing, period, pulse_delay, source_delay = timing
    lead = pulse_delay + source_delay - error
    crossing += np.ceil((earliest + lead - crossing) / period) * period
    return float(crossing - lead)


def cpu_seconds(log):
    """Transient analysis time that ngspice's rusage printed, nothing for a
    log that the deck cache copied, whose run was spent elsewhere."""
    if deckcache.cached(log):
        return 0.0
    match = re.search(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", log)
    if not match:
        raise SimulationError("ngspice printed no transient analysis time")
    return float(match.group(1))


def stage_crossings(table):
    """Zero crossings of the differential of ring stage 1, both directions."""
    time = table["time"]
    difference = table["v(xring.p1)"] - table["v(xring.n1)"]
    rising = measure.crossings(time, difference, 0.0, "rise")
    falling = measure.crossings(time, difference, 0.0, "fall")
    return rising, np.sort(np.concatenate([rising, falling]))


def crossings_in_pulses(table, starts):
    """Direction of the crossing of stage 1 that each pulse holds, from the
    sign of p1 - n1 at the pulse start: the held crossing comes within the
    pulse, so stage 1 still shows the side it comes from."""
    difference = table["v(xring.p1)"] - table["v(xring.n1)"]
    time = table["time"]
    if len(starts) == 0 or np.any(np.asarray(starts) <= time[0]) or np.any(np.asarray(starts) >= time[-1]):
        raise SimulationError("pulse starts outside the run")
    sides = np.interp(starts, time, difference)
    return ["rise" if side < 0 else "fall" for side in sides]


class Ring:
    """Free-running runs of the ring through the DAC and regulator, each at
    its own code, with the reference running and injection off."""

    def __init__(self, target):
        self.target = target
        self.measured = {}
        self.cpu = 0.0
        guess = 0.62 * supply()
        self.state = {"vring": guess, "idac": guess, "vchain": guess}
        self.last = None
        self.drift = 0.0

    def free_run(self, coarse, fine):
        if (coarse, fine) in self.measured:
            return self.measured[coarse, fine]
        frequency, state = self.settle(coarse, fine, f"free_{coarse}_{fine}")

        # Run the code once more after the first run or a large jump, which
        # leave the regulator's compensation far from its new state.
        if self.last is None or abs(frequency / self.last - 1) > JUMP:
            frequency, state = self.settle(coarse, fine, f"free_{coarse}_{fine}_again")
        for again in range(2, MAX_AGAIN + 1):
            if abs(self.drift) <= DRIFT_LIMIT:
                break
            frequency, state = self.settle(coarse, fine, f"free_{coarse}_{fine}_again{again}")
        self.last = frequency
        self.measured[coarse, fine] = (frequency, state)
        return frequency, state

    def settle(self, coarse, fine, name):
        edges = [FREE_SETTLE / 2 + k * T_REF for k in range(2)]
        levels = code_bits(coarse, fine, TRIM_MID)
        levels.update({"bias_en": 1, "ring_en": 1, "inj_en": 0})
        deck = head(f"free run, coarse {coarse} fine {fine}")
        deck += reference(edges)
        deck += fixed_inputs(levels)
        deck += start_state(free_start(self.state))
        vectors = ["v(xring.p1)", "v(xring.n1)"] + [f"v({net})" for net in CARRIED]
        deck += transient(FREE_STOP, step_for(self.target), vectors, name)
        log = run(deck, name)
        self.cpu += cpu_seconds(log)
        table = read_table(run_folder() / f"{name}.txt")
        rising, _ = stage_crossings(table)
        cycles = np.count_nonzero(rising >= FREE_SETTLE)
        if cycles < 5 or rising[-1] <= FREE_SETTLE + T_REF or rising[0] >= FREE_SETTLE:
            raise SimulationError(f"{name}: the ring made {cycles} cycles after {FREE_SETTLE * 1e9:.0f} ns,"
                                  " short of a whole reference cycle")
        frequency = phase.mean_frequency(rising, FREE_SETTLE, FREE_SETTLE + T_REF)
        vring = measure.window_mean(table["time"], table["v(vring)"], FREE_SETTLE, FREE_SETTLE + T_REF)
        self.state = final_state(table, FREE_STOP)
        self.drift = supply_drift(table, self.state)
        print(f"coarse {coarse:2d} fine {fine:3d}: {frequency / 1e6:9.3f} MHz, vring {vring:.4f} V,"
              f" supplies moving up to {self.drift * 1e3:+.1f} mV over the window", flush=True)
        return frequency, dict(self.state)

    def fitted_slope(self, band, band_slope):
        """Fine gain from every code run in the band.

        The regulator's drift moves a reading by up to a few fine steps, and
        the first run after a large jump can read several steps off, so the
        slope of two near codes can be off by a factor of several or change
        sign. The median of the slopes of all pairs at least SLOPE_SPAN codes
        apart is used, and the band's coarse step when there is no such pair
        or the median lies more than a factor of 4 from it.
        """
        codes = sorted(fine for coarse, fine in self.measured if coarse == band)
        slopes = [(self.measured[band, b][0] - self.measured[band, a][0]) / (b - a)
                  for index, a in enumerate(codes) for b in codes[index + 1:] if b - a >= SLOPE_SPAN]
        if not slopes:
            return band_slope
        slope = float(np.median(slopes))
        return slope if 0.25 * band_slope < slope < 4 * band_slope else band_slope

    def zero_detuning(self, target):
        """Band and fine code whose free-running frequency is nearest the
        target: bands by false position on fine code 64, then the fine code
        from the local fine gain. Returns the codes, the frequency, the fine
        gain in Hz a code and the state that the run at those codes ended in."""
        def at(coarse, fine=64):
            return self.free_run(coarse, fine)[0]

        # bracket from the middle bands, whose supply is nearer the target's
        low, high = FIRST_BRACKET
        if at(low) > target:
            low = 0
        if at(high) < target:
            high = 63
        if at(low) > target or at(high) < target:
            raise SimulationError(f"{target / 1e6:.0f} MHz lies outside bands 0 to 63 at fine code 64")
        while high - low > 1:
            estimate = low + (target - at(low)) / (at(high) - at(low)) * (high - low)
            middle = min(max(int(round(estimate)), low + 1), high - 1)
            if at(middle) <= target:
                low = middle
            else:
                high = middle
        band = low if target - at(low) <= at(high) - target else high
        band_slope = (at(high) - at(low)) / COARSE_IN_FINE
        slope = band_slope

        # search the fine code, and the next band when it ends on a rail
        for _ in range(BAND_STEPS):
            fine = 64
            ran = [fine]
            for _ in range(FINE_STEPS):
                estimate = int(round(fine + (target - at(band, fine)) / slope))
                estimate = min(max(estimate, 0), 127)
                if estimate == fine:
                    break
                at(band, estimate)
                slope = self.fitted_slope(band, band_slope)
                fine = estimate
                ran.append(fine)
            else:
                # An estimate that swings between two codes, as zero
                # detuning between them makes it, ends on the nearer.
                fine = min(ran, key=lambda code: abs(at(band, code) - target))
            if fine == 0 and band > 0 and at(band, 0) > target:
                band -= 1
            elif fine == 127 and band < 63 and at(band, 127) < target:
                band += 1
            else:
                break
        at(band, fine)

        # run the final code again, and move the fine code once more if its
        # frequency has moved by more than two steps since
        first = self.measured.pop((band, fine))[0]
        again = at(band, fine)
        if abs(again - first) > 2 * abs(slope):
            fine = min(max(int(round(fine + (target - again) / slope)), 0), 127)
            at(band, fine)
            slope = self.fitted_slope(band, band_slope)
        frequency, state = self.measured[band, fine]
        return band, fine, frequency, slope, state
