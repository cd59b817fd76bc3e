"""Model bench driver tests"""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import model_run  # noqa: E402


def test_figures_in_reads_every_case():
    text = "progress line\nlock_time_us = 3.9\nlock_time_us = 4.4\njitter_ps = 0.7\n  bandwidth_mhz=6.2\n"
    found = model_run.figures_in(text)
    assert found["lock_time_us"] == [3.9, 4.4]
    assert found["jitter_ps"] == [0.7]
    assert found["bandwidth_mhz"] == [6.2]


def test_figures_in_skips_prefixed_lines():
    assert model_run.figures_in("fit: lc_fit_residual_mhz = 1.0\n") == {}


def test_figures_in_refuses_an_unreadable_number():
    with pytest.raises(model_run.RunError):
        model_run.figures_in("jitter_ps = 1.2.3\n")


@pytest.mark.parametrize("name, values, expected", [
    ("lock_time_us", [3.9, 4.4], 4.4),
    ("lock_time_us", [4.4, 3.9], 4.4),
    ("i_leads_q_pct", [100.0, 90.0], 90.0),
    ("i_leads_q_pct", [90.0, 100.0], 90.0),
    ("phase_margin_deg", [61.0, 54.0], 54.0),
    ("phase_margin_deg", [54.0, 61.0], 54.0),
    ("jitter_ps", [0.6, 0.9], 0.9),
    ("lor_flag_periods", [14.0, 9.0], 14.0),
])
def test_worst_over_cases(name, values, expected):
    assert model_run.worst(name, values) == expected


def test_worst_fails_on_a_missing_or_bad_figure():
    with pytest.raises(model_run.RunError):
        model_run.worst("jitter_ps", [])
    with pytest.raises(model_run.RunError):
        model_run.worst("jitter_ps", [float("nan")])
    with pytest.raises(model_run.RunError):
        model_run.worst("bandwidth_mhz", [5.0, 6.0])


def test_a_missing_step_fails():
    with pytest.raises(model_run.RunError):
        model_run.step("noise", ["python3", "model/no_such_script.py"])


def test_a_failing_step_fails(tmp_path, monkeypatch):
    script = tmp_path / "fails.py"
    script.write_text("import sys\nprint('jitter_ps = 0.5')\nsys.exit(3)\n")
    monkeypatch.setattr(model_run, "ROOT", tmp_path)
    with pytest.raises(model_run.RunError):
        model_run.step("noise", ["python3", "fails.py"])


def test_a_step_returns_its_figures(tmp_path, monkeypatch):
    script = tmp_path / "works.py"
    script.write_text("print('case a')\nprint('jitter_ps = 0.5')\nprint('jitter_ps = 0.8')\n")
    monkeypatch.setattr(model_run, "ROOT", tmp_path)
    assert model_run.step("noise", ["python3", "works.py"]) == ({"jitter_ps": [0.5, 0.8]}, 0)


def test_a_step_may_pass_a_named_status(tmp_path, monkeypatch):
    script = tmp_path / "faults.py"
    script.write_text("import sys\nprint('lock_time_us = 4.2')\nsys.exit(1)\n")
    monkeypatch.setattr(model_run, "ROOT", tmp_path)
    assert model_run.step("scenarios", ["python3", "faults.py"], passing=(0, 1)) == ({"lock_time_us": [4.2]}, 1)
    with pytest.raises(model_run.RunError):
        model_run.step("scenarios", ["python3", "faults.py"])


def test_set_params_needs_each_name_once():
    deck = "title\n.param tseg=16n t_core=9 t_tail=2\n"
    assert ".param tseg=16n t_core=9.5 t_tail=2\n" in model_run.set_params(deck, {"t_core": 9.5})
    with pytest.raises(model_run.RunError):
        model_run.set_params(deck, {"t_hot": 1.0})
    with pytest.raises(model_run.RunError):
        model_run.set_params(deck + ".param t_core=3\n", {"t_core": 1.0})


