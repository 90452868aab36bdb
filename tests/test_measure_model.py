from pathlib import Path

import numpy as np
import pytest

from cuastim_measure import MeasureError
from cuastim_measure import model as fit
from cuastim_measure.channel import phase_currents, phase_means

PULSE = Path(__file__).parent / "cases" / "measure" / "model_pulse.txt"


def regulator_sweep(r1=1.15e6, v_rest=2.1, ceiling=4.98):
    i_fb = np.arange(0, 8e-6, 0.05e-6)
    return i_fb, np.minimum(v_rest + r1 * i_fb, ceiling)


def test_regulator_known_answer():
    i_fb, v_int = regulator_sweep()
    found = fit.regulator(i_fb, v_int, vref=1.2, v_supply=5.0)
    assert found["r1"] == pytest.approx(1.15e6, rel=1e-9)
    assert found["v_rest"] == pytest.approx(2.1, abs=1e-9)
    assert found["r2"] == pytest.approx(1.15e6 * 1.2 / 0.9, rel=1e-9)
    assert found["v_drop"] == pytest.approx(0.02, abs=1e-9)


def test_regulator_halved_r1_reads_half():
    i_fb, v_int = regulator_sweep(r1=0.575e6)
    found = fit.regulator(i_fb, v_int, vref=1.2, v_supply=5.0)
    assert found["r1"] == pytest.approx(0.575e6, rel=1e-9)


def test_regulator_falling_rail_fails():
    i_fb, v_int = regulator_sweep()
    with pytest.raises(MeasureError, match="falls"):
        fit.regulator(i_fb, 7.0 - v_int, vref=1.2, v_supply=5.0)


def test_regulator_sweep_short_of_ceiling_fails():
    i_fb, v_int = regulator_sweep(ceiling=20.0)
    with pytest.raises(MeasureError, match="ceiling"):
        fit.regulator(i_fb, v_int, vref=1.2, v_supply=5.0)


def source_sweep(i_sat=310e-6, knee=0.065, sharpness=0.98, slope=1e-3, step=0.002):
    v_sd = np.arange(0, 2.1, step)
    return v_sd, i_sat * fit.triode(v_sd, knee, sharpness) * (1 + slope * (v_sd - 1.0))


def test_triode_shape():
    assert fit.triode(0.0, 0.065, 1.0) == 0.0
    assert fit.triode(-0.1, 0.065, 1.0) == 0.0
    assert fit.triode(0.065, 0.065, 1.0) == pytest.approx(1 - np.exp(-1))
    assert fit.triode(0.13, 0.065, 2.0) == pytest.approx(1 - np.exp(-4))
    assert fit.triode(1.0, 0.065, 1.0) == pytest.approx(1.0, abs=1e-6)


def test_source_known_answer():
    v_sd, current = source_sweep()
    found = fit.source(v_sd, current, 31e-6, 1.0)
    assert found["ratio"] == pytest.approx(10.0, rel=1e-6)
    assert found["lambda"] == pytest.approx(1e-3, rel=1e-3)
    assert found["v_knee"] == pytest.approx(0.065, rel=1e-3)
    assert found["sharpness"] == pytest.approx(0.98, rel=1e-3)


def test_source_ratio_follows_dac_current():
    v_sd, current = source_sweep()
    assert fit.source(v_sd, current, 62e-6, 1.0)["ratio"] == pytest.approx(5.0, rel=1e-6)


def test_source_edge_moves_with_the_curve():
    v_sd, current = source_sweep(knee=0.1, sharpness=1.5)
    found = fit.source(v_sd, current, 31e-6, 1.0)
    assert found["v_knee"] == pytest.approx(0.1, rel=1e-3)
    assert found["sharpness"] == pytest.approx(1.5, rel=1e-3)


