import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PARAMETERS = {"i_lsb": 1e-6, "k_cath": 10.0, "k_anod": 10.0, "r_balen": 413.0}


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def model_ports():
    text = (ROOT / "model" / "cuastim_channel.va").read_text()
    found = re.search(r"^module\s+cuastim_channel\s*\(([^)]*)\)", text, re.M)
    assert found, "no cuastim_channel module"
    return [port.strip() for port in found.group(1).split(",")]


def joined(text):
    """Deck lines with their + continuations joined, comments left out."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def sequencer_ports(name="cuastim_seq_core"):
    for line in joined((ROOT / "benches" / "sequencer.inc").read_text()):
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise AssertionError(f"no {name} subcircuit")


def instance(text, name):
    """Nodes of the one instance called name, by port, without its parameters."""
    found = [[word for word in line.split() if "=" not in word] for line in joined(text)
             if line.split()[0].lower() == name.lower()]
    assert len(found) == 1, f"{len(found)} instances {name}"
    return found[0][1:-1]


def connections(text, name, ports):
    nodes = instance(text, name)
    assert len(nodes) == len(ports), f"{name}: {len(nodes)} nodes for {len(ports)} ports"
    return dict(zip(ports, nodes))


def test_model_bench_holds_sleep_low():
    bench = load("model_bench", "benches/model.py")
    nodes = connections(bench.model_deck(PARAMETERS, 5.0, 1.8), "NDUT", model_ports())
    assert nodes["SLEEP"] == "0"
    assert (nodes["CATH"], nodes["ANOD"], nodes["VSS"]) == ("cath", "anod", "0")


def test_pulse_train_model_follows_the_sequencer_sleep():
    train = load("pulse_train", "tools/pulse_train.py")
    for standby, level in ((False, "0"), (True, "1.8")):
        text = train.deck(PARAMETERS, 1.0, 2, standby, 200)
        model = connections(text, "NDUT", model_ports())
        sequencer = connections(text, "xseq", sequencer_ports("cuastim_seq_logic"))
        for port in ("CATH", "ANOD", "SLEEP", "D0", "D4", "VSS"):
            assert model[port] == sequencer[port], port
        source = [line.split() for line in joined(text) if line.split()[0] == "VSTANDBY"]
        assert source == [["VSTANDBY", sequencer["STANDBY_EN"], "0", level]]
        assert "pulse(0 1.8 5u 5n 5n 5u 200u)" in text


def subcircuit(text, name):
    """Ports and body lines of one subcircuit."""
    lines = joined(text)
    start = next(index for index, line in enumerate(lines)
                 if line.split()[:2] == [".subckt", name])
    stop = next(index for index in range(start, len(lines))
                if lines[index].split()[0] == ".ends")
    ports = [word for word in lines[start].split()[2:] if "=" not in word]
    return ports, "\n".join(lines[start + 1:stop])


def channel_ports():
    text = (ROOT / "spice" / "cuastim_channel.spice").read_text()
    return subcircuit(text, "cuastim_channel")[0]


def switch(body, name):
    words = next(line.split() for line in joined(body) if line.split()[0] == name)
    return words[1:5]


def test_sequencer_drives_the_model_and_reads_its_comparator():
    ports, body = subcircuit((ROOT / "benches" / "seqmodel.inc").read_text(),
                             "cuastim_seq_model")
    sequencer = connections(body, "xseq", sequencer_ports())
    model = connections(body, "ndut", model_ports())
    for port in ("CATH", "ANOD", "SLEEP", "SENSE", "D0", "D4", "VSS"):
        assert model[port] == sequencer[port], port
    assert (sequencer["RES_HI"], sequencer["RES_LO"]) == (model["HI"], model["LO"]) == ("HI", "LO")
    assert {"HI", "LO", "SENSE", "STATUS_HI", "STATUS_LO"} <= set(ports)
    # BALEN as two switches, CH on SHORTC and REF on SHORTR
    assert switch(body, "sbc") == ["CH", "VSS", "SHORTC", "VSS"]
    assert switch(body, "sbr") == ["REF", "VSS", "SHORTR", "VSS"]


def drive_ports():
    return subcircuit((ROOT / "benches" / "sequencer.inc").read_text(), "cuastim_seq_drive")[0]


def test_channel_bench_splits_balen_with_balancing_off():
    text = (ROOT / "benches" / "channel.sp").read_text()
    sequencer = connections(text, "xseq", drive_ports())
    channel = connections(text, "xdut", channel_ports())
    for port in ("SHORTC", "SHORTR", "CATH", "ANOD", "SLEEP", "D0", "D4"):
        assert channel[port] == sequencer[port], port
    assert channel["SHORTC"] != channel["SHORTR"]
    assert sequencer["BALANCE_EN"] == "0"
    assert (sequencer["RES_HI"], sequencer["RES_LO"]) == (channel["HI"], channel["LO"])
    assert sequencer["SENSE"] == channel["SENSE"]


def test_standby_bench_splits_balen_with_balancing_off():
    bench = load("standby_bench", "benches/standby.py")
    text = bench.deck(31, 1, 100, "header.spice", "netlist.spice")
    sequencer = connections(text, "xseq", drive_ports())
    channel = connections(text, "xdut", channel_ports())
    for port in ("SHORTC", "SHORTR", "SLEEP", "SENSE"):
        assert channel[port] == sequencer[port], port
    assert sequencer["BALANCE_EN"] == "0"
    assert (sequencer["RES_HI"], sequencer["RES_LO"]) == (channel["HI"], channel["LO"])


def test_sequencer_logic_has_the_core_ports_and_wraps_the_clock():
    assert sequencer_ports("cuastim_seq_logic") == sequencer_ports()
    _, body = subcircuit((ROOT / "benches" / "sequencer.inc").read_text(), "cuastim_seq_core")
    inner = connections(body, "xlogic", sequencer_ports("cuastim_seq_logic"))
    assert inner["CLK"] != "CLK"
    assert all(inner[port] == port for port in sequencer_ports() if port != "CLK")


def levels(text, prefix, count):
    """The value of the constant bit sources prefix0 to prefix{count - 1}, bit 0 first."""
    found = {}
    for line in joined(text):
        words = line.split()
        if words[0].lower().startswith("v" + prefix) and len(words) == 4:
            found[words[1]] = float(words[3])
    return sum(int(found[f"{prefix}{bit}"] > 0.9) << bit for bit in range(count))


def test_pulse_train_senses_without_balancing():
    train = load("pulse_train", "tools/pulse_train.py")
    text = train.deck(PARAMETERS, 1.0, 2, False, 200)
    model = connections(text, "NDUT", model_ports())
    sequencer = connections(text, "xseq", sequencer_ports("cuastim_seq_logic"))
    assert model["SENSE"] == sequencer["SENSE"]
    assert (sequencer["RES_HI"], sequencer["RES_LO"]) == (model["HI"], model["LO"])
    source = [line.split() for line in joined(text) if line.split()[0] == "VBALANCE"]
    assert source == [["VBALANCE", sequencer["BALANCE_EN"], "0", "0"]]
    assert switch(text, "SBC")[2] == sequencer["SHORTC"]
    assert switch(text, "SBR")[2] == sequencer["SHORTR"]


def test_balance_train_deck():
    train = load("pulse_train", "tools/pulse_train.py")
    text = train.deck(PARAMETERS, 0.98, 3, False, 400, balance=True, series=100e3)
    sequencer = connections(text, "xseq", sequencer_ports("cuastim_seq_logic"))
    source = [line.split() for line in joined(text) if line.split()[0] == "VBALANCE"]
    assert source == [["VBALANCE", sequencer["BALANCE_EN"], "0", "1.8"]]
    assert [sequencer[f"CF{bit}"] for bit in range(5)] == [f"code_fix{bit}" for bit in range(5)]
    assert [sequencer[f"WFIX{bit}"] for bit in range(8)] == [f"width_fix{bit}" for bit in range(8)]
    assert (levels(text, "code_fix", 5), levels(text, "width_fix", 8)) == (4, 8)
    assert (levels(text, "wcath", 8), levels(text, "wshort", 8)) == (50, 20)
    # 100 kOhm in series with each BALEN switch, on the same model card
    assert ".model balen sw vt=0.9 vh=0.1 ron=100413 roff=1e12" in text
    assert "g_anod=0.98" in text
    assert "pulse(0 1.8 5u 5n 5n 5u 400u)" in text
    assert "tran 0.5u 1205u 0 1u" in text


def test_pulse_train_clock_is_an_event_ring():
    train = load("pulse_train", "tools/pulse_train.py")
    text = train.deck(PARAMETERS, 1.0, 2, False, 200)
    sequencer = connections(text, "xseq", sequencer_ports("cuastim_seq_logic"))
    ring = [line.split() for line in joined(text) if line.split()[0] == "aclock"]
    assert ring == [["aclock", "[clock_hold", f"{sequencer['CLK']}]", sequencer["CLK"],
                     "clock_ring"]]
    assert ".model clock_ring d_nor(rise_delay=500n fall_delay=500n)" in text
    assert ".options xtrtol=7" in text
    assert "VCLK" not in text


def test_pulse_train_needs_one_mode(tmp_path, capsys):
    import pytest
    train = load("pulse_train", "tools/pulse_train.py")
    for argv in ([str(tmp_path)], [str(tmp_path), "values.csv", "--balance"]):
        with pytest.raises(SystemExit):
            train.main(argv)
        assert "either the mismatch values or --balance" in capsys.readouterr().err


def test_pulse_train_without_parameters_fails(tmp_path):
    import pytest
    train = load("pulse_train", "tools/pulse_train.py")
    with pytest.raises(SystemExit, match="parameters.json"):
        train.main([str(tmp_path), "--balance"])
    (tmp_path / "parameters.json").write_text("{ garbled")
    with pytest.raises(SystemExit, match="pulse_train"):
        train.main([str(tmp_path), "--balance"])


def test_precharge_bench_balances_through_the_comparator():
    text = (ROOT / "benches" / "precharge.sp").read_text()
    sequencer = connections(text, "xseq", drive_ports())
    channel = connections(text, "xdut", channel_ports())
    for port in ("SHORTC", "SHORTR", "SENSE", "CATH", "ANOD", "D0", "D4"):
        assert channel[port] == sequencer[port], port
    assert (sequencer["RES_HI"], sequencer["RES_LO"]) == (channel["HI"], channel["LO"])
    assert sequencer["BALANCE_EN"] == "balance_en"
    assert "vbalance balance_source 0 {vdd18}" in text


def test_model_bench_runs_the_residual_ramp_on_the_comparator_alone():
    bench = load("model_bench", "benches/model.py")
    ramp = (ROOT / "benches" / "residual.sp").read_text()
    text = bench.comparator_deck(ramp, "header.spice", "cells.spice", 4.5, 1.62)
    lines = text.splitlines()
    assert lines[0] == ramp.splitlines()[0]
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    assert ".param vdd=4.5 vdd18=1.62" in lines
    assert "../spice/" not in text and ".param vdd=5 vdd18=1.8" not in text
    assert lines[lines.index(".control") + 1] == "set num_threads=1"
    # the ramp, the comparator's instance and the file the measurement reads, unchanged
    for line in ramp.splitlines():
        if line.startswith(("vch ", "xdut ", ".param swing", "wrdata ")):
            assert line in lines


def test_model_bench_refuses_a_changed_residual_ramp():
    import pytest
    from cuastim_measure import MeasureError
    bench = load("model_bench", "benches/model.py")
    ramp = (ROOT / "benches" / "residual.sp").read_text()
    for garbled in (ramp.replace(".include ../spice/cuastim_residual.spice\n", ""),
                    ramp.replace(".control\n", ".control\n.control\n", 1)):
        with pytest.raises(MeasureError, match="benches/residual.sp"):
            bench.comparator_deck(garbled, "header.spice", "cells.spice", 5.0, 1.8)


def test_balance_trains_need_the_fitted_trip_points(tmp_path):
    import json
    import pytest
    train = load("pulse_train", "tools/pulse_train.py")
    (tmp_path / "parameters.json").write_text(json.dumps(dict(PARAMETERS, v_trip_hi=0.02)))
    with pytest.raises(SystemExit, match="no v_trip_lo"):
        train.main([str(tmp_path), "--balance", "--out", str(tmp_path / "out")])


def fake_trains(train, monkeypatch, own=-0.35, share=0.9, pulses=None):
    """simulate and pulse_imbalances of the train tool replaced by a model of the loop: a
    train from rest settles from the one-pulse imbalance to own plus share of its change."""
    import numpy as np
    from cuastim_measure.train import imbalance_pct
    calls = []

    def simulate(directory, parameters, g_anod, count, **setting):
        calls.append((g_anod, count, setting))
        return g_anod, pulses or count

    def pulse_imbalances(data, balance):
        g_anod, count = data
        one_pulse = float(imbalance_pct([2 + own / 100], [g_anod * (2 - own / 100)])[0])
        steady = own + share * (one_pulse - own)
        return steady + (one_pulse - steady) * np.exp(-np.arange(count) / 14.0)

    monkeypatch.setattr(train, "simulate", simulate)
    monkeypatch.setattr(train, "pulse_imbalances", pulse_imbalances)
    return calls


def test_pulse_train_calibrates_on_the_last_pulses_of_each_train(tmp_path, monkeypatch):
    import pytest
    train = load("pulse_train", "tools/pulse_train.py")
    calls = fake_trains(train, monkeypatch)
    g_anod, readings = train.calibrate(tmp_path / "calibration", PARAMETERS, -0.851,
                                       balance=True, period_us=400)
    assert readings[-1][1] == pytest.approx(-0.851, abs=train.CALIBRATION_TOLERANCE)
    assert readings[0] == (1.0, pytest.approx(-0.35, abs=1e-3))
    assert g_anod == readings[-1][0] > 1
    assert len(readings) <= train.CALIBRATION_RUNS
    assert all(count == train.CALIBRATION_PULSES for _, count, _ in calls)
    assert all(setting == {"balance": True, "period_us": 400} for _, _, setting in calls)
    # the first pulse from rest carries more than the target; the residual takes part of it back
    each = train.pulse_imbalances(train.simulate(tmp_path, PARAMETERS, g_anod, 100), True)
    assert each[0] < -0.851 - 0.03
    assert each[-1] == pytest.approx(-0.851, abs=train.CALIBRATION_TOLERANCE)


def test_pulse_train_calibration_with_pulses_lost_fails(tmp_path, monkeypatch):
    import pytest
    from cuastim_measure import MeasureError
    train = load("pulse_train", "tools/pulse_train.py")
    fake_trains(train, monkeypatch, pulses=train.CALIBRATION_PULSES - 1)
    with pytest.raises(MeasureError, match=f"{train.CALIBRATION_PULSES - 1} pulses ran"):
        train.calibrate(tmp_path / "calibration", PARAMETERS, -0.851)


def test_model_bench_low_codes_drive_their_own_bits():
    bench = load("model_bench", "benches/model.py")
    bits = [f"D{bit}" for bit in range(5)]
    for code, driven in ((1, ["D0"]), (16, ["D4"]), (31, bits)):
        model_text = bench.model_deck(PARAMETERS, 5.0, 1.8, code)
        transistor_text = bench.transistor_deck("header.spice", "cells.spice", code)
        model = connections(model_text, "NDUT", model_ports())
        channel = connections(transistor_text, "XDUT", channel_ports())
        for nodes in (model, channel):
            assert [bit for bit in bits if nodes[bit] == "code"] == driven, code
            assert all(nodes[bit] == "0" for bit in bits if bit not in driven), code
        if code == 31:
            assert "foreach load 0 1000 2000 3500 5000 7000" in transistor_text
            assert ".options" not in transistor_text
        else:
            assert f"wrdata transistors_code{code}.txt ie vint cath anod" in transistor_text
            assert f"wrdata model_code{code}.txt ie vint cath anod" in model_text
            assert ".options reltol=1e-4" in transistor_text.splitlines()
            assert ".param rl=3500" in transistor_text.splitlines()
            assert "foreach" not in transistor_text + model_text