def test_includes_point_at_the_corner_and_the_blocks():
    deck = ".include header.spice\n.include netlist.spice\n.include blocks/qvco_osc.spice\n"
    text = model_run.resolve_includes(deck, "/run/header.spice", "/run/cells.spice")
    assert ".include /run/header.spice" in text
    assert ".include /run/cells.spice" in text
    assert str(model_run.ROOT / "blocks" / "qvco_osc.spice") in text
    with pytest.raises(model_run.RunError):
        model_run.resolve_includes(".include blocks/nothing.spice\n", "h", "n")


def test_every_deck_exists():
    for name in model_run.DECKS:
        deck = "osc" if name in model_run.TUNING_DECKS else name
        assert (model_run.ROOT / "benches" / f"model_{deck}.sp").is_file()


def test_points_fill_the_tuning_deck():
    deck = (model_run.ROOT / "benches" / "model_osc.sp").read_text()
    text = model_run.expand_points(deck, [(5, 0.35), (2, 0.75)])
    assert text.count("\nrun\n") == 2
    assert "alterparam band0=1\nalterparam band1=0\nalterparam band2=1\nalterparam step0=1\nalterparam step1=0\n" \
           "alterparam step2=1\nalterparam vt=0.35\nalterparam finj=1e+10" in text
    assert "alterparam band0=0\nalterparam band1=1\nalterparam band2=0\nalterparam step0=0\nalterparam step1=1\n" \
           "alterparam step2=0\nalterparam vt=0.75" in text
    assert "wrdata point_1.dat" in text and "point_2" not in text
    with pytest.raises(model_run.RunError):
        model_run.expand_points("no block\n", [(4, 0.55)])


def test_tail_cells_fill_every_placeholder():
    for name in ("model_amp", "model_osc", "noise_isf"):
        deck = model_run.tail_cells.substitute((model_run.ROOT / "benches" / f"{name}.sp").read_text())
        assert "TAIL_" not in deck
        assert "iheat_xq0a 0 xosc.xtail.xq0a.t pwl(0 {t_tail/(rth4*1**0.9)} 100p 0)" in deck
        assert "iheat_xq6b 0 xosc.xtail.xq6b.t pwl(0 {t_tail/(rth4*4**0.9)} 100p 0)" in deck
        assert "\n.ic" not in deck
        if name.startswith("model"):
            assert "@q.xosc.xtail.xq7b.qnpn13g2[ic]" in deck


def test_tuning_decks_run_at_the_calibrated_code():
    values = model_run.deck_values("kvco", "tt", code=6)
    assert (values["tail_code0"], values["tail_code1"], values["tail_code2"]) == (0, 1, 1)
    assert "tail_code0" not in model_run.deck_values("amp", "tt")


def test_the_run_fails_without_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert model_run.main(["--decks", "ac"]) == 1


def test_only_the_order_runs_carry_the_injection():
    assert model_run.deck_values("order", "tt")["inject"] == 1
    for name in ("osc", "kvco"):
        values = model_run.deck_values(name, "ss_hot")
        assert values["inject"] == 0 and values["tstop"] == model_run.TUNING_STOP["ss_hot"]
        assert values["t_core"] == model_run.THERMAL["ss_hot"]["t_core"]
    assert model_run.deck_values("osc", "tt")["tstop"] < model_run.FORCED_RUN["tstop"]


@pytest.mark.parametrize("corner, lengths", [
    ("tt", [5, 3, 8, 10, 10, 8, 3, 3]),
    ("ss_hot", [5, 3, 3, 3, 8, 10, 10, 8]),
    ("ff_cold", [5, 8, 10, 10, 8, 3, 3, 3]),
])
def test_amplitude_slots_are_long_around_the_calibrated_code(corner, lengths):
    assert model_run.amplitude_slots(model_run.CALIBRATED_CODE[corner]) == lengths
    values = model_run.deck_values("amp", corner)
    ends = [values[f"end{step}"] for step in range(7)] + [values["tstop"]]
    assert ends == pytest.approx([sum(lengths[:step + 1]) * 1e-9 for step in range(8)])


def test_amplitude_slots_at_the_ends_of_the_codes():
    assert model_run.amplitude_slots(0) == [10, 10, 8, 3, 3, 3, 3, 3]
    assert model_run.amplitude_slots(1) == [8, 10, 10, 8, 3, 3, 3, 3]
    assert model_run.amplitude_slots(7) == [5, 3, 3, 3, 3, 3, 8, 10]


