"""Tuning bench solver tests"""

import numpy as np
import pytest

from benches import tuning
from ilcm.spice import SimulationError

HELD = np.linspace(0.9, 1.5, 25)
UNIT = 1e-7                  # fine LSB current
SLOPE = 12.0                 # replica log-current per volt
KNEE = 1.2                   # replica voltage at 500 uA


def dac(base_units, droop=0.0):
    """Base and bit currents at the held voltages, a fine unit of UNIT and
    a coarse unit of 70 fine units; droop is the fractional loss per volt."""
    scale = 1 - droop * (HELD - HELD[0])
    weights = [70 * 2 ** bit for bit in range(5, -1, -1)] + [2 ** bit for bit in range(6, -1, -1)]
    bits = np.array([[w * UNIT * s for w in weights] for s in scale])
    return base_units * UNIT * scale, bits


def replica_fit():
    return np.polyfit(HELD, np.log(500e-6) + SLOPE * (HELD - KNEE), 4)


def expected(current):
    return KNEE + np.log(current / 500e-6) / SLOPE


def test_operating_point_of_known_replica():
    base, bits = dac(2000)
    current, vctl = tuning.code_vctl(HELD, base, bits, replica_fit())
    total = (2000 + 70 * np.arange(64)[:, None] + np.arange(128)[None, :]) * UNIT
    assert np.allclose(current, total, rtol=1e-9)
    assert np.allclose(vctl, expected(total), atol=1e-7)

    # one fine step moves vctl by ln(1 + 1/units) / SLOPE, largest at the bottom
    steps = np.diff(vctl, axis=1)
    assert steps[0, 0] == pytest.approx(np.log1p(1 / 2000) / SLOPE, rel=1e-3)
    assert steps[0, 0] > steps[63, 0]


def test_drooping_dac_settles_lower():
    base, bits = dac(2000, droop=0.05)
    _, vctl = tuning.code_vctl(HELD, base, bits, replica_fit())
    _, ideal = tuning.code_vctl(HELD, *dac(2000), replica_fit())
    assert np.all(vctl < ideal)


def test_operating_point_outside_held_range_fails():
    base, bits = dac(200000)
    with pytest.raises(SimulationError):
        tuning.code_vctl(HELD, base, bits, replica_fit())


def curve(freqs, vring=None):
    vring = np.linspace(1.0, 1.4, len(tuning.CURVE_CODES)) if vring is None else vring
    return {code: (f, v, v - 0.004, 1e-3 * v) for code, f, v in zip(tuning.CURVE_CODES, freqs, vring)}


def test_ring_curve_sorted_by_vring():
    # codes listed from the highest vring down
    freqs = np.linspace(1200e6, 500e6, len(tuning.CURVE_CODES))
    vrings = np.linspace(1.4, 1.0, len(tuning.CURVE_CODES))
    freq, vring, vctl, current = tuning.ring_curve(curve(freqs, vrings))
    assert np.all(np.diff(vring) > 0)
    assert freq[0] == pytest.approx(500e6)
    assert vctl[0] == pytest.approx(0.996)


def test_ring_curve_not_rising_fails():
    freqs = np.linspace(500e6, 1200e6, len(tuning.CURVE_CODES))
    freqs[3], freqs[4] = freqs[4], freqs[3]
    with pytest.raises(SimulationError):
        tuning.ring_curve(curve(freqs))


def test_state_extrapolates_along_the_curve():
    nets = tuning.CARRIED
    assert tuning.predicted_state([], 10) is None
    one = {net: 1.0 + 0.1 * index for index, net in enumerate(nets)}
    assert tuning.predicted_state([(0, one)], 80)["vring"] == pytest.approx(one["vring"])
    two = {net: value + 0.2 for net, value in one.items()}
    predicted = tuning.predicted_state([(0, one), (100, two)], 150)
    assert predicted["vring"] == pytest.approx(one["vring"] + 0.3)
    assert predicted["xvreg.gate"] == pytest.approx(one["xvreg.gate"] + 0.3)
    # in both orders along the curve
    predicted = tuning.predicted_state([(100, two), (0, one)], 50)
    assert predicted["vring"] == pytest.approx(one["vring"] + 0.1)
    # the compensation node starts where it settles, at the amplifier's output
    assert predicted["xvreg.zero"] == predicted["xvreg.amp"] == pytest.approx(one["xvreg.amp"] + 0.1)


