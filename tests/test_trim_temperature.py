"""Reading the loop runs with the trim held over temperature"""

import numpy as np
import pytest

from benches import trim_step, trim_temperature


def loop_output(trim, edge, error=0, held=False):
    lines = ["ratio 16, target 800 MHz, corner tt_hot"]
    if held:
        lines.append(f"trim held from another run: {trim}, CAL not run")
    lines += ["trim = 99", f"trim = {trim}", f"cal_failed = {error}", "settled_offset_codes = -1.25",
              "locked_cycles = 10", f"edge_dev_pp_ps = {edge}", "spur_dbc = -41.50"]
    return "\n".join(lines) + "\n"


def write_run(folder, name, text, status=0, corner="tt_hot"):
    run = folder / "runs" / name / "spec" / "loop" / f"{corner}_ratio_16.0"
    run.mkdir(parents=True)
    (run / "command.log").write_text(text)
    (folder / f"{name}.log").write_text(f"signoff output\nexit status {status}\n")


def write_step(folder, corner, step, status=0):
    (folder / f"step.{corner}.log").write_text(f"trim_step_ps = {step}\nexit status {status}\n")


def test_last_figure_wins():
    print("figures of a loop output, the last value of each name")
    found = trim_temperature.figures(loop_output(17, 12.5))
    assert found["trim"] == 17
    assert found["edge_dev_pp_ps"] == 12.5
    assert found["settled_offset_codes"] == -1.25


def test_exit_status_read_once():
    print("exit status line, and a log without one or with two")
    assert trim_temperature.exit_status("x\nexit status 1\n") == 1
    with pytest.raises(ValueError):
        trim_temperature.exit_status("no status\n")
    with pytest.raises(ValueError):
        trim_temperature.exit_status("exit status 0\nexit status 0\n")


def test_cal_trim_refuses_held_or_failed_runs(tmp_path):
    print("trim from a CAL run, never from a held or failed one")
    write_run(tmp_path, "cal.tt_cold", loop_output(21, 10.0), corner="tt_cold")
    write_run(tmp_path, "held.tt_cold", loop_output(21, 10.0, held=True), corner="tt_cold")
    write_run(tmp_path, "cal.tt_hot", loop_output(21, 10.0, error=1))
    assert trim_temperature.cal_trim(tmp_path / "runs" / "cal.tt_cold") == 21
    for name in ("held.tt_cold", "cal.tt_hot", "missing"):
        with pytest.raises(ValueError):
            trim_temperature.cal_trim(tmp_path / "runs" / name)


def test_offset_change_sign():
    print("offset change of a held trim, both orders")
    assert trim_temperature.offset_change_ps(20, 24, 1.5) == pytest.approx(6.0)
    assert trim_temperature.offset_change_ps(24, 20, 1.5) == pytest.approx(-6.0)


def four_runs(folder, cold_trim, hot_trim, edges=(10.0, 11.0, 12.0, 13.0), held_status=0):
    write_run(folder, "cal.tt_cold", loop_output(cold_trim, edges[0]), corner="tt_cold")
    write_run(folder, "held.tt_cold", loop_output(hot_trim, edges[1], held=True), held_status, "tt_cold")
    write_run(folder, "cal.tt_hot", loop_output(hot_trim, edges[2]))
    write_run(folder, "held.tt_hot", loop_output(cold_trim, edges[3], held=True))
    write_step(folder, "tt_cold", 1.2)
    write_step(folder, "tt_hot", 1.0)


def test_summary_met(tmp_path, capsys):
    print("four runs within the limits")
    four_runs(tmp_path, 30, 32)
    assert trim_temperature.summary(tmp_path) == []
    assert "offset change +2.40 ps" in capsys.readouterr().out