def test_source_edge_is_fitted_from_90_to_99_5_percent_only():
    # a curve that follows the edge (knee 65 mV, sharpness 1) only where the
    # loop holds the source, and is far from it below 90 % and above 99.5 %
    v_sd, current = source_sweep(sharpness=1.0, slope=0.0)
    share = current / 310e-6
    current = np.where(share < 0.9, 0.8 * current, current)
    current = np.where(share > 0.995, 310e-6 * (1 - 0.002 * np.exp(-(v_sd - 0.35) / 0.05)), current)
    current = np.where(v_sd >= 1.0, 310e-6, current)
    found = fit.source(v_sd, current, 31e-6, 1.0)
    assert found["v_knee"] == pytest.approx(0.065, rel=1e-3)
    assert found["sharpness"] == pytest.approx(1.0, rel=1e-3)
    # a knee fitted from half the current would sit elsewhere
    assert fit.source(v_sd, current, 31e-6, 1.0, edge=(0.5, 0.995))["v_knee"] != \
        pytest.approx(0.065, rel=0.05)


def test_source_edge_fit_is_in_v_sd():
    # V_SD read at 90, 95, 99 and 99.5 % lies on the fitted curve within a millivolt
    v_sd, current = source_sweep()
    found = fit.source(v_sd, current, 31e-6, 1.0)
    for share in (0.9, 0.95, 0.99, 0.995):
        expected = 0.065 * (-np.log(1 - share)) ** (1 / 0.98)
        fitted = found["v_knee"] * (-np.log(1 - share)) ** (1 / found["sharpness"])
        assert fitted == pytest.approx(expected, abs=1e-3)


def test_source_without_triode_edge_fails():
    v_sd = np.arange(0.6, 2.1, 0.02)
    with pytest.raises(MeasureError, match="triode"):
        fit.source(v_sd, np.full_like(v_sd, 310e-6), 31e-6, 1.0)


def test_source_sweep_too_coarse_for_the_edge_fails():
    v_sd, current = source_sweep(step=0.1)
    with pytest.raises(MeasureError, match="triode edge"):
        fit.source(v_sd, current, 31e-6, 1.0)


def test_source_bad_edge_range_fails():
    v_sd, current = source_sweep()
    with pytest.raises(MeasureError, match="edge range"):
        fit.source(v_sd, current, 31e-6, 1.0, edge=(0.995, 0.9))


def test_source_nan_fails():
    v_sd, current = source_sweep()
    current[10] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        fit.source(v_sd, current, 31e-6, 1.0)


def test_mirror_gain_known_answer():
    i_in = np.arange(0.1e-6, 1.0e-6 + 1e-12, 0.05e-6)
    assert fit.mirror_gain(i_in, 1.5 * i_in + 2e-9) == pytest.approx(1.5, rel=1e-9)
    assert fit.mirror_gain(i_in, 1.0 * i_in) == pytest.approx(1.0, rel=1e-9)


def test_mirror_gain_only_over_its_span():
    # the mirror bends outside 0.1 to 1 uA
    i_in = np.arange(0, 3e-6, 0.05e-6)
    i_out = np.where(i_in <= 1e-6 + 1e-12, 1.5 * i_in, 1.5e-6 + 0.5 * (i_in - 1e-6))
    assert fit.mirror_gain(i_in, i_out) == pytest.approx(1.5, rel=1e-9)


def test_mirror_gain_inverted_or_short_fails():
    i_in = np.arange(0.1e-6, 1.0e-6 + 1e-12, 0.05e-6)
    with pytest.raises(MeasureError, match="not positive"):
        fit.mirror_gain(i_in, -1.5 * i_in)
    with pytest.raises(MeasureError, match="points"):
        fit.mirror_gain(i_in[:2], 1.5 * i_in[:2])
    with pytest.raises(MeasureError, match="points"):
        fit.mirror_gain(i_in * 10, 1.5 * i_in * 10)


def test_sink_known_answer():
    current = np.arange(0, 400e-6, 5e-6)
    voltage = 0.72 + np.sqrt(2 * current / 0.011)
    found = fit.sink(current, voltage)
    assert found["v_t"] == pytest.approx(0.72, abs=1e-9)
    assert found["beta"] == pytest.approx(0.011, rel=1e-9)


def test_sink_falling_voltage_fails():
    current = np.arange(0, 400e-6, 5e-6)
    with pytest.raises(MeasureError, match="rise"):
        fit.sink(current, 2.0 - np.sqrt(current))


def test_sink_columns_of_unequal_length_fail():
    with pytest.raises(MeasureError, match="shape"):
        fit.sink(np.arange(10.0), np.arange(9.0))


