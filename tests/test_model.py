"""Edge-by-edge model: known answers and bad parameter files"""

import json
import math

import pytest

from model import Outputs, ParameterError, Parameters, Ring, load, save, tdc_code, tdc_slot

REFERENCE = 50e6
RATIO = 16


def running(coarse=28, fine=64, **flags):
    enables = dict(bias_en=True, ring_en=True, inj_en=False, out_en=True)
    enables.update(flags)
    return Outputs(coarse=coarse, fine=fine, trim=32, **enables)


def ring_at(offset, **changes):
    """A ring whose codes (28, 64) run offset (relative) off RATIO x the reference."""
    probe = Ring(Parameters(**changes))
    reference = probe.frequency(28, 64) / (RATIO * (1 + offset))
    ring = Ring(Parameters(reference_hz=reference, **changes))
    ring.active = running()
    return ring


def step(ring, outputs=None):
    edge = ring.edge()
    ring.apply(outputs or ring.active)
    edges = ring.advance()
    return edge, edges


def test_free_ring_drifts_by_its_detuning():
    print("ring 0.1% fast, no injection")
    ring = ring_at(1e-3)
    period = ring.period()
    first, _ = step(ring)
    second, edges = step(ring)
    drift = (second.phase_error - first.phase_error) / period
    assert drift == pytest.approx(RATIO * 1e-3, rel=1e-6)
    assert edges == RATIO


def test_slow_ring_falls_behind():
    print("ring 0.1% slow, no injection")
    ring = ring_at(-1e-3)
    first, _ = step(ring)
    second, _ = step(ring)
    assert second.phase_error < first.phase_error


@pytest.mark.parametrize("beta", [1.0, 0.5])
def test_injection_removes_beta_of_an_error(beta):
    print(f"injection with beta {beta}, 20 ps error")
    curve = ((-200e-12, 200e-12 * beta), (200e-12, -200e-12 * beta))
    ring = ring_at(0.0, correction=curve)
    ring.active = running(inj_en=True)
    ring.phase += 20e-12 / ring.period()
    edge, _ = step(ring)
    assert edge.phase_error == pytest.approx(20e-12, rel=1e-6)
    after, _ = step(ring)
    assert after.phase_error == pytest.approx(20e-12 * (1 - beta), abs=1e-15)
    assert Parameters(correction=curve).beta == pytest.approx(beta)


def test_default_curve_slope():
    assert Parameters().beta == pytest.approx(0.88, abs=0.005)


def test_no_injection_when_disabled():
    ring = ring_at(0.0)
    ring.phase += 20e-12 / ring.period()
    step(ring)
    after, _ = step(ring)
    assert after.phase_error == pytest.approx(20e-12, rel=1e-6)


@pytest.mark.parametrize("slot", range(8))
def test_tdc_code_decodes_to_its_slot(slot):
    phase = 5 + (slot + 0.5) / 8
    assert tdc_slot(tdc_code(phase)) == slot


def test_tdc_code_known_bits():
    # (u1, u2, u3, u4) = (~tdc[0], tdc[1], ~tdc[2], tdc[3])
    assert tdc_code(0.01) == 0b0100
    assert tdc_code(0.51) == 0b1011
    assert tdc_code(0.26) == 0b0010


def test_count_and_late_capture():
    ring = Ring(Parameters(count_offset=3, retime_phase=0.5, retime_window=0.05))
    ring.phase = 40.2
    assert ring.edge().count == (40 + 3) % 32
    ring.phase = 40.52
    assert ring.edge().count == (40 + 4) % 32


def test_bb_reads_slow_when_crossing_is_late():
    print("bb against the crossing and the trim")
    ring = ring_at(0.0)
    period = ring.period()
    ring.phase -= 10e-12 / period
    assert ring.edge().bb == 1
    ring.phase += 20e-12 / period
    assert ring.edge().bb == 0


def test_trim_moves_the_sampler_later():
    ring = ring_at(0.0)
    ring.phase -= 6e-12 / ring.period()
    ring.active.trim = 32 + 2
    assert ring.edge().bb == 1
    ring.active.trim = 32 + 3
    assert ring.edge().bb == 0