@pytest.mark.parametrize("cold, hot", [(30, 34), (34, 30)])
def test_summary_offset_missed_either_order(tmp_path, cold, hot):
    print(f"trims {cold} and {hot}: 4 codes of about 1 ps miss 3 ps")
    four_runs(tmp_path, cold, hot)
    misses = trim_temperature.summary(tmp_path)
    assert any(miss.startswith("tt_cold: offset change") for miss in misses)
    assert any(miss.startswith("tt_hot: offset change") for miss in misses)


@pytest.mark.parametrize("edges", [(25.0, 11.0, 12.0, 13.0), (10.0, 11.0, 12.0, 25.0)])
def test_summary_edge_deviation_missed(tmp_path, edges):
    print(f"edge deviations {edges}")
    four_runs(tmp_path, 30, 31, edges)
    misses = trim_temperature.summary(tmp_path)
    assert len(misses) == 1 and "edge deviation 25.0" in misses[0]


def test_summary_failed_run_kept(tmp_path, capsys):
    print("a held run that exited 1 and printed no figures")
    four_runs(tmp_path, 30, 31, held_status=1)
    write = tmp_path / "runs" / "held.tt_cold" / "spec" / "loop" / "tt_cold_ratio_16.0" / "command.log"
    write.write_text("loop bench failed: garbled\n")
    misses = trim_temperature.summary(tmp_path)
    assert "held.tt_cold exited 1" in misses
    assert "| held | tt_cold | CAL at tt_hot | 1 | not measured" in capsys.readouterr().out


def test_summary_missing_step_fails(tmp_path):
    print("no trim step log")
    four_runs(tmp_path, 30, 31)
    (tmp_path / "step.tt_hot.log").unlink()
    with pytest.raises(OSError):
        trim_temperature.summary(tmp_path)


def clock_wave(edges, delays):
    time = np.linspace(0, 100e-9, 100001)
    reference = np.zeros_like(time)
    clock = np.zeros_like(time)
    for edge, delay in zip(edges, delays):
        reference[(time >= edge) & (time < edge + 5e-9)] = 1.8
        clock[(time >= edge + delay) & (time < edge + delay + 1e-9)] = 1.8
    return time, reference, clock


def test_trk_delays_and_step():
    print("sampler clock 400 ps plus 1.5 ps a code after each reference edge")
    codes = [0, 16, 32, 48, 63]
    edges = [10e-9, 30e-9, 50e-9, 70e-9, 90e-9]
    time, reference, clock = clock_wave(edges, [400e-12 + 1.5e-12 * code for code in codes])
    delays = trim_step.trk_delays(time, reference, clock, 0.9)
    assert np.allclose(delays, [400e-12 + 1.5e-12 * code for code in codes], atol=1e-12)
    assert trim_step.trim_step(codes, delays) == pytest.approx(1.5e-12, rel=0.02)
    assert trim_step.trim_step(codes, delays[::-1]) == pytest.approx(-1.5e-12, rel=0.02)


def test_trk_delays_missing_clock_fails():
    print("a reference edge with no sampler clock after it")
    time, reference, clock = clock_wave([10e-9, 30e-9], [400e-12, 400e-12])
    clock[time > 20e-9] = 0
    with pytest.raises(ValueError):
        trim_step.trk_delays(time, reference, clock, 0.9)


def test_trim_step_garbled_fails():
    print("delays that do not fit the codes")
    with pytest.raises(ValueError):
        trim_step.trim_step([0, 63], [1e-12])
    with pytest.raises(ValueError):
        trim_step.trim_step([0, 63], [1e-12, float("nan")])


@pytest.mark.parametrize("cold, hot", [(7, 0), (56, 63)])
def test_summary_cal_at_trim_end(tmp_path, capsys, cold, hot):
    print(f"CAL at tt_hot ended at trim {hot}, the end of the range")
    four_runs(tmp_path, cold, hot)
    misses = trim_temperature.summary(tmp_path)
    assert any(miss.startswith(f"CAL at tt_hot ended at trim {hot}") for miss in misses)
    assert "offset change at least" in capsys.readouterr().out