def test_slope_ratio_known_answer():
    monitor = np.linspace(0, 40e-6, 20)
    assert fit.slope_ratio(10 * monitor + 1e-7, monitor) == pytest.approx(10.0, rel=1e-9)


def test_slope_ratio_inverted_fails():
    monitor = np.linspace(0, 40e-6, 20)
    with pytest.raises(MeasureError, match="not positive"):
        fit.slope_ratio(-10 * monitor, monitor)


def test_agreement_is_against_the_transistors():
    assert fit.agreement_pct(303e-6, 300e-6) == pytest.approx(1.0)
    assert fit.agreement_pct(300e-6, 303e-6) == pytest.approx(100 * 3 / 303)
    assert fit.agreement_pct(297e-6, 300e-6) == pytest.approx(1.0)


def test_agreement_of_a_reversed_current_fails():
    with pytest.raises(MeasureError, match="positive"):
        fit.agreement_pct(-300e-6, 300e-6)


def test_relative_slope_known_answer_and_start():
    v = np.arange(1.0, 3.01, 0.1)
    assert fit.relative_slope(v, 31e-6 * (1 + 0.004 * (v - 1.0))) == pytest.approx(0.004, rel=1e-9)
    assert fit.relative_slope(v, 31e-6 * (1 - 0.004 * (v - 1.0))) == pytest.approx(-0.004, rel=1e-9)


def test_relative_slope_of_a_negative_start_fails():
    v = np.arange(1.0, 3.01, 0.1)
    with pytest.raises(MeasureError, match="not positive"):
        fit.relative_slope(v, -31e-6 * np.ones_like(v))


def test_cards_carry_every_parameter_and_balen_apart():
    text = fit.cards({"i_lsb": 1e-6, "k_cath": 10.0, "r_balen": 413.0}, 0.81)
    model, balen = text.splitlines()
    assert model == ".model channel cuastim_channel i_lsb=1e-06 k_cath=10"
    assert balen == ".model balen sw vt=0.81 vh=0.1 ron=413 roff=1e12"


def test_cards_without_balen_resistance_fail():
    with pytest.raises(KeyError):
        fit.cards({"i_lsb": 1e-6}, 0.9)


def test_phase_means_read_vint_over_the_last_40_us():
    # the case climbs for the first 5 us of each phase, outside the window
    means = phase_means(PULSE, "vint")
    assert means["cath"] == pytest.approx(2.5, abs=1e-5)
    assert means["anod"] == pytest.approx(2.3, abs=1e-5)


def test_phase_means_of_a_missing_column_fail():
    with pytest.raises(MeasureError, match="v_int"):
        phase_means(PULSE, "v_int")


def test_worst_difference_known_answer():
    model = {(0, "cath"): 2.10, (0, "anod"): 2.11, (3500, "cath"): 2.40, (3500, "anod"): 2.35}
    transistors = {(0, "cath"): 2.11, (0, "anod"): 2.11, (3500, "cath"): 2.47, (3500, "anod"): 2.30}
    worst, where = fit.worst_difference(model, transistors)
    assert worst == pytest.approx(0.07)
    assert where == (3500, "cath")
    # the sign does not matter, the largest magnitude wins
    worst, where = fit.worst_difference(transistors, model)
    assert worst == pytest.approx(0.07)


def test_worst_difference_of_unequal_points_fails():
    with pytest.raises(MeasureError, match="differ"):
        fit.worst_difference({(0, "cath"): 2.1}, {(0, "cath"): 2.1, (0, "anod"): 2.1})
    with pytest.raises(MeasureError, match="no values"):
        fit.worst_difference({}, {})
    with pytest.raises(MeasureError, match="NaN"):
        fit.worst_difference({(0, "cath"): np.nan}, {(0, "cath"): 2.1})


def test_full_scale_is_the_mean_of_both_phases_at_3_5_kohm():
    currents = {0: {"cath": 309e-6, "anod": 309e-6},
                3500: {"cath": 307e-6, "anod": 308e-6},
                7000: {"cath": 303e-6, "anod": 304e-6}}
    assert fit.full_scale(currents) == pytest.approx(307.5e-6)
    assert fit.full_scale(currents, 7000) == pytest.approx(303.5e-6)


