import numpy as np
import pytest

from measure import MeasureError, model_cases, sampled_loop

LOOP = {"kp_code": [134], "kdco_hz_per_lsb": [164.5e3], "f_dco_hz": [1e9], "ref_period_s": [1e-8],
        "tau_s": [27.26e-12], "div_n": [10], "band": [3], "fine": [956]}


def log(figures, checks=5, failures=0, extra=""):
    lines = [f"figure {name} {one}" for name, value in figures.items()
             for one in (value if isinstance(value, list) else [value])]
    lines += [f"FAIL check {index}" for index in range(failures)]
    lines.append(f"tb_igla_model: {checks} checks, {failures} failures")
    return "\n".join(lines) + "\n" + extra


def result(name, kind, figures, failures=0, output="", divide=10):
    parsed = model_cases.parse_log(log(figures, failures=failures))
    parsed.update(name=name, kind=kind, output=output, divide=divide)
    return parsed


def test_parse_reads_figures_and_failures():
    parsed = model_cases.parse_log(log({"coldstart_us": 8.5, "kp_code": 134}, failures=2))
    assert parsed["failures"] == 2 and parsed["checks"] == 5
    assert model_cases.last(parsed, "coldstart_us") == 8.5
    assert model_cases.last(parsed, "kp_code") == 134


def test_model_assertions_count_as_failures():
    parsed = model_cases.parse_log("FAIL dco: band unknown\n" + log({}))
    assert parsed["failures"] == 1


@pytest.mark.parametrize("text", [
    "figure coldstart_us 8.5\n",
    log({"coldstart_us": "fast"}),
    log({"coldstart_us": "nan"}),
    "figure x\n" + log({}),
    log({}, failures=1).replace("FAIL check 0\n", ""),
])
def test_garbled_or_unfinished_log_fails(text):
    with pytest.raises(MeasureError):
        model_cases.parse_log(text)


def test_missing_figure_fails():
    with pytest.raises(MeasureError):
        model_cases.last(model_cases.parse_log(log({})), "relock_us")


# -3 dB point of the LOOP figures (alpha 0.1264) by the sampled loop's latency
LOOP_MHZ = {1: 3.16, 2: 3.86}


def test_alpha_of_the_typical_loop():
    parsed = model_cases.parse_log(log(LOOP))
    expected = 134 / 64 * 164.5e3 / 1e9 * 1e-8 / 27.26e-12
    assert model_cases.loop_alpha(parsed) == pytest.approx(expected)
    assert model_cases.loop_alpha(parsed) == pytest.approx(0.1264, rel=1e-3)
    assert model_cases.bandwidth_mhz(parsed) == pytest.approx(LOOP_MHZ[model_cases.LOOP_LATENCY], rel=0.01)


def test_the_loop_has_the_second_capture_stage():
    assert model_cases.LOOP_LATENCY == 2


def test_doubled_gain_widens_the_loop():
    doubled = dict(LOOP, kp_code=[268])
    assert model_cases.bandwidth_mhz(model_cases.parse_log(log(doubled))) > 1.5 * model_cases.bandwidth_mhz(
        model_cases.parse_log(log(LOOP)))


@pytest.mark.parametrize("values, expected", [([2.6, 3.2], 2.6), ([3.2, 2.6], 2.6), ([3.9, 2.7], 3.9),
                                              ([2.7, 3.9], 3.9), ([4.4, 2.4], 4.4), ([2.4, 4.4], 4.4)])
def test_worst_bandwidth_has_least_margin(values, expected):
    assert model_cases.worst_bandwidth(values) == expected


@pytest.mark.parametrize("values", [[8.2, 9.7], [9.7, 8.2]])
def test_worst_is_largest_in_either_order(values):
    assert model_cases.worst(values) == 9.7


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        model_cases.worst([])
    with pytest.raises(MeasureError):
        model_cases.worst_bandwidth([])


def write_step(path, alpha, tau, step_sample=21, samples=100, lag=-5e-12, offset_steps=0.0):
    ideal = sampled_loop.step_response(alpha, alpha / 32, 2.0, samples - step_sample, model_cases.LOOP_LATENCY)
    errors = [lag] * step_sample + list(lag - (ideal + offset_steps) * tau)
    path.write_text(f"# step tau_s={tau:.6e} step_sample={step_sample}\n" + "".join(f"{value:.6e}\n" for value in errors))


