import importlib.util
from pathlib import Path

import pytest

from cuastim_measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("gain_sweep", ROOT / "tools" / "gain_sweep.py")
gain_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gain_sweep)


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_every_gain_keeps_the_same_instances_in_order():
    product = gain_sweep.MIRROR.read_text()
    variants = {count: instances(gain_sweep.mirror_variant(product, count, 5)) for count in (2, 3, 4, 5)}
    names = [[words[0] for words in lines] for lines in variants.values()]
    assert all(order == names[0] for order in names)
    for count, lines in variants.items():
        nm2 = [words for words in lines if words[0].startswith("XNM2_")]
        assert len(nm2) == 5
        assert [words[1:5] for words in nm2[:count]] == [["FB", "IFEED", "VSS", "VSS"]] * count
        assert [words[1:5] for words in nm2[count:]] == [["VSS"] * 4] * (5 - count)
    others = [words for words in instances(product) if not words[0].startswith("XNM2_")]
    assert [words for words in variants[3] if not words[0].startswith("XNM2_")] == others


def test_range_ends_at_the_first_load_outside_the_band():
    currents = {0: 1.01, 1000: 1.0, 3500: 1.0, 7000: 0.97, 10000: 0.93, 12000: 0.90}
    inside, edge, at_10k = gain_sweep.range_figures(currents)
    assert inside == 7000
    assert edge == pytest.approx(8500)
    assert at_10k == pytest.approx(-7.0)


def test_range_edge_above_the_reference_and_a_light_load_outside():
    inside, edge, at_10k = gain_sweep.range_figures({0: 1.0, 3500: 1.0, 5000: 1.07})
    assert (inside, at_10k) == (3500, None)
    assert edge == pytest.approx(3500 + 1500 * 5 / 7)
    inside, edge, _ = gain_sweep.range_figures({0: 1.0, 3500: 1.0, 5000: 0.99})
    assert (inside, edge) == (5000, None)
    with pytest.raises(MeasureError):
        gain_sweep.range_figures({0: 1.06, 3500: 1.0})


def test_range_post_fails_on_a_missing_file(tmp_path, capsys):
    assert gain_sweep.main(["range", str(tmp_path), "--loads", "0,3500"]) == 1
    assert "load_0.txt" in capsys.readouterr().err


def write_draws(runs, name, values):
    folder = runs / f"draws_{name}" / "spec" / "draws" / "slow_cold_rl_1000.0_sample_1"
    folder.mkdir(parents=True)
    (folder / "draws.txt").write_text("".join(f"@m.xdut.{key}[delvto] = {value}\n"
                                              for key, value in values.items()))


def test_draws_differing_between_gains_fail(tmp_path, capsys):
    values = {"xcore.xnm2_0": "1.5e-02", "xreg.xmn1": "2.5e-02"}
    for name in gain_sweep.GAINS[:-1]:
        write_draws(tmp_path, name, values)
    write_draws(tmp_path, gain_sweep.GAINS[-1], {**values, "xreg.xmn1": "2.6e-02"})
    write_draws(tmp_path, gain_sweep.IN_PLACE, values)
    assert gain_sweep.compare_draws(tmp_path) == 1
    assert "1 differ, first @m.xdut.xreg.xmn1[delvto]" in capsys.readouterr().out


def test_missing_draws_file_fails(tmp_path):
    (tmp_path / "draws_0.50" / "spec" / "draws" / "slow_cold_sample_1").mkdir(parents=True)
    with pytest.raises(SystemExit, match="draws.txt is missing"):
        gain_sweep.compare_draws(tmp_path)
