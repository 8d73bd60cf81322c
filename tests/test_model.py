import pytest

from sarmeas import model

VREF = 0.7


def binary_parameters():
    parameters = {}
    for side in "pn":
        for bit in range(9):
            parameters[f"step_{side}_{bit}"] = VREF * 2**bit / 512
    parameters.update({"offset_cm025": 0.0, "offset_cm035": 0.0, "offset_cm045": 0.0,
                       "offset_cm060": 0.0, "dilution": 1.06, "array_c": 1.0,
                       "noise_rms": 0.0, "temperature": 27.0})
    for bit in range(6):
        parameters[f"trim_step_{bit}"] = 0.2e-3 * 2**bit
    parameters.update({"trim_negative": 1.0, "trim_cm035": 0.99, "trim_cm045": 0.98,
                       "trim_cm060": 0.96})
    return parameters


def test_full_scale_of_binary_steps():
    assert model.full_scale(binary_parameters()) == pytest.approx(2 * VREF, rel=1e-12)


def test_steps_out_of_order_are_refused():
    parameters = binary_parameters()
    parameters["step_p_3"], parameters["step_p_4"] = parameters["step_p_4"], parameters["step_p_3"]
    with pytest.raises(model.SimulationError):
        model.check_parameters(parameters)


def test_figures_of_reads_echoed_lines():
    text = "Circuit: steps\nstep_p_8 = 0.348406\nwarning: x = y\ndilution = 1.06266\n"
    assert model.figures_of(text) == {"step_p_8": 0.348406, "dilution": 1.06266}


def test_model_codes_of_known_inputs(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    inputs = [0.1, -0.1, 0.65, -0.65, 0.8, -0.8]
    codes = model.run_model(tmp_path, binary_parameters(), 0.6, inputs, "known")
    assert list(codes) == [585, 438, 987, 36, 1023, 0]


def test_offset_moves_codes_by_dilution(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    parameters = binary_parameters()
    for name in ["offset_cm025", "offset_cm035", "offset_cm045", "offset_cm060"]:
        parameters[name] = 10 * VREF / 512 / 1.06
    # A 10 LSB trip point at the plates: 13.3 mV lies under it only when the gate-referred
    # offset is scaled by the dilution, and a turned sign would give 595 at 0.1 V.
    codes = model.run_model(tmp_path, parameters, 0.6, [0.0133, 0.1], "offset")
    assert list(codes) == [511, 575]


def test_missing_parameter_fails(tmp_path):
    parameters = binary_parameters()
    del parameters["dilution"]
    with pytest.raises(model.SimulationError):
        model.run_model(tmp_path, parameters, 0.6, [0.1], "missing")


def test_static_transitions_of_binary_steps():
    levels = model.static_transitions(binary_parameters())
    lsb = VREF / 512
    assert levels[511] == pytest.approx(0.0, abs=1e-12)
    assert levels[512] == pytest.approx(lsb, rel=1e-9)
    assert levels[0] == pytest.approx(-511 * lsb, rel=1e-9)
    assert model.static_dnl(binary_parameters()) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("change", [0.5, -0.5])
def test_static_dnl_of_a_wrong_msb_step(change):
    # Codes 511 and 512 span 1 + change LSB and the mean width is 1 + change / 511 LSB.
    parameters = binary_parameters()
    lsb = VREF / 512
    for side in "pn":
        parameters[f"step_{side}_8"] += change * lsb
    expected = abs((1 + change) / (1 + change / 511) - 1)
    assert model.static_dnl(parameters) == pytest.approx(expected, rel=1e-6)


def test_edge_shift_of_known_codes(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    # 0.1 V sits 0.14 LSB above the lower edge of code 585, so 586 needs 0.9 LSB more and 584
    # is further than the search reaches.
    parameters = binary_parameters()
    assert model.edge_shift(tmp_path, parameters, 0.6, [0.1], [585]) == pytest.approx(0.0)
    assert model.edge_shift(tmp_path, parameters, 0.6, [0.1, -0.1], [586, 438]) == pytest.approx(0.9)
    assert model.edge_shift(tmp_path, parameters, 0.6, [0.1], [580]) == pytest.approx(2.05)