def test_step_matching_the_sampled_loop_agrees(tmp_path):
    alpha = model_cases.loop_alpha(model_cases.parse_log(log(LOOP)))
    write_step(tmp_path / "step.txt", alpha, 27.26e-12)
    header, errors = model_cases.read_series(tmp_path / "step.txt")
    lead = model_cases.step_lead_steps(errors, int(header["step_sample"]), float(header["tau_s"]))
    assert lead[0] == pytest.approx(2.0, abs=1e-3)
    assert model_cases.step_error_pct(lead, alpha) < 0.1


def test_step_of_the_wrong_sign_disagrees(tmp_path):
    alpha = model_cases.loop_alpha(model_cases.parse_log(log(LOOP)))
    write_step(tmp_path / "step.txt", alpha, 27.26e-12)
    header, errors = model_cases.read_series(tmp_path / "step.txt")
    lead = model_cases.step_lead_steps(-errors, int(header["step_sample"]), float(header["tau_s"]))
    assert model_cases.step_error_pct(lead, alpha) > 150


def test_step_at_double_gain_disagrees(tmp_path):
    alpha = model_cases.loop_alpha(model_cases.parse_log(log(LOOP)))
    write_step(tmp_path / "step.txt", 2 * alpha, 27.26e-12)
    header, errors = model_cases.read_series(tmp_path / "step.txt")
    lead = model_cases.step_lead_steps(errors, int(header["step_sample"]), float(header["tau_s"]))
    assert model_cases.step_error_pct(lead, alpha) > model_cases.STEP_ERROR_LIMIT_PCT


@pytest.mark.parametrize("text", ["", "0.1e-12\n", "# h\n1e-12\nfast\n", "# h\n1e-12\nnan\n", "# h\n"])
def test_garbled_series_fails(tmp_path, text):
    path = tmp_path / "series.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        model_cases.read_series(path)


def test_missing_series_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_cases.read_series(tmp_path / "none.txt")


def full_results(tmp_path, relock=(1.2, 2.1), coldstart=(8.8, 9.7), search=(1, 1)):
    alpha = model_cases.loop_alpha(model_cases.parse_log(log(LOOP)))
    write_step(tmp_path / "step.txt", alpha, 27.26e-12)
    results = [result(f"coldstart_n{n}_p0", "coldstart", dict(LOOP, div_n=[n], coldstart_us=[value]), divide=n)
               for n, value in zip((6, 10), coldstart)]
    results += [result(f"relock_{index}", "relock", {"relock_us": value}) for index, value in enumerate(relock)]
    results += [result(f"error_{index}", "out_of_range", {"search_error": value}) for index, value in enumerate(search)]
    results.append(result("step", "step", LOOP, output="step.txt"))
    results.append(result("dead_ring", "dead_ring", {}, failures=1))
    return results


@pytest.mark.parametrize("order", [1, -1])
def test_case_figures_pick_the_worst(tmp_path, order):
    figures, problems = model_cases.case_figures(full_results(tmp_path, relock=(1.2, 2.1)[::order],
                                                              coldstart=(8.8, 9.7)[::order]), tmp_path)
    assert problems == []
    assert figures["relock_us"] == 2.1 and figures["coldstart_us"] == 9.7
    assert figures["search_error"] == 1
    assert figures["cases"] == 8 and figures["failures"] == 1
    assert figures["bandwidth_mhz"] == pytest.approx(LOOP_MHZ[model_cases.LOOP_LATENCY], rel=0.01)
    assert figures["step_error_pct"] < 1


@pytest.mark.parametrize("search", [(1, 0), (0, 1)])
def test_one_reference_without_search_error_clears_it(tmp_path, search):
    figures, _ = model_cases.case_figures(full_results(tmp_path, search=search), tmp_path)
    assert figures["search_error"] == 0


def test_relock_without_lock_leaves_no_figure(tmp_path):
    results = full_results(tmp_path)
    results[2]["figures"].pop("relock_us")
    figures, problems = model_cases.case_figures(results, tmp_path)
    assert figures["relock_us"] is None and problems


def test_missing_step_response_is_a_failure(tmp_path):
    results = full_results(tmp_path)
    (tmp_path / "step.txt").unlink()
    figures, problems = model_cases.case_figures(results, tmp_path)
    assert figures["failures"] == 2 and problems