def test_curve_runs_from_the_predicted_state(monkeypatch):
    calls = []

    def level(coarse, fine):
        return 1.0 + tuning.place(coarse, fine) * 1e-4

    def fake(coarse, fine, start, lowest, state, cycles):
        assert cycles == tuning.CURVE_CYCLES
        calls.append(((coarse, fine), start, lowest, state))
        frequency = 400e6 + 1e6 * tuning.place(coarse, fine) / 10
        return (frequency, level(coarse, fine), level(coarse, fine) - 0.005, 1e-3), \
            {net: level(coarse, fine) for net in tuning.CARRIED}, 0.0

    def settling(coarse, fine):
        return 380e6, {net: 0.9 for net in tuning.CARRIED}

    monkeypatch.setattr(tuning, "ring_point", fake)
    monkeypatch.setattr(tuning, "settling_run", settling)
    codes = [(13, 64), (0, 0), (6, 64)]
    results = tuning.ring_points(codes)
    assert set(results) == set(codes)
    assert [code for code, *_ in calls] == sorted(codes)
    by_code = {code: (start, lowest, state) for code, start, lowest, state in calls}

    # the first code starts from the settling run and counts as for a ring below its rough frequency
    assert by_code[0, 0][0] == tuning.CARRIED_START
    assert by_code[0, 0][1] == pytest.approx(tuning.SETTLING_MARGIN * 380e6)
    assert by_code[0, 0][2]["vring"] == pytest.approx(0.9)
    # later runs count as for the code before them
    assert by_code[6, 64][1] == pytest.approx(tuning.LOWEST_MARGIN * 400e6)
    assert by_code[13, 64][1] == pytest.approx(tuning.LOWEST_MARGIN * (400e6 + 1e6 * tuning.place(6, 64) / 10))
    # the two runs ahead of a code put it on their line
    assert by_code[13, 64][2]["vring"] == pytest.approx(level(13, 64))
    assert "idac" not in by_code[13, 64][2]


def test_pairs_start_alike_from_the_operating_point(monkeypatch):
    calls = []

    def fake(coarse, fine, start, lowest, state, name, stop=None):
        calls.append(((coarse, fine), start, lowest, state, name, stop))
        return (500e6 + 1e3 * fine, 1.0, 0.995, 1e-3), {}, 0.0

    monkeypatch.setattr(tuning, "ring_point", fake)
    curve = {(0, 0): (500e6,), (6, 64): (580e6,), (21, 64): (740e6,), (32, 64): (840e6,),
             (53, 64): (1020e6,), (63, 127): (1100e6,)}
    pairs = tuning.msb_pairs(curve)
    assert set(pairs) == {(band, fine) for band in tuning.MSB_BANDS for fine in (63, 64)}
    by_code = {code: rest for code, *rest in calls}
    # counted as for the curve's frequency at the pair, less the margin
    def between(code, low, high):
        share = (tuning.place(*code) - tuning.place(*low[0])) / (tuning.place(*high[0]) - tuning.place(*low[0]))
        return low[1] + (high[1] - low[1]) * share

    floors = {0: between((0, 63), ((0, 0), 500e6), ((6, 64), 580e6)),
              32: between((32, 63), ((21, 64), 740e6), ((32, 64), 840e6)),
              63: between((63, 63), ((53, 64), 1020e6), ((63, 127), 1100e6))}
    for band, floor in floors.items():
        below, above = by_code[band, 63], by_code[band, 64]
        assert below[:3] == above[:3]
        assert below[0] == tuning.START_PAIR and below[2] is None
        assert below[1] == pytest.approx(tuning.SETTLING_MARGIN * floor)
        # the pair's files stay apart from the curve's
        assert above[3] == "c%02d_f064_pair" % band
        # the first run stops for the curve's frequency, the second for the first run's
        assert below[4] == pytest.approx(tuning.pair_stop(tuning.PAIR_MARGIN * floor))
        assert above[4] == pytest.approx(tuning.pair_stop(tuning.SECOND_MARGIN * (500e6 + 63e3)))
        assert below[4] < tuning.START_PAIR + (tuning.CYCLES + 2) / below[1]


def test_pair_stop_of_known_ring():
    # the first edge within a cycle of 2 ns, then 24 cycles and a fifth
    assert tuning.pair_stop(500e6) == pytest.approx(tuning.START_PAIR + 50.4e-9)
    assert tuning.pair_stop(1000e6) == pytest.approx(tuning.START_PAIR + 25.2e-9)


def test_short_pair_runs_again_to_the_longer_stop(monkeypatch, capsys):
    calls = []

    def fake(coarse, fine, start, lowest, state, name, stop=None):
        calls.append(((coarse, fine), stop))
        if stop is not None and (coarse, fine) == (32, 64):
            raise tuning.ShortRun(f"{name}: 23 ring cycles after 60 ns, 25 edges needed")
        return (500e6 + 1e3 * fine, 1.0, 0.995, 1e-3), {}, 0.0

    monkeypatch.setattr(tuning, "ring_point", fake)
    curve = {(0, 0): (500e6,), (32, 64): (840e6,), (63, 127): (1100e6,)}
    pairs = tuning.msb_pairs(curve)
    assert len(pairs) == 6
    codes = [code for code, _ in calls]
    assert codes.count((32, 64)) == 2 and codes.count((32, 63)) == 1
    again = [stop for code, stop in calls if code == (32, 64)]
    assert again[0] is not None and again[1] is None
    assert "running it again" in capsys.readouterr().out


