"""Beta of the model bench against the injection bench's"""

import pytest

from benches import beta_agreement


def write_model(folder, corner, betas):
    run = folder / "spec" / "model" / corner
    run.mkdir(parents=True)
    lines = ["model bench, corner " + corner, "beta_n12 = 9.9999"]
    lines += [f"beta_n{ratio} = {beta}" for ratio, beta in betas.items()]
    (run / "command.log").write_text("\n".join(lines) + "\ncpu_minutes = 15.0\n")


def write_injection(folder, corner, ratio, beta, suffix=""):
    run = folder / "spec" / "injection" / f"{corner}_ratio_{ratio}{suffix}"
    run.mkdir(parents=True)
    text = "ratio 12, target 600 MHz\n" + (f"beta = {beta}\n" if beta is not None else "")
    (run / "command.log").write_text(text + "zero_shift_codes = 0.001\n")


def test_known_difference():
    print("model 0.9, injection 1.0, and the reverse")
    assert beta_agreement.difference_pct(0.9, 1.0) == pytest.approx(-10.0)
    assert beta_agreement.difference_pct(1.0, 0.9) == pytest.approx(100 / 9)


def test_last_figure_of_a_name_wins(tmp_path):
    print("the model's beta_n12 printed twice")
    write_model(tmp_path, "tt", {12: 0.8860, 16: 0.9565})
    assert beta_agreement.model_betas([tmp_path]) == {("tt", 12): 0.8860, ("tt", 16): 0.9565}


def test_agreement_met_and_missed_in_both_orders(tmp_path):
    print("within 5% at tt, 6% high at N = 12 and 6% low at N = 16 at slow")
    write_model(tmp_path, "tt", {12: 0.8900, 16: 0.9500})
    write_model(tmp_path, "slow", {12: 1.06, 16: 0.94})
    for corner, ratio, beta in (("tt", 12, 0.8860), ("tt", 16, 0.9565), ("slow", 12, 1.0), ("slow", 16, 1.0)):
        write_injection(tmp_path, corner, ratio, beta, suffix=".0" if ratio == 16 else "")
    misses = beta_agreement.summary([tmp_path])
    assert len(misses) == 2
    assert all(miss.startswith("slow") for miss in misses)
    assert beta_agreement.main([str(tmp_path)]) == 1


def test_runs_in_several_folders(tmp_path):
    print("the model and injection runs in folders of their own")
    write_model(tmp_path / "model", "tt", {12: 0.8900, 16: 0.9500})
    write_injection(tmp_path / "n12", "tt", 12, 0.8860)
    write_injection(tmp_path / "n16", "tt", 16, 0.9565)
    folders = [str(tmp_path / name) for name in ("model", "n12", "n16")]
    assert beta_agreement.summary(folders) == []
    assert beta_agreement.main(folders) == 0


def test_missing_injection_beta_is_a_miss(tmp_path):
    print("an injection run that stopped before beta, and a ratio not run")
    write_model(tmp_path, "fast", {12: 1.0, 16: 0.95})
    write_injection(tmp_path, "fast", 12, None)
    misses = beta_agreement.summary([tmp_path])
    assert len(misses) == 2
    assert all("not measured" in miss for miss in misses)


def test_garbled_figure_is_a_miss(tmp_path):
    print("beta printed as nan")
    write_model(tmp_path, "tt", {12: "nan", 16: 0.95})
    write_injection(tmp_path, "tt", 12, 0.95)
    write_injection(tmp_path, "tt", 16, 0.95)
    misses = beta_agreement.summary([tmp_path])
    assert misses == ["tt, N = 12: beta not measured by both benches"]


def test_no_model_output_fails(tmp_path):
    print("an empty folder, a folder twice, and an unnamed injection run")
    with pytest.raises(ValueError):
        beta_agreement.summary([tmp_path])
    write_model(tmp_path, "tt", {12: 0.9, 16: 0.9})
    with pytest.raises(ValueError):
        beta_agreement.summary([tmp_path, tmp_path])
    (tmp_path / "spec" / "injection" / "odd").mkdir(parents=True)
    (tmp_path / "spec" / "injection" / "odd" / "command.log").write_text("beta = 0.9\n")
    with pytest.raises(ValueError):
        beta_agreement.summary([tmp_path])


def test_nonpositive_beta_fails():
    with pytest.raises(ValueError):
        beta_agreement.difference_pct(0.0, 0.9)
    with pytest.raises(ValueError):
        beta_agreement.difference_pct(0.9, -0.9)