def ratio_results(coldstart, relock):
    """Cold starts and relocks, two of each a ratio, from {ratio: (first, second)}."""
    results = []
    for divide, values in coldstart.items():
        results += [result(f"coldstart_n{divide}_p{index}", "coldstart", {"coldstart_us": value}, divide=divide)
                    for index, value in enumerate(values)]
    for divide, values in relock.items():
        results += [result(f"relock_n{divide}_{index}", "relock", {"relock_us": value}, divide=divide)
                    for index, value in enumerate(values)]
    return results


@pytest.mark.parametrize("order", [1, -1])
def test_worst_at_each_ratio_and_over_all(tmp_path, order):
    coldstart = {6: (9.1, 9.6), 7: (10.2, 9.9), 9: (15.2, 14.5), 10: (9.7, 9.8)}
    relock = {6: (1.1, 3.4), 9: (1.6, 1.2), 10: (1.4, 1.3)}
    results = ratio_results({n: v[::order] for n, v in coldstart.items()}, {n: v[::order] for n, v in relock.items()})
    figures, _ = model_cases.case_figures(results[::order], tmp_path, divides=(6, 7, 9, 10))
    assert figures["coldstart_us"] == 15.2 and figures["relock_us"] == 3.4
    assert figures["coldstart_n6_us"] == 9.6 and figures["coldstart_n7_us"] == 10.2
    assert figures["coldstart_n9_us"] == 15.2 and figures["coldstart_n10_us"] == 9.8
    assert figures["relock_n6_us"] == 3.4 and figures["relock_n9_us"] == 1.6 and figures["relock_n10_us"] == 1.4
    assert "relock_n7_us" not in figures


def test_a_case_without_its_figure_leaves_its_ratio_out(tmp_path):
    results = ratio_results({6: (9.1,), 9: (9.4,)}, {6: (1.1,), 9: (1.6,)})
    results.append(result("coldstart_n9_p5", "coldstart", {"entry_phase": 5}, failures=1, divide=9))
    figures, problems = model_cases.case_figures(results, tmp_path, divides=(6, 9))
    assert figures["coldstart_us"] is None and figures["coldstart_n9_us"] is None
    assert figures["coldstart_n6_us"] == 9.1
    assert any("coldstart_n9_p5" in problem for problem in problems)


@pytest.mark.parametrize("divide", [None, 5, 11, "9"])
def test_a_case_without_a_valid_ratio_fails(tmp_path, divide):
    results = ratio_results({6: (9.1,)}, {})
    results[0]["divide"] = divide
    if divide is None:
        del results[0]["divide"]
    with pytest.raises(MeasureError):
        model_cases.case_figures(results, tmp_path)


def test_bandwidth_needs_every_ratio(tmp_path):
    results = [result(f"coldstart_n{n}_p0", "coldstart", dict(LOOP, div_n=[n], coldstart_us=[9.0]), divide=n)
               for n in (6, 7, 8, 10)]
    figures, problems = model_cases.case_figures(results, tmp_path, divides=(6, 7, 8, 9, 10))
    assert figures["bandwidth_mhz"] is None and "bandwidth_n9_mhz" not in figures
    assert figures["bandwidth_n8_mhz"] == pytest.approx(LOOP_MHZ[model_cases.LOOP_LATENCY], rel=0.01)
    assert any("bandwidth" in problem for problem in problems)


@pytest.mark.parametrize("order", [1, -1])
def test_bandwidth_is_the_worst_over_every_ratio(tmp_path, order):
    gains = {6: 134, 7: 140, 8: 120, 9: 134, 10: 200}
    results = [result(f"coldstart_n{n}_p0", "coldstart", dict(LOOP, div_n=[n], kp_code=[kp], coldstart_us=[9.0]),
                      divide=n) for n, kp in gains.items()][::order]
    figures, _ = model_cases.case_figures(results, tmp_path, divides=tuple(gains))
    widest = figures["bandwidth_n10_mhz"]
    assert widest > 4.0
    assert figures["bandwidth_mhz"] == widest
    assert figures["bandwidth_n8_mhz"] < figures["bandwidth_n6_mhz"] < figures["bandwidth_n7_mhz"]


