# ============================================================================
# test_summer_step.py  Summer step figures and second-order fit
# ============================================================================

import numpy as np
import pytest

from rotsa import summer_step

T = 7.8125e-9
DECK = {"sum_step_t0_s": 1.05e-9, "sum_step_before_s": 0.9e-9, "sum_step_final_s": 39.5e-9,
        "sum_step_period_s": T}


def synthesized(fn_hz, zeta, start=0.15, size=0.25):
    """The stab bench's record of a second-order step of size volts."""
    time = np.arange(0.0, 40e-9, 20e-12)
    value = start + size * summer_step.second_order_step(time - DECK["sum_step_t0_s"], fn_hz, zeta)
    value[time < DECK["sum_step_t0_s"]] = start
    return time, value


@pytest.mark.parametrize("fn_hz, zeta", [(70e6, 0.5), (200e6, 1.6)])
@pytest.mark.parametrize("size", [0.25, -0.25])
def test_fit_known_answer(fn_hz, zeta, size):
    time, value = synthesized(fn_hz, zeta, size=size)
    figures = summer_step.step_figures(time, value, DECK)
    assert figures["fn_sum_mhz"] == pytest.approx(fn_hz / 1e6, rel=0.01)
    assert figures["fn_sum_clk"] == pytest.approx(fn_hz * T, rel=0.01)
    assert figures["zeta_sum"] == pytest.approx(zeta, rel=0.01)
    assert figures["fit_rms_sum_pct"] < 0.1


def test_overshoot_and_error_one_clock_after():
    # zeta 0.5: overshoot 100 exp(-pi zeta / sqrt(1 - zeta^2)) = 16.3%
    time, value = synthesized(70e6, 0.5)
    figures = summer_step.step_figures(time, value, DECK)
    assert figures["overshoot_sum_pct"] == pytest.approx(16.3, abs=0.1)
    expected = 100 * (summer_step.second_order_step(T, 70e6, 0.5) - 1)
    assert figures["err1t_sum_pct"] == pytest.approx(float(expected), abs=0.05)
    assert figures["err1t_sum_pct"] > 5


def test_slow_step_is_short_one_clock_after():
    time, value = synthesized(20e6, 1.0, size=-0.3)
    figures = summer_step.step_figures(time, value, DECK)
    assert figures["err1t_sum_pct"] < -50
    assert figures["overshoot_sum_pct"] < 0.01


def test_critical_damping_is_continuous():
    time = np.linspace(0, 20e-9, 200)
    critical = summer_step.second_order_step(time, 100e6, 1.0)
    near = summer_step.second_order_step(time, 100e6, 1.0 + 1e-4)
    assert np.max(np.abs(critical - near)) < 1e-3


def test_no_step_fails():
    time = np.arange(0.0, 40e-9, 20e-12)
    with pytest.raises(summer_step.StepError):
        summer_step.step_figures(time, np.full_like(time, 0.2), DECK)


def test_short_record_fails():
    time, value = synthesized(100e6, 0.8)
    keep = time < 20e-9
    with pytest.raises(summer_step.StepError):
        summer_step.step_figures(time[keep], value[keep], DECK)


def test_times_out_of_order_fail():
    time, value = synthesized(100e6, 0.8)
    with pytest.raises(summer_step.StepError):
        summer_step.step_figures(time, value, dict(DECK, sum_step_period_s=50e-9))


def write_run(folder, time, value, log=None):
    np.savetxt(folder / "sumstep.txt", np.column_stack([time, value]))
    if log is None:
        log = "".join(f"{name} = {value:.6g}\n" for name, value in DECK.items())
    (folder / "run.log").write_text(log)


def test_measure_reads_the_run(tmp_path):
    time, value = synthesized(150e6, 0.7)
    write_run(tmp_path, time, value)
    figures = summer_step.measure(tmp_path)
    assert figures["fn_sum_mhz"] == pytest.approx(150, rel=0.01)
    assert figures["zeta_sum"] == pytest.approx(0.7, rel=0.01)


def test_garbled_waveform_fails(tmp_path):
    time, value = synthesized(150e6, 0.7)
    write_run(tmp_path, time, value)
    (tmp_path / "sumstep.txt").write_text("0 0.1\n1e-9 garbled\n2e-9 0.3\n")
    with pytest.raises(summer_step.StepError):
        summer_step.measure(tmp_path)
    assert summer_step.main([str(tmp_path)]) == 1


def test_missing_waveform_and_times_fail(tmp_path):
    time, value = synthesized(150e6, 0.7)
    write_run(tmp_path, time, value, log="sum_step_t0_s = 1.05e-09\n")
    with pytest.raises(summer_step.StepError):
        summer_step.measure(tmp_path)
    write_run(tmp_path, time, value)
    (tmp_path / "sumstep.txt").unlink()
    with pytest.raises(summer_step.StepError):
        summer_step.measure(tmp_path)