def test_the_amplitude_deck_takes_every_slot_end():
    deck = (model_run.ROOT / "benches" / "model_amp.sp").read_text()
    text = model_run.set_params(deck, model_run.deck_values("amp", "tt"))
    assert ".param end0=5e-09 end1=8e-09 end2=1.6e-08 end3=2.6e-08 end4=3.6e-08 end5=4.4e-08" in text


def fake_decks(monkeypatch, found):
    """Record the decks run and the code each ran at; the amplitude deck finds the code found."""
    runs = []

    def simulate(folder, name, values, points=None, part=(0, 1), frequencies=None):
        code = sum(values.get(f"tail_code{bit}", 0) << bit for bit in range(3))
        runs.append((name, code if name in model_run.TUNING_DECKS else None))
        return 1.0

    monkeypatch.setattr(model_run, "simulate", simulate)
    points = [(4, 0.55), (5, 0.35), (6, 0.75)]
    monkeypatch.setattr(model_run, "deck_points",
                        lambda folder, name: points if name in model_run.TUNING_DECKS else None)
    monkeypatch.setattr(model_run, "measured_code", lambda folder: found)
    monkeypatch.setattr(model_run, "survey_frequencies",
                        lambda folder, points: {(band, vtune): 9.9e9 for band, vtune in points})
    return runs


def test_kvco_runs_after_the_survey(tmp_path, monkeypatch):
    runs = fake_decks(monkeypatch, 3)
    seconds, failed = model_run.run_decks(tmp_path, "tt", list(model_run.DECKS), workers=1)
    assert failed == {}
    names = [name for name, _ in runs]
    parts = {name: model_run.SPLIT_DECKS.get(name, 1) for name in model_run.DECKS}
    assert sorted(names) == sorted(name for name in model_run.DECKS for _ in range(parts[name]))
    for later in ("kvco", "order"):
        assert min(index for index, name in enumerate(names) if name == later) > max(
            index for index, name in enumerate(names) if name == "osc")
    assert {code for name, code in runs if code is not None} == {3}
    assert sum(seconds.values()) == sum(parts.values())
    assert (tmp_path / "osc" / "points.json").is_file()


def test_tuning_decks_run_again_at_a_code_the_table_did_not_expect(tmp_path, monkeypatch):
    runs = fake_decks(monkeypatch, 6)
    model_run.run_decks(tmp_path, "ss_hot", list(model_run.DECKS), workers=2)
    first = sum(model_run.SPLIT_DECKS.get(name, 1) for name in model_run.DECKS)
    again = runs[first:]
    assert sorted(again) == [("band", 6), ("kvco", 6), ("kvco", 6), ("order", 6), ("osc", 6), ("osc", 6)]
    names = [name for name, _ in again]
    assert names.index("kvco") > len(names) - 1 - names[::-1].index("osc")