def test_sampler_moves_with_temperature():
    print("sampler instant 3 trim steps later at 100 K above nominal")
    step = 2.5e-12
    ring = ring_at(0.0, sampler_temperature_coefficient=3 * step / 100)
    assert ring.null_trim() == pytest.approx(32)
    ring.temperature = ring.parameters.temperature_nominal + 100
    assert ring.null_trim() == pytest.approx(29)
    ring.phase -= 6e-12 / ring.period()
    ring.active.trim = 32 - 3 + 2
    assert ring.edge().bb == 1
    ring.active.trim = 32 - 3 + 3
    assert ring.edge().bb == 0


def test_phase_error_after_the_pulse():
    ring = ring_at(0.0)
    ring.phase -= 20e-12 / ring.period()
    edge = ring.edge()
    assert edge.phase_error_after == pytest.approx(edge.phase_error, abs=1e-18)
    ring.active.inj_en = True
    edge = ring.edge()
    moved = 20e-12 + ring.correction(20e-12)
    assert edge.phase_error == pytest.approx(-20e-12, rel=1e-6)
    assert moved == pytest.approx(3.0e-12, abs=0.1e-12)
    assert edge.phase_error_after == pytest.approx(-moved, abs=1e-15)


def test_wrong_crossing_inverts_bb():
    ring = ring_at(0.0)
    ring.phase += 0.5 - 10e-12 / ring.period()
    edge = ring.edge()
    assert edge.crossing == 1
    assert edge.bb == 0
    assert abs(edge.phase_error) == pytest.approx(ring.period() / 2, rel=0.02)


def test_frequency_ends_and_temperature():
    parameters = Parameters()
    ring = Ring(parameters)
    assert ring.frequency(0, 0) == pytest.approx(516e6)
    assert ring.frequency(63, 127) == pytest.approx(1109e6)
    hot = ring.frequency(32, 64, temperature=37.0) / ring.frequency(32, 64)
    assert hot == pytest.approx(1 - 600e-6 * 10)
    coarse, fine = ring.codes_for(800e6)
    assert ring.frequency(coarse, fine) == pytest.approx(800e6, rel=1e-9)


def test_codes_take_effect_from_the_next_edge():
    ring = ring_at(0.0)
    period = ring.period()
    first, _ = step(ring, running(fine=74))
    second, _ = step(ring)
    third, _ = step(ring)
    assert second.phase_error == pytest.approx(first.phase_error, abs=1e-15)
    assert third.phase_error > second.phase_error + 0.5e-12
    assert period > 0


def test_output_edges_need_out_en():
    ring = ring_at(0.0)
    _, edges = step(ring, running(out_en=False))
    assert edges == RATIO // 2
    _, edges = step(ring)
    assert edges == 0


def test_reference_step_shows_as_phase_error():
    ring = ring_at(0.0)
    ring.edge()
    ring.apply(ring.active)
    ring.step_reference(100e-12)
    ring.advance()
    assert ring.edge().phase_error == pytest.approx(100e-12, rel=1e-6)


def test_noise_is_seeded():
    def increments(seed):
        ring = ring_at(0.0, noise_rms=1e-12, seed=seed)
        errors = [step(ring)[0].phase_error for _ in range(400)]
        return [b - a for a, b in zip(errors, errors[1:])]

    first = increments(3)
    assert first == increments(3)
    assert first != increments(4)
    rms = math.sqrt(sum(value * value for value in first) / len(first))
    assert rms == pytest.approx(1e-12, rel=0.15)


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model.json"
    parameters = Parameters(alpha=0.715, f_min_hz=521.6e6, f_max_hz=1063.3e6)
    save(parameters, path)
    assert load(path) == parameters


@pytest.mark.parametrize("text", [
    '{"alpha": 0.7',
    '[1, 2]',
    '{"alpha": -0.7}',
    '{"alpha": "fast"}',
    '{"f_max_hz": 400e6}',
    '{"gain": 1}',
    '{"correction": [[0, 0], [1e-10, -1e-10]]}',
    '{"correction": [[1e-10, 0], [-1e-10, 0]]}',
    '{"bands": [[5e8, 6e8]]}',
    '{"noise_rms": -1e-12}',
    '{"sampler_temperature_coefficient": "hot"}',
])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "model.json"
    path.write_text(text)
    with pytest.raises(ParameterError):
        load(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        load(tmp_path / "absent.json")


def test_defaults_serialise():
    data = json.loads(Parameters().to_json())
    assert data["f_min_hz"] == 516e6