def test_full_scale_from_a_model_run_file():
    assert fit.full_scale({3500: phase_currents(PULSE)}) == pytest.approx(309e-6, rel=1e-5)


def test_full_scale_without_its_load_or_phase_fails():
    with pytest.raises(MeasureError, match="3500"):
        fit.full_scale({0: {"cath": 309e-6, "anod": 309e-6}})
    with pytest.raises(MeasureError, match="anod"):
        fit.full_scale({3500: {"cath": 309e-6}})
    with pytest.raises(MeasureError, match="positive"):
        fit.full_scale({3500: {"cath": 309e-6, "anod": -309e-6}})


def test_cards_carry_the_new_parameters():
    text = fit.cards({"k_e": 1.5076, "m_knee": 0.98, "v_knee": 0.065, "r_balen": 413.0}, 0.9)
    assert text.splitlines()[0] == ".model channel cuastim_channel k_e=1.5076 m_knee=0.98 v_knee=0.065"


def _ramp(start=20e-6, duration=2e-3, step=2e-6, capacitance=1e-9, uneven=False):
    """A level rising at 1 V/ms and falling back, with a current 3 uA/V times it plus C dV/dt."""
    time = np.arange(0.0, start + 2 * duration + step / 2, step / 3 if uneven else step)
    if uneven:
        time = np.sort(np.concatenate([time, time[1:-1:7] + step / 11]))
    rate = 1.0 / 1e-3
    level = np.clip(np.minimum(time - start, start + 2 * duration - time), 0, None) * rate
    slope = np.where(time < start, 0.0, np.where(time < start + duration, rate, -rate))
    return time, {"v": level, "i": 3e-6 * level + capacitance * slope}


def test_up_down_cancels_the_capacitive_current():
    time, columns = _ramp()
    out = fit.up_down(time, columns, 20e-6, 2e-3, 2e-6)
    assert len(out["v"]) == 1001
    assert out["v"][0] == pytest.approx(0.0, abs=1e-9)
    assert out["v"][-1] == pytest.approx(2.0, rel=1e-9)
    # 1 nF at 1 V/ms is 1 uA on each ramp, of opposite sign; the two ends sit on
    # the corners of the ramp, where the test signal's dV/dt steps
    assert np.allclose(out["i"][1:-1], 3e-6 * out["v"][1:-1], atol=1e-12)


def test_up_down_reads_uneven_time_points_on_the_grid():
    time, columns = _ramp(uneven=True)
    out = fit.up_down(time, columns, 20e-6, 2e-3, 2e-6)
    assert np.allclose(out["v"], 2e-3 * np.arange(1001), atol=1e-9)
    assert np.allclose(out["i"][2:-2], 3e-6 * out["v"][2:-2], atol=1e-12)


def test_up_down_rise_alone_would_carry_the_capacitive_current():
    # the falling half is what cancels it: read only on the rise, 1 uA would remain
    time, columns = _ramp()
    rise_only = np.interp(20e-6 + 1e-3, time, columns["i"]) - 3e-6 * 1.0
    assert rise_only == pytest.approx(1e-6, rel=1e-6)


def test_up_down_cut_short_fails():
    time, columns = _ramp()
    keep = time < 20e-6 + 1.5 * 2e-3
    with pytest.raises(MeasureError, match="spans"):
        fit.up_down(time[keep], {name: data[keep] for name, data in columns.items()},
                    20e-6, 2e-3, 2e-6)


def test_up_down_time_not_rising_fails():
    time, columns = _ramp()
    time = time.copy()
    time[10], time[11] = time[11], time[10]
    with pytest.raises(MeasureError, match="not rising"):
        fit.up_down(time, columns, 20e-6, 2e-3, 2e-6)


def test_up_down_nan_fails():
    time, columns = _ramp()
    columns["i"] = columns["i"].copy()
    columns["i"][5] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        fit.up_down(time, columns, 20e-6, 2e-3, 2e-6)


def test_comparator_trips_are_the_mean_of_each_direction():
    found = fit.comparator_trips({"hi": (0.021, 0.019), "lo": (-0.022, -0.024)})
    assert found == pytest.approx({"v_trip_hi": 0.020, "v_trip_lo": -0.023})
    found = fit.comparator_trips({"lo": (-0.018, -0.016), "hi": (0.026, 0.024)})
    assert found == pytest.approx({"v_trip_hi": 0.025, "v_trip_lo": -0.017})


