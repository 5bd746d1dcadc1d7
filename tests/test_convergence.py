# =============================================================================
# test_convergence.py   time-step study on made-up run folders
# =============================================================================

import math

import pytest

from gadtest import convergence
from gadtest.table import MeasureError

FORMER = convergence.FORMER


def write_run(root, bench, corner, setting, cpu, figures, log_extra=""):
    name = f"{corner}_" + "_".join(f"{key}_{value:g}" for key, value in setting.items())
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    params = "\n".join(f".param {key} = {value}" for key, value in FORMER[bench].items())
    overrides = "\n".join(f".param {key}={value:g}" for key, value in setting.items())
    (folder / "run.sp").write_text(f"* run at {corner}, 1.2 V, 27 C\n{params}\n.end\n{overrides}\n")
    (folder / "run.log").write_text(f"{log_extra}Total analysis time (seconds) = {cpu}\n"
                                    "Accepted timepoints = 1000\nRejected timepoints = 10\n")
    (folder / "post.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))
    return folder


def test_spice_numbers():
    assert convergence.spice_number("2p") == pytest.approx(2e-12)
    assert convergence.spice_number("10n") == pytest.approx(1e-8)
    assert convergence.spice_number("3.0") == 3.0
    assert convergence.spice_number("1meg") == 1e6
    with pytest.raises(MeasureError):
        convergence.spice_number("two")


def test_later_param_overrides_the_deck():
    text = ".param max_step = 0\n.param xtrtol = 1\n.param gear = 0\n.param reltol = 1e-3\n.param max_step=2p\n"
    assert convergence.deck_settings(text) == {"max_step": 2e-12, "xtrtol": 1.0, "gear": 0.0, "reltol": 1e-3}
    assert convergence.deck_settings(text.replace(".param reltol = 1e-3\n", ""), {"reltol": 1e-4})["reltol"] == 1e-4
    with pytest.raises(MeasureError):
        convergence.deck_settings(".param xtrtol = 1\n")


def test_gain_error_is_a_voltage_ratio():
    assert convergence.error_of("gain_db", 17.0 + 20 * math.log10(1.02), 17.0) == pytest.approx(0.02)
    assert convergence.error_of("rise_mv", 30.3, 30.0) == pytest.approx(0.01)
    assert convergence.error_of("pass_flag", 0, 1) == math.inf


# two settings that hold, one cheaper; the cheaper wins whichever order the
# runs come in, and a setting that misses by 1.5% is never chosen
@pytest.mark.parametrize("cheap_first", [True, False])
def test_cheapest_setting_that_holds_is_chosen(tmp_path, cheap_first):
    reference = {"max_step": 2e-12}
    write_run(tmp_path, "testmode", "tt", reference, 900, {"rise_mv": 30.0, "pass_flag": 1})
    trials = [({"xtrtol": 3}, 50, 30.2), ({"xtrtol": 2}, 80, 30.1), ({"xtrtol": 7}, 30, 30.45)]
    if not cheap_first:
        trials.reverse()
    for setting, cpu, rise in trials:
        write_run(tmp_path, "testmode", "tt", setting, cpu, {"rise_mv": rise, "pass_flag": 1})
    write_run(tmp_path, "testmode", "tt", {"xtrtol": 1}, 100, {"rise_mv": 30.0, "pass_flag": 1})

    runs = convergence.find_runs([tmp_path])
    references, trials, choices = convergence.study(runs, FORMER)
    chosen = choices["test sequences"]
    assert chosen["setting"] == {"max_step": 0.0, "xtrtol": 3.0, "gear": 0.0, "reltol": 1e-3}
    assert chosen["cost"] == 50 and chosen["former_cost"] == 100
    held = {trial["setting"]["xtrtol"]: trial["held"] for trial in trials}
    assert held == {1.0: True, 2.0: True, 3.0: True, 7.0: False}


def test_setting_must_hold_at_every_reference(tmp_path):
    for corner, rise in (("tt", 30.0), ("ss_hot", 25.0)):
        write_run(tmp_path, "testmode", corner, {"max_step": 2e-12}, 900, {"rise_mv": rise, "pass_flag": 1})
    write_run(tmp_path, "testmode", "tt", {"xtrtol": 3}, 50, {"rise_mv": 30.0, "pass_flag": 1})
    write_run(tmp_path, "testmode", "ss_hot", {"xtrtol": 3}, 50, {"rise_mv": 24.0, "pass_flag": 1})
    write_run(tmp_path, "testmode", "tt", {"xtrtol": 2}, 70, {"rise_mv": 30.0, "pass_flag": 1})
    choices = convergence.study(convergence.find_runs([tmp_path]), FORMER)[2]
    assert choices["test sequences"]["setting"] is None


def test_flag_change_and_failed_run_do_not_hold(tmp_path):
    write_run(tmp_path, "autotone", "tt", {"max_step": 2e-12}, 900, {"rise_mv": 30.0, "pass_flag": 1})
    write_run(tmp_path, "autotone", "tt", {"xtrtol": 3}, 50, {"rise_mv": 30.0, "pass_flag": 0})
    write_run(tmp_path, "autotone", "tt", {"xtrtol": 2}, 60, {"rise_mv": 30.0, "pass_flag": 1},
              log_extra="Timestep too small\n")
    trials = convergence.study(convergence.find_runs([tmp_path]), FORMER)[1]
    assert [trial["held"] for trial in trials] == [False, False]
    assert sorted(str(trial["failure"]) for trial in trials) == ["None", "timestep too small"]


def test_record_names_missing_references(tmp_path):
    write_run(tmp_path, "chain", "tt", {"max_step": 2e-12}, 900, {"gain_db": 17.0})
    write_run(tmp_path, "chain", "tt", {"gear": 0}, 50, {"gain_db": 17.05})
    text = convergence.record(convergence.find_runs([tmp_path]), FORMER, "cmd", "abc")
    assert "No reference was finished for testmode at tt" in text
    assert "trapezoidal, xtrtol 1, reltol 0.0001, max step of the tran line" in text


def test_garbled_or_empty_folders_fail(tmp_path, capsys):
    assert convergence.main([str(tmp_path)]) == 2
    folder = write_run(tmp_path, "chain", "tt", {"max_step": 2e-12}, 900, {"gain_db": 17.0})
    (folder / "run.sp").write_text("garbled\n")
    assert convergence.main([str(tmp_path)]) == 2