def test_bandwidth_follows_the_loop_latency(monkeypatch):
    parsed = model_cases.parse_log(log(LOOP))
    monkeypatch.setattr(model_cases, "LOOP_LATENCY", 1)
    one = model_cases.bandwidth_mhz(parsed)
    monkeypatch.setattr(model_cases, "LOOP_LATENCY", 2)
    two = model_cases.bandwidth_mhz(parsed)
    assert (one, two) == (pytest.approx(LOOP_MHZ[1], rel=0.01), pytest.approx(LOOP_MHZ[2], rel=0.01))
    alpha = model_cases.loop_alpha(parsed)
    assert two == pytest.approx(sampled_loop.bandwidth_hz(alpha, alpha / 32, 1e-8, 2) / 1e6)
    assert two > 1.1 * one


@pytest.mark.parametrize("made, judged", [(1, 2), (2, 1)])
def test_step_judged_at_another_latency_disagrees(tmp_path, made, judged):
    alpha = model_cases.loop_alpha(model_cases.parse_log(log(LOOP)))
    ideal = sampled_loop.step_response(alpha, alpha / 32, 2.0, 80, made)
    assert model_cases.step_error_pct(ideal, alpha, latency_cycles=made) < 1e-9
    assert model_cases.step_error_pct(ideal, alpha, latency_cycles=judged) > 10


# The step figure is the mean of every step case's response
def step_results(tmp_path, offsets, kp=None):
    alpha = model_cases.loop_alpha(model_cases.parse_log(log(LOOP)))
    results = []
    for index, offset in enumerate(offsets):
        write_step(tmp_path / f"step_{index}.txt", alpha, 27.26e-12, offset_steps=offset)
        loop = dict(LOOP) if kp is None else dict(LOOP, kp_code=[kp[index]])
        results.append(result(f"step_{index}", "step", loop, output=f"step_{index}.txt"))
    return results


@pytest.mark.parametrize("offsets", [(0.6, -0.6), (-0.6, 0.6)])
def test_mean_step_cancels_opposite_errors(tmp_path, offsets):
    # each case alone lies 0.6 of a step (30 % of the 2 step response) off the sampled loop
    figures, problems = model_cases.case_figures(step_results(tmp_path, offsets), tmp_path)
    assert figures["step_error_pct"] < 0.1 and figures["failures"] == 0
    assert figures["step_error_single_max_pct"] == pytest.approx(30.0, abs=0.2)
    assert not [problem for problem in problems if "step" in problem]


def test_mean_step_keeps_a_common_error(tmp_path):
    figures, problems = model_cases.case_figures(step_results(tmp_path, (0.6, 0.6)), tmp_path)
    assert figures["step_error_pct"] == pytest.approx(30.0, abs=0.2)
    assert figures["failures"] == 1 and [problem for problem in problems if "step" in problem]


def test_a_missing_step_case_leaves_no_step_figure(tmp_path):
    results = step_results(tmp_path, (0.0, 0.0))
    (tmp_path / "step_1.txt").unlink()
    figures, problems = model_cases.case_figures(results, tmp_path)
    assert "step_error_pct" not in figures and figures["failures"] == 1
    assert [problem for problem in problems if "step_1" in problem]


def test_step_cases_at_different_gains_each_meet_their_own_loop(tmp_path):
    alphas = []
    for index, kp in enumerate((134, 110)):
        loop = dict(LOOP, kp_code=[kp])
        alphas.append(model_cases.loop_alpha(model_cases.parse_log(log(loop))))
        write_step(tmp_path / f"step_{index}.txt", alphas[-1], 27.26e-12)
    results = [result(f"step_{index}", "step", dict(LOOP, kp_code=[kp]), output=f"step_{index}.txt")
               for index, kp in enumerate((134, 110))]
    figures, _ = model_cases.case_figures(results, tmp_path)
    assert figures["step_error_pct"] < 0.1
    # held against one gain alone, the other step would not agree
    _, errors = model_cases.read_series(tmp_path / "step_1.txt")
    lead = model_cases.step_lead_steps(errors, 21, 27.26e-12)
    assert model_cases.step_error_pct(lead, alphas[0]) > 1


def test_mean_step_needs_a_gain_for_each_step():
    with pytest.raises(MeasureError):
        model_cases.mean_step_error_pct([np.ones(20)], [0.1, 0.1])