def test_other_failures_of_a_pair_run_are_not_retried(monkeypatch):
    def fake(coarse, fine, start, lowest, state, name, stop=None):
        raise tuning.SimulationError(f"{name}: ngspice exited 1")

    monkeypatch.setattr(tuning, "ring_point", fake)
    with pytest.raises(tuning.SimulationError, match="exited"):
        tuning.msb_pairs({(0, 0): (500e6,), (63, 127): (1100e6,)})


def write_table(path, scale, points, columns):
    lines = [" ".join([scale] + list(columns))]
    for index, value in enumerate(points):
        lines.append(" ".join(f"{x:.12e}" for x in [value] + [columns[key][index] for key in columns]))
    path.write_text("\n".join(lines) + "\n")


def write_sweep(folder, name, held, columns):
    write_table(folder / f"dac_{name}.txt", "v-sweep", held, columns)


def test_bit_currents_from_the_sweeps(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(tuning, "dc_deck", lambda low, high, points, ring: "")
    monkeypatch.setattr(tuning, "run", lambda deck, name: "")
    base, bits = dac(2000)
    replica = np.exp(np.polyval(replica_fit(), HELD))

    def columns(current):
        return {"i(vhold)": current, "i(vreplica)": -replica, "i(vreg)": -2e-4 - 1e-3 + 0 * HELD,
                "i(vpass)": 1e-3 + 0 * HELD, "i(vdac)": -3e-4 + 0 * HELD, "i(vdd)": -8e-5 + 0 * HELD}

    write_sweep(tmp_path, "base", HELD, columns(base))
    for index, port in enumerate(tuning.CODE_PORTS):
        write_sweep(tmp_path, port, HELD, columns(base + bits[:, index]))
    write_sweep(tmp_path, "all", HELD, columns(base + bits.sum(axis=1)))
    write_sweep(tmp_path, "load", HELD, columns(base))
    held, got_base, got_bits, whole, got_replica, drawn = tuning.bit_currents(HELD)
    assert held == pytest.approx(HELD)
    assert got_base == pytest.approx(base)
    assert got_bits == pytest.approx(bits, rel=1e-9)
    assert whole == pytest.approx(base + bits.sum(axis=1))
    assert got_replica == pytest.approx(replica)
    assert drawn[0] == pytest.approx([3e-4, 8e-5, 2e-4])

    # a sweep short of a point, or a missing one, fails
    write_sweep(tmp_path, "fine0", HELD[:-1], {key: value[:-1] for key, value in columns(base).items()})
    with pytest.raises(SimulationError):
        tuning.bit_currents(HELD)
    (tmp_path / "dac_fine0.txt").unlink()
    with pytest.raises(SimulationError):
        tuning.bit_currents(HELD)


def test_first_code_runs_again_while_vring_moves(monkeypatch):
    creeps = iter([2e-3, 1e-4, 5e-5, 0.0])
    calls = []

    def fake(coarse, fine, start, lowest, state, cycles):
        calls.append(((coarse, fine), state["vring"]))
        return (400e6 + 1e6 * fine, 1.0, 0.995, 1e-3), {net: 1.0 + len(calls) * 0.01 for net in tuning.CARRIED}, \
            next(creeps)

    monkeypatch.setattr(tuning, "ring_point", fake)
    monkeypatch.setattr(tuning, "settling_run", lambda coarse, fine: (380e6, {net: 0.9 for net in tuning.CARRIED}))
    tuning.ring_points([(0, 0), (6, 64), (13, 64)])
    # the first code twice, the second time from the state its first run ended in
    assert [code for code, _ in calls] == [(0, 0), (0, 0), (6, 64), (13, 64)]
    assert calls[1][1] == pytest.approx(1.01)


def write_ring(folder, name, stop, period=1e-9):
    time = np.arange(0, stop, period / 100)
    columns = {"diff": np.sin(2 * np.pi * time / period), "v(vring)": np.full_like(time, 1.1),
               "v(idac)": np.full_like(time, 1.09), "iring": np.full_like(time, 5e-4)}
    for net in tuning.CARRIED[1:]:
        columns[f"v({net})"] = np.full_like(time, 0.9)
    write_table(folder / f"{name}.txt", "time", time, columns)


def test_ring_point_counts_its_window(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(tuning, "run", lambda deck, name: None)
    monkeypatch.setattr(tuning, "transient_deck", lambda *args, **kwargs: "")
    write_ring(tmp_path, "full", 86e-9)
    (freq, vring, vctl, current), _, creep = tuning.ring_point(0, 63, 60e-9, name="full")
    assert freq == pytest.approx(1e9, rel=1e-4)
    assert vring == pytest.approx(1.1) and current == pytest.approx(5e-4)

    # a run that ends inside its window fails as short
    write_ring(tmp_path, "short", 83e-9)
    with pytest.raises(tuning.ShortRun, match="ring cycles"):
        tuning.ring_point(0, 63, 60e-9, name="short")
