import numpy as np
import pytest

from cuastim_measure import MeasureError
from cuastim_measure import model as fit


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


def source_sweep(i_sat=310e-6, knee=0.25, slope=1e-3):
    v_sd = np.arange(0, 2.1, 0.02)
    return v_sd, i_sat * fit.triode(v_sd, knee) * (1 + slope * (v_sd - 1.0))


def test_source_known_answer():
    v_sd, current = source_sweep()
    found = fit.source(v_sd, current, 31e-6, 1.0)
    assert found["ratio"] == pytest.approx(10.0, rel=1e-9)
    assert found["lambda"] == pytest.approx(1e-3, rel=1e-6)
    assert found["v_knee"] == pytest.approx(0.25, abs=0.002)


def test_source_ratio_follows_dac_current():
    v_sd, current = source_sweep()
    assert fit.source(v_sd, current, 62e-6, 1.0)["ratio"] == pytest.approx(5.0, rel=1e-9)


def test_source_knee_moves_with_the_curve():
    v_sd, current = source_sweep(knee=0.5)
    assert fit.source(v_sd, current, 31e-6, 1.0)["v_knee"] == pytest.approx(0.5, abs=0.002)


def test_source_without_triode_edge_fails():
    v_sd = np.arange(0.6, 2.1, 0.02)
    with pytest.raises(MeasureError, match="triode"):
        fit.source(v_sd, np.full_like(v_sd, 310e-6), 31e-6, 1.0)


def test_source_nan_fails():
    v_sd, current = source_sweep()
    current[10] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        fit.source(v_sd, current, 31e-6, 1.0)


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