def test_split_parts_cover_every_point_once(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")

    class Done:
        returncode = 0

        def wait(self):
            return 0

    def popen(command, cwd, stdout, stderr):
        decks.append((cwd / command[-1]).read_text())
        return Done()

    monkeypatch.setattr(model_run.subprocess, "Popen", popen)
    points = [(band, 0.35) for band in range(5)]
    for part in range(2):
        model_run.simulate(tmp_path, "osc", model_run.deck_values("osc", "tt"), points, (part, 2))
    assert [deck.count("\nrun\n") for deck in decks] == [3, 2]
    written = sorted(int(word[len("point_"):-len(".dat")]) for deck in decks for word in deck.split()
                     if word.startswith("point_"))
    assert written == [0, 1, 2, 3, 4]
    assert "band 3 at 0.35" in decks[1] and "point_3.dat" in decks[1]


def test_a_failing_deck_fails_the_run(tmp_path, monkeypatch):
    fake_decks(monkeypatch, 3)

    def fails(folder, name, values, points=None, part=(0, 1), frequencies=None):
        raise model_run.RunError(f"ngspice failed in deck {name}")

    monkeypatch.setattr(model_run, "simulate", fails)
    with pytest.raises(model_run.RunError):
        model_run.run_decks(tmp_path, "tt", ["ac", "mon"], workers=2)


def test_a_failing_order_deck_fails_only_its_figure(tmp_path, monkeypatch):
    runs = fake_decks(monkeypatch, 3)
    passing = model_run.simulate

    def order_fails(folder, name, values, points=None, part=(0, 1), frequencies=None):
        if name == "order":
            raise model_run.RunError("ngspice failed in deck order (no operating point)")
        return passing(folder, name, values, points, part, frequencies)

    monkeypatch.setattr(model_run, "simulate", order_fails)
    seconds, failed = model_run.run_decks(tmp_path, "ff_cold", list(model_run.DECKS), workers=2)
    assert list(failed) == ["order"] and "no operating point" in failed["order"]
    assert {name for name, _ in runs} == set(model_run.DECKS) - {"order"}
    withheld = model_run.withheld_figures({"order": failed["order"]})
    assert list(withheld) == ["i_leads_q_pct"]
    with pytest.raises(model_run.RunError):
        model_run.withheld_figures({"osc": "failed"})


def test_the_order_deck_takes_the_survey_frequency(tmp_path, monkeypatch):
    monkeypatch.setattr(model_run.fit, "reduce_oscillator",
                        lambda folder: {"measured": [[0, 0.75, 9.71e9], [4, 0.55, 9.95e9], [7, 0.35, 10.4e9]]})
    found = model_run.survey_frequencies(tmp_path, [(0, 0.75), (7, 0.35)])
    assert found == {(0, 0.75): 9.71e9, (7, 0.35): 10.4e9}
    deck = (model_run.ROOT / "benches" / "model_osc.sp").read_text()
    text = model_run.expand_points(deck, [(0, 0.75), (7, 0.35)], frequencies=found)
    assert "alterparam finj=9.71e+09" in text and "alterparam finj=1.04e+10" in text
    with pytest.raises(model_run.RunError):
        model_run.survey_frequencies(tmp_path, [(1, 0.75)])


def test_the_injection_is_zero_before_it_starts():
    deck = (model_run.ROOT / "benches" / "model_osc.sp").read_text()
    sources = [line for line in deck.splitlines() if line.lower().startswith("iinj")]
    assert sources == []
    assert deck.count("min(max((time-{tinj})") == 4


def test_the_band_step_deck_steps_the_code():
    values = model_run.deck_values("band", "tt")
    assert values["inject"] == 0 and values["tstep"] == model_run.fit.BAND_STEP_AT["tt"]
    assert values["tstop"] == pytest.approx(model_run.fit.BAND_STEP_AT["tt"] + model_run.fit.BAND_STEP_RUN)
    assert model_run.deck_values("band", "ss_hot")["tstep"] == 6e-9
    assert model_run.deck_values("osc", "tt").get("tstep") is None
    deck = (model_run.ROOT / "benches" / "model_osc.sp").read_text()
    text = model_run.expand_points(deck, [model_run.BAND_STEP])
    assert "alterparam band2=1\nalterparam step0=1\nalterparam step1=1\nalterparam step2=0\n" in text


def test_a_failed_order_deck_leaves_its_figure_out_and_the_rest_in(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(model_run, "run_decks", lambda folder, corner, decks: ({"ac 0": 1.0}, {"order": "no op"}))
    printed = {"scenarios": {"lock_time_us": [4.2], "lor_flag_periods": [13.0], "i_leads_q_pct": [100.0]},
               "linear": {"bandwidth_mhz": [6.0], "phase_margin_deg": [62.0]}, "noise": {"jitter_ps": [0.7]}}
    commands = []

    def step(name, command, passing=(0,)):
        commands.append(command)
        if name == "fit":
            (tmp_path / "params.json").write_text(
                '{"vco": {"lc_fit": {"residual_hz": 1e6}}, "faults": {"order": "ngspice failed in it"}}')
            return {}, 0
        return printed[name], 0

    monkeypatch.setattr(model_run, "step", step)
    assert model_run.main([]) == 0
    out = capsys.readouterr().out
    assert "--failed" in commands[0] and "order" in commands[0]
    assert "i_leads_q_pct =" not in out and "i_leads_q_pct is not given" in out
    for name in ("lock_time_us = 4.2", "bandwidth_mhz = 6", "phase_margin_deg = 62", "jitter_ps = 0.7"):
        assert name in out