def test_comparator_trips_of_the_residual_case():
    from cuastim_measure.residual import trip_points
    from cuastim_measure.wrdata import read
    case = Path(__file__).parent / "cases" / "residual" / "residual.txt"
    found = fit.comparator_trips(trip_points(read(case, ["time", "ch", "en", "hi", "lo"])))
    assert found == pytest.approx({"v_trip_hi": 0.018, "v_trip_lo": -0.023}, abs=1e-5)


def test_comparator_trips_swapped_missing_or_garbled_fail():
    with pytest.raises(MeasureError, match="either side"):
        fit.comparator_trips({"hi": (-0.021, -0.019), "lo": (0.022, 0.024)})
    with pytest.raises(MeasureError, match="no lo"):
        fit.comparator_trips({"hi": (0.021, 0.019)})
    with pytest.raises(MeasureError, match="two finite"):
        fit.comparator_trips({"hi": (0.021, np.nan), "lo": (-0.022, -0.024)})
    with pytest.raises(MeasureError, match="two finite"):
        fit.comparator_trips({"hi": (0.021,), "lo": (-0.022, -0.024)})


def test_cards_carry_the_trip_points():
    text = fit.cards({"v_trip_hi": 0.02004, "v_trip_lo": -0.02003, "r_balen": 413.0}, 0.9)
    assert text.splitlines()[0] == \
        ".model channel cuastim_channel v_trip_hi=0.02004 v_trip_lo=-0.02003"


def test_error_keeps_its_sign_against_the_transistors():
    assert fit.error_pct(9.96e-6, 10.07e-6) == pytest.approx(-100 * 0.11 / 10.07)
    assert fit.error_pct(10.07e-6, 9.96e-6) == pytest.approx(100 * 0.11 / 9.96)
    assert fit.error_pct(20e-6, 10e-6) == pytest.approx(100.0)
    with pytest.raises(MeasureError, match="positive"):
        fit.error_pct(10e-6, -10e-6)


def scaled_pulse(path, cathodic, anodic):
    """The model pulse case with each phase's current scaled."""
    lines = PULSE.read_text().splitlines()
    rows = [lines[0]]
    for line in lines[1:]:
        time, ie, vint, cath, anod = (float(cell) for cell in line.split())
        scale = cathodic if cath > 0.9 else anodic if anod > 0.9 else 1.0
        rows.append(f" {time:.8e} {ie * scale:.8e} {vint:.8e} {cath:.8e} {anod:.8e}")
    path.write_text("\n".join(rows) + "\n")
    return path


def test_phase_errors_of_each_phase(tmp_path):
    model = scaled_pulse(tmp_path / "model.txt", 0.99, 1.005)
    found = fit.phase_errors(model, PULSE)
    assert found["cath"][0] == pytest.approx(-1.0, abs=1e-3)
    assert found["anod"][0] == pytest.approx(0.5, abs=1e-3)
    assert found["cath"][1:] == pytest.approx((0.99 * 310e-6, 310e-6), rel=1e-5)
    assert found["anod"][1:] == pytest.approx((1.005 * 308e-6, 308e-6), rel=1e-5)
    # the same files the other way round
    found = fit.phase_errors(PULSE, model)
    assert found["cath"][0] == pytest.approx(100 * (1 / 0.99 - 1), abs=1e-3)
    assert found["anod"][0] == pytest.approx(100 * (1 / 1.005 - 1), abs=1e-3)


def test_phase_errors_of_a_missing_or_garbled_file_name_it(tmp_path):
    with pytest.raises(MeasureError, match="absent.txt"):
        fit.phase_errors(tmp_path / "absent.txt", PULSE)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(PULSE.read_text().replace("ie ", "i_e", 1))
    with pytest.raises(MeasureError, match="garbled.txt"):
        fit.phase_errors(PULSE, garbled)
    reversed_anodic = scaled_pulse(tmp_path / "reversed.txt", 1.0, -1.0)
    with pytest.raises(MeasureError, match="reversed.txt"):
        fit.phase_errors(reversed_anodic, PULSE)
